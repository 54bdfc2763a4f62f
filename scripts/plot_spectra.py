#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import front_end, spectrum  # noqa: E402
from measure.levels import MeasurementError  # noqa: E402
from measure.linearity import code_density  # noqa: E402

SIZE_INCHES = (6.4, 4.0)
DPI = 100
PIXELS_ACROSS = 600


# INPUTS

def load_codes(source, points, column=0):
    """Records of codes from an array or a code file."""
    if isinstance(source, (str, Path)):
        source = spectrum.read_codes(source, column)
    return spectrum.check_codes(source, points)


def read_front_end_curve(path):
    """Input and bow columns of a front_end_curve.txt, in LSB."""
    input_lsb, _, bow_lsb = front_end.read_curve(path)
    if len(input_lsb) < 2:
        raise MeasurementError(f"{path}: fewer than two points")
    return input_lsb, bow_lsb


# HELPERS

def peak_hold(values, pixels=PIXELS_ACROSS):
    """Largest value of each group of bins, one group a pixel, so that no spur is lost in the drawing."""
    values = np.asarray(values)
    group = max(1, int(np.ceil(values.size / pixels)))
    padded = np.concatenate([values, np.full(-values.size % group, -np.inf)])
    return padded.reshape(-1, group).max(axis=1), group


def dbfs(power):
    return 10 * np.log10(np.maximum(power, 1e-30) / spectrum.FULL_SCALE_POWER)


def tone_bin_of(power):
    return int(np.argmax(power[1:]) + 1)


def new_figure(columns=1, rows=1, **options):
    figure, axes = plt.subplots(rows, columns, figsize=SIZE_INCHES, dpi=DPI, **options)
    return figure, np.atleast_1d(axes)


def save(figure, path, run):
    figure.suptitle(run, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)


def draw_spectrum(axis, power, rate, label, **style):
    held, group = peak_hold(dbfs(power))
    frequency = (np.arange(held.size) * group) * rate / (2 * (power.size - 1)) / 1e3
    axis.plot(frequency, held, linewidth=0.6, label=label, **style)


# PLOTS

def plot_spectra(path, run, spectra, points, rate=spectrum.SAMPLE_RATE):
    """Averaged spectra side by side, one panel a tone level and one trace a dither state.

    spectra maps a panel title (e.g. "-1 dBFS") to {trace label: codes or code file}.
    """
    figure, axes = new_figure(columns=len(spectra), sharey=True)
    for axis, (title, traces) in zip(axes, spectra.items()):
        for label, source in traces.items():
            records = load_codes(source, points)
            power = spectrum.power_spectrum(records, points)
            tone = tone_bin_of(power)
            sfdr = spectrum.sfdr_dbc(power, tone)
            spur = spectrum.largest_spur_dbfs(power, tone)
            draw_spectrum(axis, power, rate, f"{label}: SFDR {sfdr:.1f} dBc, spur {spur:.1f} dBFS")
        axis.set_title(f"{title}, {records.shape[0]} x {points} points", fontsize=8)
        axis.set_xlabel("frequency (kHz)", fontsize=8)
        axis.legend(fontsize=6, loc="upper right")
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("averaged power (dBFS)", fontsize=8)
    axes[0].set_ylim(-130, 5)
    save(figure, path, run)


def plot_cross_spectra(path, run, codes_a, codes_b, points, tone_bin, counts=(1, 2, 4, 8, 16, 32, 64),
                       rate=spectrum.SAMPLE_RATE):
    """Cross-spectrum of two channels against each channel's auto-spectrum, and each floor against records."""
    records_a = load_codes(codes_a, points)
    records_b = load_codes(codes_b, points)
    last = counts[-1]
    figure, axes = new_figure(columns=2)

    spectrum_axis, floor_axis = axes
    draw_spectrum(spectrum_axis, np.abs(spectrum.cross_spectrum(records_a, records_b, points, 1)), rate,
                  "cross, 1 record")
    draw_spectrum(spectrum_axis, spectrum.power_spectrum(records_a, points, last), rate, f"auto A, {last} records")
    draw_spectrum(spectrum_axis, np.abs(spectrum.cross_spectrum(records_a, records_b, points, last)), rate,
                  f"cross, {last} records")
    spectrum_axis.set_xlabel("frequency (kHz)", fontsize=8)
    spectrum_axis.set_ylabel("magnitude (dBFS)", fontsize=8)
    spectrum_axis.set_ylim(-150, 5)

    cross = spectrum.cross_floor_by_records(records_a, records_b, points, tone_bin, counts)
    auto_a = spectrum.cross_floor_by_records(records_a, records_a, points, tone_bin, counts)
    auto_b = spectrum.cross_floor_by_records(records_b, records_b, points, tone_bin, counts)
    counts = np.asarray(counts, dtype=float)
    reference = cross[0] / np.sqrt(counts)
    floor_axis.semilogx(counts, dbfs(cross), "o-", markersize=3, label="cross")
    floor_axis.semilogx(counts, dbfs(auto_a), "s-", markersize=3, label="auto A")
    floor_axis.semilogx(counts, dbfs(auto_b), "^-", markersize=3, label="auto B")
    floor_axis.semilogx(counts, dbfs(reference), "k--", linewidth=0.8, label="1/sqrt(records)")
    drop = 10 * np.log10(cross[0] / cross[-1])
    floor_axis.set_title(f"cross floor falls {drop:.1f} dB over {int(counts[-1])} records", fontsize=8)
    floor_axis.set_xlabel("records averaged", fontsize=8)
    floor_axis.set_ylabel("floor, mean magnitude (dBFS)", fontsize=8)

    for axis in axes:
        axis.legend(fontsize=6)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    save(figure, path, run)


def plot_linearity(path, run, codes):
    """DNL above INL from a code-density run, codes as an array or a code file."""
    if isinstance(codes, (str, Path)):
        codes = spectrum.read_codes(codes)
    result = code_density(codes)
    figure, axes = new_figure(rows=2, sharex=True)
    axes[0].plot(result.codes, result.dnl, linewidth=0.6)
    axes[0].set_ylabel("DNL (LSB)", fontsize=8)
    missing = f", missing codes {result.missing}" if result.missing else ", no missing code"
    axes[0].set_title(f"DNL {result.dnl_max:.3f} LSB, INL {result.inl_max:.3f} LSB, end-point fit{missing}",
                      fontsize=8)
    axes[1].plot(result.codes, result.inl, linewidth=0.6)
    axes[1].set_ylabel("INL (LSB)", fontsize=8)
    axes[1].set_xlabel("code", fontsize=8)
    for axis, values in zip(axes, (result.dnl, result.inl)):
        limit = max(0.5, 1.1 * float(np.max(np.abs(values))))
        axis.set_ylim(-limit, limit)
        axis.tick_params(labelsize=7)
        axis.grid(alpha=0.3)
    save(figure, path, run)


def plot_front_end(path, run, curves):
    """Bow of the sampled charge against the input, from one front_end_curve.txt or {label: file}."""
    if isinstance(curves, (str, Path)):
        curves = {Path(curves).parent.name or "curve": curves}
    figure, axes = new_figure()
    axis = axes[0]
    for label, source in curves.items():
        input_lsb, bow_lsb = read_front_end_curve(source)
        axis.plot(input_lsb, bow_lsb, "o-", markersize=2.5, linewidth=0.8, label=label)
    axis.axhline(0, color="black", linewidth=0.5)
    axis.set_xlabel("input (LSB)", fontsize=8)
    axis.set_ylabel("bow against the end-point line (LSB)", fontsize=8)
    axis.set_title("levels within the array's range; the end-point line joins the end levels", fontsize=7)
    axis.legend(fontsize=7)
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
    save(figure, path, run)


# COMMAND LINE

def main(arguments=None):
    parser = argparse.ArgumentParser(description="Pictures of frisar's front-end curve and code-density run.")
    commands = parser.add_subparsers(dest="command", required=True)
    curve_command = commands.add_parser("front-end", help="bow of one or more front_end_curve.txt files")
    curve_command.add_argument("curves", nargs="+", help="LABEL=FILE or FILE")
    linearity = commands.add_parser("linearity", help="DNL and INL of a file of codes")
    linearity.add_argument("codes")
    for command in (curve_command, linearity):
        command.add_argument("--run", required=True, help="the run that made the data, printed as the title")
        command.add_argument("--out", required=True, help="PNG to write")
    options = parser.parse_args(arguments)

    if options.command == "front-end":
        curves = dict(item.split("=", 1) if "=" in item else (Path(item).parent.name or item, item)
                      for item in options.curves)
        plot_front_end(options.out, options.run, curves)
    else:
        plot_linearity(options.out, options.run, options.codes)


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"plot_spectra: {error}")
