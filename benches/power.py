#!/usr/bin/env python3
"""Mean power of the whole converter over eight conversions at 1 MS/s, the logic's from its routed netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from converter import CONVERSION_NS, ROOT, START_NS, deck, env, simulate, supply  # noqa: E402

from measure.levels import MeasurementError  # noqa: E402
from measure.logic_power import check_annotation, check_replay, total_power_w  # noqa: E402
from measure.plates import read_wrdata, worst_return_lsb  # noqa: E402

WARM_UP = 2
MEASURED = 8
PLATES = ["sample", "vcm"] + [f"b{side}{bit}" for side in "pn" for bit in [*range(8, -1, -1), "d"]]
FRACTIONS = [0.9375, -0.6875, 0.4375, -0.1875, 0.0625, -0.3125, 0.5625, -0.8125, 0.8125, -0.5625]

FLOW_RESULTS = ROOT / "build" / "flow" / "results" / "sky130hd" / "frisar_logic" / "base"

# The kit has no cell Liberty at 1.71 V or 1.89 V, nor at 85 C, so the extreme corners take the
# nearest view and their logic figure is an estimate. The power row is judged at tt.
LIBERTY = {
    "tt": ("sky130_fd_sc_hd__tt_025C_1v80", "the tt corner itself"),
    "ss_cold": ("sky130_fd_sc_hd__ss_n40C_1v76", "nearest to ss, 1.71 V and -40 C"),
    "ff_hot": ("sky130_fd_sc_hd__ff_100C_1v95", "nearest to ff, 1.89 V and 85 C"),
}


def run_tool(command, run, log_name, environment=None):
    result = subprocess.run(command, cwd=run, env=environment, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / log_name).write_text(log)
    if result.returncode != 0:
        raise SystemExit(f"power: {command[0]} failed ({result.returncode}); see {run / log_name}")
    return log


def logic_power_uw(run, begin, end):
    """Replay the cosim run's logic inputs on the routed netlist and take OpenSTA's power over the window."""
    corner = env("SIGNOFF_CORNER")
    if corner not in LIBERTY:
        raise SystemExit(f"power: no cell Liberty chosen for corner {corner}")
    liberty, reason = LIBERTY[corner]
    library = Path(env("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd"
    netlist, spef = FLOW_RESULTS / "6_final.v", FLOW_RESULTS / "6_final.spef"
    for path in (netlist, spef):
        if not path.exists():
            raise SystemExit(f"power: {path} is missing; run make flow")

    # GATE-LEVEL REPLAY
    # Only the flip-flops take a unit delay, so the clock tree's gates pass edges without races.
    run_tool(["iverilog", "-g2012", "-DFUNCTIONAL", "-DUNIT_DELAY=#1", "-o", "replay.vvp",
              "-s", "frisar_logic_replay_tb", str(library / "verilog" / "primitives.v"),
              str(library / "verilog" / "sky130_fd_sc_hd.v"), str(netlist),
              str(ROOT / "benches" / "logic_replay_tb.sv")], run, "replay_build.log")
    run_tool(["vvp", "-n", "replay.vvp", "+inputs=logic_inputs.txt", "+codes=replay_codes.txt"],
             run, "replay.log")
    run_tool(["vvp", "-n", "replay.vvp", "+inputs=logic_inputs.txt", "+codes=window_codes.txt",
              "+vcd=logic.vcd", f"+from_ns={begin}", f"+to_ns={end}"], run, "replay_window.log")
    try:
        codes = check_replay(run / "codes.txt", run / "replay_codes.txt")
        check_replay(run / "codes.txt", run / "window_codes.txt", whole=False)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"power: gate-level replay: {error}")
    print(f"routed netlist gave the cosim run's {codes} codes")

    # POWER
    print(f"logic Liberty {liberty}, {reason}")
    environment = dict(os.environ, LIBERTY=str(library / "lib" / f"{liberty}.lib"), NETLIST=str(netlist),
                       SPEF=str(spef), SDC=str(ROOT / "flow" / "frisar_logic.sdc"), VCD="logic.vcd")
    log = run_tool(["sta", "-no_init", "-exit", str(ROOT / "benches" / "logic_power.tcl")], run,
                   "logic_power.log", environment)
    try:
        pins = check_annotation(log)
        total = total_power_w(log)
    except MeasurementError as error:
        raise SystemExit(f"power: {error}; see {run / 'logic_power.log'}")
    print(f"pins annotated from the VCD {pins}")
    return total * 1e6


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

    logic = logic_power_uw(run, begin, end)
    print(f"logic_uw = {logic:.2f}")
    print(f"total_uw = {core + logic:.2f}")

    try:
        time, columns = read_wrdata(run / "plates.txt", PLATES)
        worst, count = worst_return_lsb(time, columns, vdd, vref, begin * 1e-9, end * 1e-9)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"power: {error}")
    print(f"sampling instants {count}")
    print(f"return_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
