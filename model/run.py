"""Runs of the real-number frisar model that `make model` builds."""

import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BINARY = ROOT / "build" / "model" / "frisar_model"
KEYS = ("weights", "dither", "curve_input", "curve_output", "offset", "noise")
INPUTS_NAME = "model_inputs.txt"
CODES_NAME = "model_codes.txt"


class ModelError(RuntimeError):
    pass


def ideal_parameters():
    """Binary weights, dither of (k - 7.5)/16 LSB, a straight curve, no offset and no noise."""
    curve = np.linspace(-512.0, 512.0, 33)
    return {
        "weights": [2.0 ** bit for bit in range(8, -1, -1)],
        "dither": [(2 * level - 15) / 32 for level in range(16)],
        "curve_input": curve,
        "curve_output": curve.copy(),
        "offset": 0.0,
        "noise": 0.0,
    }


def write_parameters(path, parameters):
    """One line a key, in the dictionary's order; the model checks keys and counts."""
    lines = []
    for key, value in parameters.items():
        numbers = np.atleast_1d(np.asarray(value, dtype=float))
        if numbers.ndim != 1:
            raise ValueError(f"{key}: expected a number or a list of numbers")
        lines.append(" ".join([key] + [repr(float(number)) for number in numbers]))
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def read_codes(path, conversions, channels):
    """Codes of each channel from the model's codes file, checked line by line."""
    path = Path(path)
    if not path.exists():
        raise ModelError(f"{path}: the model wrote no codes file")
    columns = channels + 1
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if len(words) != columns or not all(word.isascii() and word.isdigit() for word in words):
            raise ModelError(f"{path}:{number}: expected {columns} unsigned integers, got {line!r}")
        rows.append([int(word) for word in words])
    if len(rows) != conversions:
        raise ModelError(f"{path}: {len(rows)} codes for {conversions} inputs")
    table = np.array(rows, dtype=np.int64).reshape(-1, columns)
    if not np.array_equal(table[:, 0], np.arange(conversions)):
        raise ModelError(f"{path}: conversion indices out of order")
    codes = table[:, 1:]
    if codes.min() < 0 or codes.max() > 1023:
        raise ModelError(f"{path}: code outside 0..1023")
    return codes


def run_model(folder, inputs, params_path, channels=1, dither=True, noise=True, seed=1, binary=BINARY):
    """Convert each input (differential, in LSB) once; return the codes, one array a channel.

    With two channels a tuple (channel A, channel B) comes back. The inputs and the codes are
    written to the folder, and the model runs there.
    """
    if channels not in (1, 2):
        raise ValueError(f"channels must be 1 or 2, not {channels}")
    inputs = np.asarray(inputs, dtype=float)
    if inputs.ndim != 1 or inputs.size == 0 or not np.all(np.isfinite(inputs)):
        raise ValueError("inputs must be a non-empty list of finite numbers")
    binary = Path(binary)
    if not binary.is_file():
        raise ModelError(f"{binary} is missing; run make model")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    inputs_path = folder / INPUTS_NAME
    codes_path = folder / CODES_NAME
    np.savetxt(inputs_path, inputs, fmt="%.17g")
    codes_path.unlink(missing_ok=True)

    command = [str(binary), f"+params={Path(params_path).resolve()}", f"+inputs={inputs_path.name}",
               f"+codes={codes_path.name}", f"+channels={channels}", f"+dither={int(bool(dither))}",
               f"+noise={int(bool(noise))}", f"+seed={int(seed)}", "+verilator+quiet"]
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError(f"model exited with status {result.returncode}: " + " | ".join(output[-4:]))

    codes = read_codes(codes_path, inputs.size, channels)
    if channels == 1:
        return codes[:, 0]
    return codes[:, 0], codes[:, 1]
