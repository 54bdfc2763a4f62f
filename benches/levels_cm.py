#!/usr/bin/env python3
"""End and middle levels at one input common mode, against their own end-point fit."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import CONVERSION_NS, START_NS, deck, simulate, supply  # noqa: E402
from measure.levels import (MeasurementError, end_point_errors, group_by_level,  # noqa: E402
                            read_codes)

FRACTIONS = [-15 / 16, -1 / 16, 1 / 16, 15 / 16]
PER_LEVEL = 2
DISCARD = 2
LEVEL_NS = (PER_LEVEL + DISCARD) * CONVERSION_NS


def main():
    _, _, vcm_in = supply()
    run, _ = simulate(deck(FRACTIONS, LEVEL_NS))
    try:
        rows = read_codes(run / "codes.txt")
        groups = group_by_level(rows, [time for _, time, _ in rows], START_NS, LEVEL_NS,
                                PER_LEVEL, DISCARD, count=len(FRACTIONS))
        errors, _ = end_point_errors(groups, FRACTIONS)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"levels_cm: {error}")
    for fraction, codes, level_errors in zip(FRACTIONS, groups, errors):
        print(f"{vcm_in:.2f} V  {fraction:+.4f}  {codes}  " + " ".join(f"{e:+.2f}" for e in level_errors))
    worst = max(abs(e) for level in errors for e in level)
    print(f"max_error_lsb = {worst:.3f}")


if __name__ == "__main__":
    main()
