#!/usr/bin/env python3
"""Whole converter on transistors with the logic in d_cosim: 16 levels across full scale."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path.cwd()))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import CONVERSION_NS, START_NS, deck, simulate  # noqa: E402
from measure.levels import (MeasurementError, end_point_errors, gain, group_by_level,  # noqa: E402
                            level_fractions, max_error_lsb, read_codes)

PER_LEVEL = 2
DISCARD = 2
LEVEL_NS = (PER_LEVEL + DISCARD) * CONVERSION_NS


def main():
    run, _ = simulate(deck(level_fractions(), LEVEL_NS))
    codes = run / "codes.txt"

    try:
        rows = read_codes(codes)
        groups = group_by_level(rows, [time for _, time, _ in rows], START_NS, LEVEL_NS, PER_LEVEL, DISCARD)
        errors, _ = end_point_errors(groups)
        worst = max_error_lsb(groups)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"levels: {error}")

    table = ["level  fraction  codes        error_lsb"]
    for index, (fraction, level_codes, level_errors) in enumerate(zip(level_fractions(), groups, errors)):
        table.append(f"{index:5d}  {fraction:+.4f}  {' '.join(f'{c:4d}' for c in level_codes)}  "
                     + " ".join(f"{e:+.2f}" for e in level_errors))
    (run / "levels.txt").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"gain = {gain(groups):.5f}")
    print(f"max_error_lsb = {worst:.3f}")


if __name__ == "__main__":
    main()
