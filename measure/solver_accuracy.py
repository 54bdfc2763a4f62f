import argparse
import re
import sys
from pathlib import Path

import numpy as np

from measure import front_end
from measure.front_end import LEVELS
from measure.levels import MeasurementError

CURVE_LIMIT_LSB = 0.02
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# RUN FOLDERS
# signoff sim writes each bench's run of a corner into spec/BENCH/CORNER under its --out folder
FRONT_END = ("front_end", "front_end_reference")
DECISION = ("comparator_decision", "comparator_decision_converter")
CONVERTER = "converter_settings"


def read_curve(path):
    """Input and sampled value of every level from a front_end_curve.txt."""
    inputs, sampled, _ = front_end.read_curve(path)
    if len(inputs) != LEVELS:
        raise MeasurementError(f"{path}: expected {LEVELS} rows of 3 numbers")
    return inputs, sampled


def curve_difference(bench, reference):
    """Largest |bench - reference| of the sampled values, its level and its signed value, in LSB."""
    (bench_inputs, bench_sampled), (reference_inputs, reference_sampled) = bench, reference
    if len(bench_inputs) != len(reference_inputs) or not np.allclose(bench_inputs, reference_inputs, atol=1e-6):
        raise MeasurementError("the two curves are not taken at the same input levels")
    difference = np.asarray(bench_sampled) - np.asarray(reference_sampled)
    level = int(np.argmax(np.abs(difference)))
    return float(abs(difference[level])), level, float(difference[level])


def write_codes(path, fractions, groups):
    lines = [f"{fraction:+.6f}  " + " ".join(str(code) for code in codes) for fraction, codes in zip(fractions, groups)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_codes(path):
    """(fraction, codes) of every level, as write_codes leaves them."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    levels = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            fraction, codes = float(words[0]), [int(word) for word in words[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: expected a fraction and its codes: {line.strip()!r}") from None
        if not codes or any(not 0 <= code < 1024 for code in codes):
            raise MeasurementError(f"{path}:{number}: expected codes of 0 to 1023: {line.strip()!r}")
        levels.append((fraction, codes))
    if not levels:
        raise MeasurementError(f"{path}: no levels")
    return levels


def code_differences(solver, reference):
    """(fraction, conversion, solver code, reference code) of every code that differs."""
    if [fraction for fraction, _ in solver] != [fraction for fraction, _ in reference]:
        raise MeasurementError("the two runs do not hold the same levels")
    differences = []
    for (fraction, solver_codes), (_, reference_codes) in zip(solver, reference):
        if len(solver_codes) != len(reference_codes):
            raise MeasurementError(f"level {fraction:+.4f} holds {len(solver_codes)} and {len(reference_codes)} codes")
        differences += [(fraction, index, a, b) for index, (a, b) in enumerate(zip(solver_codes, reference_codes)) if a != b]
    return differences


def read_figure(path, name):
    """The last value printed as 'name = number' in a run's log."""
    try:
        text = Path(path).read_text(errors="replace")
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    values = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", text)
    if not values:
        raise MeasurementError(f"{path}: no line '{name} = number'")
    return float(values[-1])


# SUMMARY
class RunFolders:
    """spec/BENCH/CORNER under a signoff sim --out folder, named by bench."""

    def __init__(self, spec, corner):
        self.spec, self.corner = Path(spec), corner

    def __truediv__(self, bench):
        return self.spec / bench / self.corner


def front_end_lines(runs):
    bench, reference = (runs / name for name in FRONT_END)
    reference_curve = read_curve(reference / "front_end_curve.txt")
    largest, level, signed = curve_difference(read_curve(bench / "front_end_curve.txt"), reference_curve)
    inputs = reference_curve[0]
    passed = largest <= CURVE_LIMIT_LSB
    lines = [f"front_end: largest difference {signed:+.4f} LSB at level {level} ({inputs[level]:+.1f} LSB), "
             f"limit {CURVE_LIMIT_LSB} LSB: {'pass' if passed else 'FAIL'}",
             f"front_end: sfdr_dbc {read_figure(bench / 'post.log', 'sfdr_dbc'):.2f} (bench), "
             f"{read_figure(reference / 'post.log', 'sfdr_dbc'):.2f} (reference)"]
    return lines, passed


def converter_lines(runs):
    folder = runs / CONVERTER
    solver, reference = read_codes(folder / "solver_levels.txt"), read_codes(folder / "reference_levels.txt")
    differences = code_differences(solver, reference)
    lines = ["converter: fraction  solver  reference"]
    lines += [f"converter: {fraction:+.4f}  {' '.join(map(str, a))}  {' '.join(map(str, b))}"
              for (fraction, a), (_, b) in zip(solver, reference)]
    lines.append(f"converter: {len(differences)} of {sum(len(codes) for _, codes in solver)} codes differ: "
                 + ("pass" if not differences else "FAIL"))
    log = folder / "command.log"
    if log.exists():
        times = re.findall(r"(?m)^ngspice took ([0-9.]+) CPU minutes$", log.read_text(errors="replace"))
        if len(times) == 2:
            lines.append(f"converter: ngspice took {times[0]} (solver) and {times[1]} (reference) CPU minutes")
    return lines, not differences


def decision_lines(runs):
    lines, passed = [], True
    for name, words in zip(DECISION, ("its own settings", "the converter's settings")):
        errors = read_figure(runs / name / "run.log", "errors")
        decide = read_figure(runs / name / "run.log", "t_decide_ns")
        passed &= errors == 0
        lines.append(f"comparator_decision, {words}: errors {errors:g}, t_decide_ns {decide:.3f}: "
                     + ("pass" if errors == 0 else "FAIL"))
    return lines, passed


def summary(spec, corner, commit="", sim_status=0, sim_log=""):
    """The summary lines of one corner and whether every comparison passed."""
    lines, passed = [f"sim-accuracy at {corner}" + f", commit {commit}" * bool(commit)], sim_status == 0
    if sim_status:
        lines.append(f"signoff sim: exit status {sim_status}" + f", see {sim_log}" * bool(sim_log))
    runs = RunFolders(spec, corner)
    for part, make in (("front_end", front_end_lines), ("converter", converter_lines),
                       ("comparator_decision", decision_lines)):
        try:
            made, held = make(runs)
        except MeasurementError as error:
            made, held = [f"{part}: could not be compared: {error}"], False
        lines += made
        passed &= held
    lines.append("PASS" if passed else "FAIL")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff sim run")
    parser.add_argument("corner")
    parser.add_argument("output")
    parser.add_argument("--commit", default="")
    parser.add_argument("--sim-status", type=int, default=0, help="exit status of the signoff sim run")
    parser.add_argument("--sim-log", default="")
    arguments = parser.parse_args(argv)
    lines, passed = summary(arguments.spec, arguments.corner, arguments.commit, arguments.sim_status, arguments.sim_log)
    text = "\n".join(lines) + "\n"
    Path(arguments.output).write_text(text)
    print(text, end="")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
