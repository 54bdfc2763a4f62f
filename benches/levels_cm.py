#!/usr/bin/env python3
"""End and middle levels at one input common mode, against their own end-point fit."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import convert_levels, supply  # noqa: E402
from measure.levels import max_error_lsb  # noqa: E402

FRACTIONS = [-15 / 16, -1 / 16, 1 / 16, 15 / 16]


def main():
    _, _, vcm_in = supply()
    _, groups, errors = convert_levels(FRACTIONS)
    for fraction, codes, level_errors in zip(FRACTIONS, groups, errors):
        print(f"{vcm_in:.2f} V  {fraction:+.4f}  {codes}  " + " ".join(f"{e:+.2f}" for e in level_errors))
    print(f"max_error_lsb = {max_error_lsb(groups, FRACTIONS):.3f}")


if __name__ == "__main__":
    main()
