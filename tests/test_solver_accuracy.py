import numpy as np
import pytest

from measure.front_end import level_lsb, write_curve
from measure.solver_accuracy import (MeasurementError, code_differences, curve_difference, read_codes,
                                     read_curve, read_figure, summary, write_codes)
from tests import load_file

converter_settings = load_file("scripts/gen_comparator_decision.py").converter_settings

FRACTIONS = [-15 / 16, -1 / 16, 1 / 16, 15 / 16]
CODES = [[33, 34], [480, 481], [543, 544], [990, 991]]


def curve(shift=0.0, level=None):
    inputs = level_lsb()
    sampled = 1.04 * inputs + 0.1 * np.sin(inputs / 100)
    if level is not None:
        sampled[level] += shift
    return inputs, sampled


def write_runs(spec, corner, bench_shift=0.0, reference_codes=CODES, errors=(0, 0)):
    runs = {name: spec / name / corner for name in ("front_end", "front_end_reference", "converter_settings",
                                                   "comparator_decision", "comparator_decision_converter")}
    for folder in runs.values():
        folder.mkdir(parents=True)
    for name, shift in (("front_end", bench_shift), ("front_end_reference", 0.0)):
        write_curve(runs[name] / "front_end_curve.txt", *curve(shift, 7))
        (runs[name] / "post.log").write_text("bow_lsb = 0.2\nsfdr_dbc = 76.57\n")
    write_codes(runs["converter_settings"] / "solver_levels.txt", FRACTIONS, CODES)
    write_codes(runs["converter_settings"] / "reference_levels.txt", FRACTIONS, reference_codes)
    for name, count in zip(("comparator_decision", "comparator_decision_converter"), errors):
        (runs[name] / "run.log").write_text(f"errors = {count}\nt_decide_ns = 0.41\nsupply_uw = 50\n")
    return runs


# FRONT-END CURVES
def test_curves_a_hundredth_apart_pass(tmp_path):
    write_runs(tmp_path, "tt", bench_shift=0.01)
    lines, passed = summary(tmp_path, "tt")
    assert passed and lines[-1] == "PASS"
    assert "+0.0100 LSB at level 7" in lines[1]


def test_curves_three_hundredths_apart_fail_at_that_level(tmp_path):
    write_runs(tmp_path, "tt", bench_shift=-0.03)
    lines, passed = summary(tmp_path, "tt")
    assert not passed and lines[-1] == "FAIL"
    assert "-0.0300 LSB at level 7 (-270.0 LSB)" in lines[1] and lines[1].endswith("FAIL")


def test_largest_difference_is_found_in_either_order():
    reference = curve()
    inputs, sampled = curve()
    sampled[3] += 0.015
    sampled[20] -= 0.025
    assert curve_difference((inputs, sampled), reference) == pytest.approx((0.025, 20, -0.025))
    inputs, sampled = curve()
    sampled[3] -= 0.025
    sampled[20] += 0.015
    assert curve_difference((inputs, sampled), reference) == pytest.approx((0.025, 3, -0.025))


def test_curves_at_other_levels_are_refused():
    inputs, sampled = curve()
    with pytest.raises(MeasurementError):
        curve_difference((inputs * 1.01, sampled), curve())


def test_curve_file_round_trip(tmp_path):
    path = tmp_path / "front_end_curve.txt"
    write_curve(path, *curve())
    inputs, sampled = read_curve(path)
    assert np.allclose(inputs, level_lsb())
    assert np.allclose(sampled, curve()[1], atol=1e-4)


@pytest.mark.parametrize("damage", ["header", "short", "word", "nan"])
def test_garbled_curve_fails(tmp_path, damage):
    path = tmp_path / "front_end_curve.txt"
    write_curve(path, *curve())
    lines = path.read_text().splitlines()
    if damage == "header":
        lines[0] = "input sampled bow"
    elif damage == "short":
        lines = lines[:-1]
    elif damage == "word":
        words = lines[5].split()
        lines[5] = f"{words[0]}  1.2.3  {words[2]}"
    else:
        lines[5] = "  +0.0  nan  +0.0"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        read_curve(path)


def test_missing_curve_fails_the_corner(tmp_path):
    runs = write_runs(tmp_path, "ss_cold")
    (runs["front_end_reference"] / "front_end_curve.txt").unlink()
    lines, passed = summary(tmp_path, "ss_cold")
    assert not passed and lines[-1] == "FAIL"
    assert lines[1].startswith("front_end: could not be compared")


# CONVERTER CODES
def test_identical_codes_have_no_difference(tmp_path):
    path = tmp_path / "levels.txt"
    write_codes(path, FRACTIONS, CODES)
    assert read_codes(path) == [(pytest.approx(f, abs=1e-6), codes) for f, codes in zip(FRACTIONS, CODES)]
    assert code_differences(read_codes(path), read_codes(path)) == []


def test_differing_codes_are_listed_in_either_order(tmp_path):
    changed = [list(codes) for codes in CODES]
    changed[2][1] += 1
    solver = list(zip(FRACTIONS, CODES))
    reference = list(zip(FRACTIONS, changed))
    assert code_differences(solver, reference) == [(FRACTIONS[2], 1, 544, 545)]
    assert code_differences(reference, solver) == [(FRACTIONS[2], 1, 545, 544)]


def test_one_differing_code_fails_the_corner(tmp_path):
    changed = [list(codes) for codes in CODES]
    changed[0][0] -= 1
    write_runs(tmp_path, "tt", reference_codes=changed)
    lines, passed = summary(tmp_path, "tt")
    assert not passed
    assert "converter: 1 of 8 codes differ: FAIL" in lines


def test_runs_of_other_levels_or_lengths_are_refused():
    solver = list(zip(FRACTIONS, CODES))
    with pytest.raises(MeasurementError):
        code_differences(solver, solver[:-1])
    with pytest.raises(MeasurementError):
        code_differences(solver, [(f, codes[:1]) for f, codes in solver])


@pytest.mark.parametrize("text", ["", "+0.5 12 x\n", "+0.5\n", "+0.5 1024\n"])
def test_garbled_codes_fail(tmp_path, text):
    path = tmp_path / "levels.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_missing_codes_fail(tmp_path):
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "solver_levels.txt")


# COMPARATOR DECISIONS
def test_wrong_decision_with_the_converter_settings_fails(tmp_path):
    write_runs(tmp_path, "tt", errors=(0, 2))
    lines, passed = summary(tmp_path, "tt")
    assert not passed
    assert any(line.startswith("comparator_decision, the converter's settings: errors 2") for line in lines)


def test_figure_is_the_last_printed(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("errors = 3\nerrors_total = 9\nerrors = 0\n")
    assert read_figure(path, "errors") == 0
    path.write_text("errors = none\n")
    with pytest.raises(MeasurementError):
        read_figure(path, "errors")


def test_failed_simulation_fails_the_corner(tmp_path):
    write_runs(tmp_path, "tt")
    lines, passed = summary(tmp_path, "tt", sim_status=1, sim_log="build/sim_accuracy/tt.log")
    assert not passed and lines[-1] == "FAIL"
    assert "signoff sim: exit status 1, see build/sim_accuracy/tt.log" in lines


# CONVERTER SETTINGS IN THE DECISION DECK
DECK = """comparator bench
.options reltol=1e-5
xdut a b c comparator
.control
set num_threads=1
* a step that this deck needs
tran 0.01n 2u 0 0.02n
echo "errors = $&errors"
.endc
.end
"""


def test_decision_deck_takes_the_converter_settings():
    lines = converter_settings(DECK, [".options reltol=2e-3 klu", ".options trtol=1"]).splitlines()
    assert lines[0].startswith("comparator bench,")
    assert ".options reltol=1e-5" not in lines
    assert lines.index(".options trtol=1") < lines.index(".control")
    assert "tran 5n 2u" in lines and not any("0.02n" in line or "needs" in line for line in lines)
    assert 'echo "errors = $&errors"' in lines


def test_decision_deck_without_tran_is_refused():
    with pytest.raises(ValueError):
        converter_settings(DECK.replace("tran 0.01n 2u 0 0.02n", ""))
