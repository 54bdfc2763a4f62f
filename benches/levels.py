#!/usr/bin/env python3
"""Whole converter on transistors with the logic in d_cosim: 16 levels across full scale."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import parameters  # noqa: E402
from converter import CONVERSION_NS, LEAD, convert_levels, first_level_ns  # noqa: E402
from measure.levels import (MeasurementError, gain, group_by_level, largest_difference,  # noqa: E402
                            level_fractions, level_inputs_lsb, max_error_lsb, read_codes)
from model.run import run_model, write_parameters  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--per-level", type=int, default=2)
    parser.add_argument("--discard", type=int, default=0)
    parser.add_argument("--means", action="store_true",
                        help="also write each level's mean code and its residual about the best line")
    parser.add_argument("--no-model", action="store_true", help="transistors only")
    return parser.parse_args()


def mean_table(fractions, groups):
    """Mean code of each level and its residual about the least-squares line, in LSB."""
    means = np.array([np.mean(codes) for codes in groups])
    slope, offset = np.polyfit(fractions, means, 1)
    residuals = means - (slope * fractions + offset)
    lines = ["level  fraction  mean_code  residual_lsb"]
    for index, (fraction, mean, residual) in enumerate(zip(fractions, means, residuals)):
        lines.append(f"{index:5d}  {fraction:+.4f}  {mean:9.3f}  {residual:+.3f}")
    return lines, residuals


def cubic_harmonics_dbc(fractions, residuals, tone_dbfs=-1.0):
    """Second and third harmonics of a tone through a cubic fitted to the residuals, in dBc."""
    amplitude = 10 ** (tone_dbfs / 20)
    cubic, square, _, _ = np.polyfit(fractions, residuals, 3)
    fundamental = 512 * amplitude
    return (20 * np.log10(abs(square) * amplitude ** 2 / 2 / fundamental),
            20 * np.log10(abs(cubic) * amplitude ** 3 / 4 / fundamental))


def publish(path, lines):
    path.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main():
    options = arguments()
    fractions = level_fractions()
    # The model's block runs go beside the converter's, which takes three times as long
    with ThreadPoolExecutor(max_workers=1) as pool:
        model_parameters = None if options.no_model else pool.submit(parameters, noise=False)
        run, groups, errors = convert_levels(fractions, options.per_level, options.discard)
        report(run, fractions, groups, errors, options, model_parameters)


def report(run, fractions, groups, errors, options, model_parameters):
    table = ["level  fraction  codes        error_lsb"]
    for index, (fraction, codes, level_errors) in enumerate(zip(fractions, groups, errors)):
        table.append(f"{index:5d}  {fraction:+.4f}  {' '.join(f'{c:4d}' for c in codes)}  "
                     + " ".join(f"{e:+.2f}" for e in level_errors))
    publish(run / "levels.txt", table)
    if options.means:
        lines, residuals = mean_table(fractions, groups)
        publish(run / "levels_mean.txt", lines)
        print(f"mean_residual_max_lsb = {np.max(np.abs(residuals)):.3f}")
        second, third = cubic_harmonics_dbc(fractions, residuals)
        print(f"mean_cubic_hd2_dbc = {second:.1f}")
        print(f"mean_cubic_hd3_dbc = {third:.1f}")
    print(f"gain = {gain(groups):.5f}")
    print(f"max_error_lsb = {max_error_lsb(groups, fractions):.3f}")
    if model_parameters is not None:
        compare_model(run, fractions, groups, options, model_parameters.result())


def compare_model(run, fractions, groups, options, values):
    """The model with its noise off, on the same conversions and LFSR sequence, against every kept code."""
    level_ns = (options.per_level + options.discard) * CONVERSION_NS
    try:
        rows = read_codes(run / "codes.txt")
        inputs = level_inputs_lsb(rows, fractions, first_level_ns(LEAD), level_ns)
        params = write_parameters(run / "model_parameters.txt", values)
        codes = run_model(run / "model", inputs, params, noise=False)
        model_rows = [(index, time_ns, int(code)) for (index, time_ns, _), code in zip(rows, codes)]
        model_groups = group_by_level(model_rows, first_level_ns(LEAD), level_ns, options.per_level, options.discard,
                                      count=len(fractions))
    except (MeasurementError, OSError) as error:
        raise SystemExit(f"levels: model: {error}")
    table = ["level  fraction  model codes"]
    for index, (fraction, codes) in enumerate(zip(fractions, model_groups)):
        table.append(f"{index:5d}  {fraction:+.4f}  {' '.join(f'{c:4d}' for c in codes)}")
    publish(run / "levels_model.txt", table)
    if options.means:
        lines, _ = mean_table(fractions, model_groups)
        publish(run / "levels_model_mean.txt", lines)
        difference = [np.mean(a) - np.mean(b) for a, b in zip(groups, model_groups)]
        print("mean code, transistors less model: " + " ".join(f"{d:+.3f}" for d in difference))
        print(f"mean_model_difference_lsb = {np.max(np.abs(difference)):.3f}")
    print(f"model_error_lsb = {largest_difference(groups, model_groups)}")


if __name__ == "__main__":
    main()
