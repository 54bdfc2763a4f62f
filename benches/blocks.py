"""Block decks run inside a command bench, and the model parameters they give."""

import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import front_end  # noqa: E402
from measure.levels import MeasurementError  # noqa: E402
from measure.parameters import model_parameters, read_figures, read_plates  # noqa: E402

INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.I)


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


def under_mismatch():
    """True when the header switches the kit's mismatch on, as it does for a sample run."""
    header = Path(env("SIGNOFF_HEADER")).read_text()
    return re.search(r"^\.param\s+MC_MM_SWITCH\s*=\s*1\b", header, re.M) is not None


def block_deck(deck):
    """The deck with signoff's header and netlist after its title, its own includes made absolute."""
    lines = (ROOT / deck).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not Path(match.group(1)).is_absolute():
            line = f".include {(ROOT / deck).parent / match.group(1)}"
        body.append(line)
    return "\n".join([lines[0], f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}",
                      *body]) + "\n"


def run_block(name, deck):
    """Run one deck in its own folder under the bench's run folder; return the folder and its log."""
    folder = Path(env("SIGNOFF_DIR")) / "blocks" / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(block_deck(deck))
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if result.returncode != 0 or errors:
        raise SystemExit(f"{name} failed ({result.returncode}): {errors[:3]}; see {folder / 'run.log'}")
    print(f"{name}: ran in {folder}")
    return folder, log


def front_end_curve(vref):
    folder, _ = run_block("front_end", "benches/front_end.sp")
    return front_end.run_curve(folder, vref)


def parameters(noise=True):
    """Run the block decks of this corner or sample and return the model's parameters."""
    vref = float(os.environ.get("SIGNOFF_VREF", "1.5"))
    # front_end takes as long as the other decks together, so it runs beside them
    with ThreadPoolExecutor(max_workers=1) as pool:
        curve = pool.submit(front_end_curve, vref)
        return block_parameters(vref, noise, curve)


def block_parameters(vref, noise, curve):
    try:
        _, log = run_block("cdac_dnl", "benches/cdac_dnl.sp")
        array = read_figures(log, [f"err{bit}_lsb" for bit in range(9)] + ["errd_lsb", "span_ratio"], "cdac_dnl")
        _, log = run_block("dither", "benches/dither.sp")
        plates = read_plates(log, "dither")
        _, log = run_block("comparator_offset", "benches/comparator_offset.sp")
        offset = read_figures(log, ["offset_mv"], "comparator_offset")["offset_mv"]
        noise_mv = 0.0
        if noise:
            _, log = run_block("comparator_noise", "benches/comparator_noise.sp")
            noise_mv = read_figures(log, ["vn_rms_mv"], "comparator_noise")["vn_rms_mv"]
        return model_parameters(array, plates, curve.result(), offset, noise_mv, vref)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"model parameters: {error}")
