import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

CENTROIDS = """
foreach key [array names net] {
    lassign [split $key ,] r c
    puts "$net($key) [column_x $c] [row_y $r]"
}
puts "centre [expr {([column_x 0] + [column_x 31]) / 2.0}] [expr {([row_y 0] + [row_y 31]) / 2.0}]"
"""


def placement(script_text):
    plan = script_text[: script_text.index("# TRUNK TRACKS")]
    tclsh = shutil.which("tclsh")
    assert tclsh, "tclsh is needed to read the placement plan"
    done = subprocess.run([tclsh], input=plan + CENTROIDS, capture_output=True, text=True, check=True)
    units, centre = {}, None
    for line in done.stdout.splitlines():
        name, x, y = line.split()
        if name == "centre":
            centre = (float(x), float(y))
        else:
            units.setdefault(name, []).append((float(x), float(y)))
    assert centre and units, "the placement plan printed nothing"
    return units, centre


def test_every_net_has_its_units_and_bits_share_the_centre():
    units, centre = placement((ROOT / "layout" / "cdac.tcl").read_text())
    for side in "pn":
        assert len(units[f"b{side}d"]) == 1
        for bit in range(9):
            places = units[f"b{side}{bit}"]
            assert len(places) == 2 ** bit
            if bit == 0:
                continue
            x = sum(p[0] for p in places) / len(places)
            y = sum(p[1] for p in places) / len(places)
            assert abs(x - centre[0]) < 1e-6 and abs(y - centre[1]) < 1e-6, f"b{side}{bit}"
    assert sum(len(places) for places in units.values()) == 1024


def test_known_plan_is_read_back():
    plan = (
        "proc column_x {c} {return [expr {2.0 * $c}]}\n"
        "proc row_y {r} {return [expr {3.0 * $r}]}\n"
        "set net(0,0) bp1\nset net(31,31) bp1\nset net(1,0) bn0\n"
        "# TRUNK TRACKS\n"
    )
    units, centre = placement(plan)
    assert centre == (31.0, 46.5)
    assert sorted(units["bp1"]) == [(0.0, 0.0), (62.0, 93.0)]
    assert units["bn0"] == [(0.0, 3.0)]


def test_a_garbled_plan_fails():
    with pytest.raises((subprocess.CalledProcessError, ValueError, AssertionError)):
        placement("set net(0,0) bp8\nproc column_x {c} {return $c}\n# TRUNK TRACKS\n")
