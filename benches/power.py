#!/usr/bin/env python3
"""Mean vdd and vref power of the whole converter over eight conversions at 1 MS/s."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import CONVERSION_NS, START_NS, deck, simulate, supply  # noqa: E402

from measure.levels import MeasurementError  # noqa: E402
from measure.plates import read_wrdata, worst_return_lsb  # noqa: E402

WARM_UP = 2
MEASURED = 8
PLATES = ["sample", "vcm"] + [f"b{side}{bit}" for side in "pn" for bit in [*range(8, -1, -1), "d"]]
FRACTIONS = [0.9375, -0.6875, 0.4375, -0.1875, 0.0625, -0.3125, 0.5625, -0.8125, 0.8125, -0.5625]


def main():
    vdd, vref, _ = supply()
    begin = START_NS + WARM_UP * CONVERSION_NS
    end = begin + MEASURED * CONVERSION_NS
    measures = [
        f"meas tran vdd_current avg i(Vdd) from={begin}n to={end}n",
        f"meas tran vref_current avg i(Vref) from={begin}n to={end}n",
        "let vdd_uw = -vdd_current * %g * 1e6" % vdd,
        "let vref_uw = -vref_current * %g * 1e6" % vref,
        'echo "power_vdd_uw $&vdd_uw"',
        'echo "power_vref_uw $&vref_uw"',
        "wrdata plates.txt v(sample) " + " ".join(f"v(xcore.{name})" for name in PLATES[1:]),
    ]
    run, log = simulate(deck(FRACTIONS, CONVERSION_NS, measures,
                                saves=["i(Vdd)", "i(Vref)", "sample"] + [f"xcore.{name}" for name in PLATES[1:]]))
    figures = {}
    for name in ("power_vdd_uw", "power_vref_uw"):
        match = re.search(rf"^{name} (\S+)$", log, re.M)
        if not match:
            raise SystemExit(f"power: {name} was not measured")
        figures[name] = float(match.group(1))
    core = figures["power_vdd_uw"] + figures["power_vref_uw"]
    print(f"vdd_uw = {figures['power_vdd_uw']:.2f}")
    print(f"vref_uw = {figures['power_vref_uw']:.2f}")
    print(f"core_uw = {core:.2f}")

    try:
        time, columns = read_wrdata(run / "plates.txt", PLATES)
        worst, count = worst_return_lsb(time, columns, vdd, vref, begin * 1e-9, end * 1e-9)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"power: {error}")
    print(f"sampling instants {count}")
    print(f"return_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
