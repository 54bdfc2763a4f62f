"""Model parameters from the block runs of one corner or sample."""

import re

import numpy as np

from measure.front_end import LEVELS, level_code
from measure.levels import MeasurementError

BITS = 9
CODES = 16
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
PLATE = re.compile(r"^dither_plate\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_figures(text, names, source):
    """Values of the 'name = number' lines that a deck printed, each exactly once."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise MeasurementError(f"{source}: {name} was printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise MeasurementError(f"{source}: {name} = {value!r} is not a number") from None
        if not np.isfinite(found[name]):
            raise MeasurementError(f"{source}: {name} is {value}")
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{source}: no value for {', '.join(missing)}")
    return found


def read_plates(text, source):
    """Dither plate voltages (p, n) of codes 0..15 from 'dither_plate CODE VP VN' lines."""
    plates = {}
    for line in text.splitlines():
        match = PLATE.match(line)
        if not match:
            continue
        try:
            code, positive, negative = int(match.group(1)), float(match.group(2)), float(match.group(3))
        except ValueError:
            raise MeasurementError(f"{source}: garbled line {line.strip()!r}") from None
        if not 0 <= code < CODES or code in plates:
            raise MeasurementError(f"{source}: code {code} out of range or repeated")
        plates[code] = (positive, negative)
    if len(plates) != CODES:
        raise MeasurementError(f"{source}: {len(plates)} of {CODES} dither codes were printed")
    return np.array([plates[code] for code in range(CODES)])


# ARRAY
def array_weights(figures):
    """Bit weights 8..0 and the dither pair's code-0-to-15 move, in LSB of the end-point fit."""
    weights = np.array([2.0 ** bit + figures[f"err{bit}_lsb"] for bit in range(BITS - 1, -1, -1)])
    dither_move = 15 / 16 + figures["errd_lsb"]
    return weights, dither_move


def lsb_volts(figures, vref):
    """Differential top-plate move of one end-point LSB, from the array's span."""
    return 2 * figures["span_ratio"] * vref / 1022


def dac_lsb(codes, weights):
    """Array value of odd codes -511..511, each bit at +-1 times its weight."""
    codes = np.atleast_1d(np.asarray(codes))
    if np.any(codes % 2 == 0) or np.any(np.abs(codes) > 511):
        raise MeasurementError("array codes are odd numbers within +-511")
    units = (codes + 511) // 2
    signs = 2 * ((units[:, None] >> np.arange(BITS - 1, -1, -1)) & 1) - 1
    return signs @ np.asarray(weights, dtype=float)


# DITHER
def dither_lsb(plates, dither_move, vref):
    """Differential top-plate term of each dither code, from its plate voltages.

    The array bench moves the pair by 2 x 15/32 vref of plate difference, which gave dither_move LSB.
    """
    plates = np.asarray(plates, dtype=float)
    return dither_move * (plates[:, 0] - plates[:, 1]) / (15 / 16 * vref)


# FRONT END
def front_end_curve(input_lsb, sampled_lsb, weights, lsb, vref):
    """Sampled value of each front_end level in array LSB.

    front_end reports code + residue / (vref/512). The residue is a top-plate voltage, so it is scaled
    by the array's own LSB and added to the array value of the code that was applied.
    """
    input_lsb = np.asarray(input_lsb, dtype=float)
    sampled_lsb = np.asarray(sampled_lsb, dtype=float)
    if input_lsb.shape != (LEVELS,) or sampled_lsb.shape != (LEVELS,):
        raise MeasurementError(f"the front-end curve needs {LEVELS} points")
    codes = level_code(input_lsb)
    residue_volts = (sampled_lsb - codes) * vref / 512
    return dac_lsb(codes, weights) + residue_volts / lsb


# PARAMETER SET
def model_parameters(array_figures, plates, curve, offset_mv, noise_mv, vref):
    """Everything the model reads, in LSB of the array's end-point fit."""
    weights, dither_move = array_weights(array_figures)
    lsb = lsb_volts(array_figures, vref)
    input_lsb, sampled_lsb = curve
    return {
        "weights": weights,
        "dither": dither_lsb(plates, dither_move, vref),
        "curve_input": np.asarray(input_lsb, dtype=float),
        "curve_output": front_end_curve(input_lsb, sampled_lsb, weights, lsb, vref),
        "offset": offset_mv * 1e-3 / lsb,
        "noise": noise_mv * 1e-3 / lsb,
    }
