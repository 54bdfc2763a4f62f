#!/usr/bin/env python3

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from converter import SOLVER  # noqa: E402

# ngspice lowers trtol to 1 in every deck that holds an XSPICE device, so the converter runs at it
CONVERTER_OPTIONS = [*SOLVER, ".options trtol=1"]
CONVERTER_STEP = "5n"


def converter_settings(text, options=CONVERTER_OPTIONS):
    """The deck with its .options dropped, the given ones added and its tran on the converter's grid."""
    lines = [line for line in text.rstrip("\n").split("\n") if not re.match(r"\s*\.options?\s", line, re.I)]
    trans = [index for index, line in enumerate(lines) if re.match(r"\s*tran\s", line, re.I)]
    controls = [index for index, line in enumerate(lines) if re.match(r"\s*\.control\b", line, re.I)]
    if len(trans) != 1 or len(controls) != 1:
        raise ValueError(f"expected one tran and one .control, found {len(trans)} and {len(controls)}")
    words = lines[trans[0]].split()
    if len(words) < 3:
        raise ValueError(f"tran line without a stop time: {lines[trans[0]]!r}")

    # The deck's comment above tran defends its own step, so it goes with it
    first = trans[0]
    while first > 0 and lines[first - 1].lstrip().startswith("*"):
        first -= 1
    lines[first:trans[0] + 1] = [f"tran {CONVERTER_STEP} {words[2]}"]

    lines[controls[0]:controls[0]] = [*options, ""]
    lines[0] += ", whole-converter solver settings"
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("target")
    parser.add_argument("--source", default=str(ROOT / "benches" / "comparator_decision.sp"))
    arguments = parser.parse_args()
    Path(arguments.target).write_text(converter_settings(Path(arguments.source).read_text()))


if __name__ == "__main__":
    main()
