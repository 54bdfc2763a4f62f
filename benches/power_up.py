#!/usr/bin/env python3
"""Whole converter powered up from 0 V: the first code after reset against the codes that follow."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import CLOCK_NS, CONVERSION_NS, deck, simulate, supply  # noqa: E402
from measure.levels import MeasurementError, first_code_error, read_codes  # noqa: E402

FRACTION = 15 / 16
RAMP_NS = 1000.0
RELEASE_NS = 1500.0
FOLLOWING = 2

# Two edges through the reset synchroniser and one to edge 0, then the first conversion and the
# following ones, each code out at the edge 0 after its conversion
STOP_NS = RELEASE_NS + 4 * CLOCK_NS + (FOLLOWING + 1) * CONVERSION_NS


def main():
    vdd, _, _ = supply()
    measures = [
        f"meas tran first_top_p find v(xcore.top_p) when v(sample_core)={vdd / 2} fall=1",
        f"meas tran first_top_n find v(xcore.top_n) when v(sample_core)={vdd / 2} fall=1",
        'echo "first_top_p_v $&first_top_p"',
        'echo "first_top_n_v $&first_top_n"',
    ]
    run, log = simulate(deck([FRACTION], STOP_NS, measures, saves=["sample_core"],
                             power_up=(RAMP_NS, RELEASE_NS, STOP_NS)))
    try:
        rows = read_codes(run / "codes.txt")
        difference = first_code_error(rows, RELEASE_NS, FOLLOWING)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"power_up: {error}")

    for plate in ("top_p", "top_n"):
        match = re.search(rf"^first_{plate}_v (\S+)$", log, re.M)
        if not match:
            raise SystemExit(f"power_up: {plate} at the first sampling instant was not measured")
        print(f"{plate} at the first sampling instant {float(match.group(1)):.3f} V")
    codes = [code for _, _, code in rows[:FOLLOWING + 1]]
    print(f"first code {codes[0]}, then {' '.join(str(code) for code in codes[1:])}")
    print(f"first_code_error_lsb = {difference:.2f}")


if __name__ == "__main__":
    main()
