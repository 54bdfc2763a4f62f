#!/usr/bin/env python3

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from converter import REFERENCE, SOLVER, convert_levels, env  # noqa: E402
from levels_cm import FRACTIONS  # noqa: E402
from measure.solver_accuracy import write_codes  # noqa: E402

RUN_FILES = ("converter.sp", "codes.txt", "ngspice.log")


def main():
    run = Path(env("SIGNOFF_DIR"))
    results = {}
    for name, options in (("solver", SOLVER), ("reference", REFERENCE)):
        print(f"{name}: {' '.join(options)}")
        _, groups, _ = convert_levels(FRACTIONS, options=options)
        write_codes(run / f"{name}_levels.txt", FRACTIONS, groups)

        # Each run writes the same three files, so the first run's are kept under its name
        for file in RUN_FILES:
            os.replace(run / file, run / f"{name}_{file}")
        results[name] = groups

    print("fraction   solver     reference")
    for fraction, solver, reference in zip(FRACTIONS, results["solver"], results["reference"]):
        print(f"{fraction:+.4f}    {' '.join(map(str, solver)):9}  {' '.join(map(str, reference))}")
    differing = sum(a != b for s, r in zip(results["solver"], results["reference"]) for a, b in zip(s, r))
    print(f"codes_differing = {differing}")


if __name__ == "__main__":
    main()
