"""Deck and run of the whole converter on transistors with the logic in d_cosim."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.levels import MeasurementError, end_point_errors, group_by_level, read_codes  # noqa: E402

CLOCK_NS = 62.5
CONVERSION_NS = 16 * CLOCK_NS
# Levels change 350 ns into the run and every level period after, which lands in the sampling
# phase, about 30 ns after sample rises, so no conversion holds a plate while the input steps.
START_NS = 350.0
# The first conversion after reset has no dither yet, so the level runs convert it before their first
# level and drop it. Every later conversion samples its level, whose step lands early in the phase.
LEAD = 1

# ngspice backs up after a rejected time point, and the Icarus shim then reports a time
# reversal of a few ps. The event itself is kept, so this one message is not an error.
SHIM_NOTE = re.compile(r"time reversal \([0-9.e+-]+->[0-9.e+-]+\) in Icarus Shim VPI")
EDGE_NS = 20.0
RELEASE_NS = 200.0

CORE_PINS = (["vinp", "vinn", "vref", "vdd", "0", "clk", "sample"]
             + [f"up{bit}" for bit in range(8, -1, -1)] + [f"dn{bit}" for bit in range(8, -1, -1)]
             + [f"code{bit}" for bit in range(3, -1, -1)] + ["apply", "cmp_en", "comp_out", "clk_int"])
LOGIC_OUTPUTS = CORE_PINS[6:-2]


def env(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"{name} is not set; run this bench through signoff")
    return value


def first_level_ns(lead=0):
    return START_NS + lead * CONVERSION_NS


def input_pwl(fractions, level_ns, vref, vcm_in, sign, lead=0):
    """Piecewise-linear source for one side, each level held level_ns from the first level, 20 ns edges."""
    points = []
    for index, fraction in enumerate(fractions):
        volts = vcm_in + sign * fraction * vref / 2
        start = first_level_ns(lead) + index * level_ns
        if index == 0:
            points.append((0.0, volts))
        else:
            points.append((start, points[-1][1]))
            points.append((start + EDGE_NS, volts))
    return " ".join(f"{time:.1f}n {volts:.6f}" for time, volts in points)


def deck(fractions, level_ns, measures=(), saves=(), lead=0, options=None, power_up=None):
    """Whole-converter deck. power_up=(ramp_ns, release_ns, stop_ns) ramps every supply from 0 V and
    drives the core's logic pins through cell buffers on the logic's own supply."""
    vdd, vref, vcm_in = supply()
    vvp = cosim_image()
    stop_ns = first_level_ns(lead) + len(fractions) * level_ns + CONVERSION_NS
    release_ns = RELEASE_NS
    supplies = [f"Vdd vdd_ext 0 {vdd}", f"Vref vref_ext 0 {vref}"]
    core_pins, drivers = CORE_PINS, []
    if power_up:
        ramp_ns, release_ns, stop_ns = power_up
        supplies = [f"Vdd vdd_ext 0 pwl(0 0 {ramp_ns}n {vdd})", f"Vref vref_ext 0 pwl(0 0 {ramp_ns}n {vref})",
                    f"Vdl vdl_ext 0 pwl(0 0 {ramp_ns}n {vdd})", "Rdl vdl_ext vdd_logic 1"]
        core_pins = [f"{pin}_core" if pin in LOGIC_OUTPUTS else pin for pin in CORE_PINS]
        drivers = logic_drivers()
    lines = [
        f"converter at {os.environ.get('SIGNOFF_CORNER', '?')}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'cells' / 'frisar_core.spice'}",
        "",
        "* SUPPLIES THROUGH THE PACKAGE",
        supplies[0], "Rdd vdd_ext vdd_pkg 1", "Ldd vdd_pkg vdd 1n",
        supplies[1], "Rref vref_ext vref_pkg 1", "Lref vref_pkg vref 1n",
        *supplies[2:],
        "",
        "* CLOCK, 16 MHz through 50 ohm with 1 ns edges",
        f"Vclk clk_src 0 pulse(0 {vdd} 10n 1n 1n {CLOCK_NS / 2 - 1}n {CLOCK_NS}n)",
        "Rclk clk_src clk 50",
        "",
        "* INPUT LEVELS through 50 ohm a side",
        f"Vinp vinp_src 0 pwl({input_pwl(fractions, level_ns, vref, vcm_in, +1, lead)})", "Rinp vinp_src vinp 50",
        f"Vinn vinn_src 0 pwl({input_pwl(fractions, level_ns, vref, vcm_in, -1, lead)})", "Rinn vinn_src vinn 50",
        "",
        "* PINS OF THE LOGIC",
        f"Vrst rst_src 0 pwl(0 0 {release_ns:g}n 0 {release_ns + 1:g}n {vdd})", "Rrst rst_src rst_n 50",
        f"Vdit dit_src 0 {vdd}", "Rdit dit_src dither_en 50",
        "",
        "Xcore " + " ".join(core_pins) + " frisar_core",
        *drivers,
        "",
        "* LOGIC IN D_COSIM",
        f".param vdd={vdd}",
        f'.model frisar_logic_vvp d_cosim simulation="ivlng" delay=10p sim_args=["{vvp}"]',
        f".include {ROOT / 'benches' / 'logic_cosim.inc'}",
        "",
        *(options or SOLVER),
        "",
        ".control",
        "set num_threads=1",
        "save " + " ".join(["vinp", "vinn", "xcore.top_p", "xcore.top_n", *saves]),
        f"tran 5n {stop_ns}n",
        *measures,
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def logic_drivers():
    """A buf_2 on the logic's supply and 10 fF of wire between each logic output and the core."""
    # The logic's supply has no package inductance here. The routed logic's own capacitance is not in
    # the deck, and 1 nH against the buffers alone rings far above any real edge, which cost a fifth
    # more time points.
    cells = Path(env("PDK_ROOT")) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    lines = ["", "* LOGIC OUTPUT BUFFERS", f".include {cells}"]
    for pin in LOGIC_OUTPUTS:
        lines += [f"Xdrv_{pin} {pin} 0 0 vdd_logic vdd_logic {pin}_core sky130_fd_sc_hd__buf_2",
                  f"Cdrv_{pin} {pin}_core 0 10f"]
    return lines


# SOLVER SETTINGS
# ngspice runs every deck with an XSPICE device at trtol 1. At reltol 2e-3 the time steps still
# stepped over the latch's regeneration near balance, and comparator_decision on the same settings
# left 2 of 20 half-LSB decisions unresolved at tt; 1e-3 resolved all of them. Device bypass can
# freeze a latch near balance too, so it stays off. `make sim-accuracy` holds these against REFERENCE.
SOLVER = [".options reltol=1e-3 klu"]
REFERENCE = [".options reltol=1e-4"]


def supply():
    vdd = float(env("SIGNOFF_VDD"))
    vref = float(os.environ.get("SIGNOFF_VREF", "1.5"))
    vcm_in = float(os.environ.get("SIGNOFF_VCM_IN", "0.9"))
    return vdd, vref, vcm_in


def cosim_image():
    vvp = ROOT / "build" / "cosim" / "frisar_logic.vvp"
    if not vvp.exists():
        raise SystemExit(f"{vvp} is missing; run make build")
    return vvp


def simulate(text):
    """Run one deck in the signoff run folder; return the folder and ngspice's output."""
    run = Path(env("SIGNOFF_DIR"))
    (run / "converter.sp").write_text(text)
    (run / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (run / "codes.txt").unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = subprocess.run(["ngspice", "-b", "converter.sp"], cwd=run, capture_output=True, text=True)
    minutes = (resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before) / 60
    print(f"ngspice took {minutes:.1f} CPU minutes")
    log = result.stdout + result.stderr
    (run / "ngspice.log").write_text(log)
    errors = [line for line in log.replace("\r", "\n").splitlines()
              if "error" in line.lower() and not SHIM_NOTE.search(line)]
    if result.returncode != 0 or "Simulation interrupted" in log or errors:
        raise SystemExit(f"ngspice failed ({result.returncode}): {errors[:3]}; see {run / 'ngspice.log'}")
    return run, log


def convert_levels(fractions, per_level=2, discard=0, options=None):
    """Convert each level for discard + per_level conversions; return the run folder, kept codes and errors."""
    level_ns = (per_level + discard) * CONVERSION_NS
    run, _ = simulate(deck(fractions, level_ns, lead=LEAD, options=options))
    try:
        rows = read_codes(run / "codes.txt")
        groups = group_by_level(rows, first_level_ns(LEAD), level_ns, per_level, discard, count=len(fractions))
        errors, _ = end_point_errors(groups, fractions)
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"levels: {error}")
    return run, groups, errors
