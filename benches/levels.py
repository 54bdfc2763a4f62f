#!/usr/bin/env python3
"""Whole converter on transistors with the logic in d_cosim: 16 levels across full scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import convert_levels  # noqa: E402
from measure.levels import gain, level_fractions, max_error_lsb  # noqa: E402


def main():
    fractions = level_fractions()
    run, groups, errors = convert_levels(fractions)
    table = ["level  fraction  codes        error_lsb"]
    for index, (fraction, codes, level_errors) in enumerate(zip(fractions, groups, errors)):
        table.append(f"{index:5d}  {fraction:+.4f}  {' '.join(f'{c:4d}' for c in codes)}  "
                     + " ".join(f"{e:+.2f}" for e in level_errors))
    (run / "levels.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"gain = {gain(groups):.5f}")
    print(f"max_error_lsb = {max_error_lsb(groups, fractions):.3f}")


if __name__ == "__main__":
    main()
