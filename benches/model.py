#!/usr/bin/env python3
"""Averaged spectra of the real-number model, its parameters taken from this corner's block runs."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from blocks import ROOT, env, parameters, under_mismatch  # noqa: E402
from measure import front_end, linearity, spectrum  # noqa: E402
from measure.levels import MeasurementError  # noqa: E402
from model.run import ModelError, run_model, write_parameters  # noqa: E402

TONE_HZ = 31e3
LARGE_DBFS = -1.0
BELOW_CLIP_DB = 0.2
SMALL_DBFS = -40.0
SHORT = (16, 4096)
LONG = (64, 16384)
NOISE_SEED = 1
# The code-density sine overdrives both ends a little, so the end codes take no part in the fit
DENSITY = (1, 2 ** 20, 0.2)
CROSS_COUNTS = (1, 2, 4, 8, 16, 32, 64)


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("--spectra", action="store_true",
                        help="also convert with dither off and plot both, and run a code-density test")
    parser.add_argument("--cross", action="store_true", help="plot the cross-spectrum over 1 to 64 records")
    parser.add_argument("--full-scale", action="store_true",
                        help="the input at which the first code clips, and the spectrum just below it")
    return parser.parse_args()


def convert(run, name, tone, params, **options):
    """Codes of records of a coherent tone.

    The first conversion after reset has no dither yet, so one more record is converted first and
    dropped.
    """
    records, points, dbfs = tone
    tone_bin = spectrum.prime_bin(points, TONE_HZ)
    inputs = spectrum.tone_lsb(records + 1, points, dbfs, tone_bin)
    codes = run_model(run / name, inputs, params, seed=NOISE_SEED, **options)
    if isinstance(codes, tuple):
        return tuple(channel[points:] for channel in codes), points, records, tone_bin
    return codes[points:], points, records, tone_bin


def averaged(codes, points, records, tone_bin):
    return spectrum.power_spectrum(codes, points, records), tone_bin


def report(prefix, power, tone_bin):
    figures = spectrum.figures(power, tone_bin)
    for name, value in figures.items():
        print(f"{prefix}_{name} {value}")
    return figures


def plots():
    sys.path.insert(0, str(ROOT / "scripts"))
    import plot_spectra
    return plot_spectra


def title(corner):
    return f"model at {corner}, parameters from block runs (drawn blocks extracted)"


def spectra(run, params, corner, values):
    """Dither on and off at both tone levels, the code-density test and the front-end curve, plotted."""
    sets = {}
    for dbfs in (LARGE_DBFS, SMALL_DBFS):
        label = f"{dbfs:g} dBFS"
        sets[label] = {}
        for dither in (True, False):
            state = "on" if dither else "off"
            codes, points, records, tone_bin = convert(run, f"spectra_{-dbfs:g}_{state}", (*SHORT, dbfs),
                                                       params, dither=dither)
            report(f"dither_{state}_{-dbfs:g}dbfs", spectrum.power_spectrum(codes, points, records), tone_bin)
            sets[label][f"dither {state}"] = codes
    plot = plots()
    plot.plot_spectra(run / "spectra.png", title(corner), sets, SHORT[1])

    records, points, dbfs = DENSITY
    tone_bin = spectrum.prime_bin(points, TONE_HZ / 7)
    codes = run_model(run / "density", spectrum.tone_lsb(records, points, dbfs, tone_bin), params,
                      seed=NOISE_SEED)
    result = linearity.code_density(codes)
    print(f"density_dnl_max_lsb {result.dnl_max:.3f}")
    print(f"density_inl_max_lsb {result.inl_max:.3f}")
    print(f"density_missing_codes {len(result.missing)}")
    plot.plot_linearity(run / "linearity.png", title(corner), codes)
    # The bench scales its residue by vref/512, which leaves a step at zero input; the model's curve
    # is in the array's own LSB
    front_end.write_curve(run / "model_curve.txt", values["curve_input"], values["curve_output"])
    plot.plot_front_end(run / "front_end.png", f"front_end at {corner}, drawn blocks extracted",
                        {"model curve, array LSB": run / "model_curve.txt",
                         "front_end bench, vref/512": run / "blocks" / "front_end" / "front_end_curve.txt"})


def cross_spectra(run, params, corner):
    """Cross-spectrum of the two channels against their auto-spectra over 1 to 64 records."""
    (codes_a, codes_b), points, records, tone_bin = convert(run, "cross", (*LONG, SMALL_DBFS), params,
                                                            channels=2)
    floors = spectrum.cross_floor_by_records(codes_a, codes_b, points, tone_bin, CROSS_COUNTS)
    for count, floor in zip(CROSS_COUNTS, floors):
        print(f"cross floor over {count:2d} records {10 * np.log10(floor):.2f} dB (LSB squared a bin)")
    print(f"cross_floor_drop_db = {10 * np.log10(floors[0] / floors[-1]):.2f}")
    plots().plot_cross_spectra(run / "cross_spectra.png", title(corner), codes_a, codes_b, points, tone_bin,
                               CROSS_COUNTS)


def main():
    options = arguments()
    run = Path(env("SIGNOFF_DIR"))
    corner = env("SIGNOFF_CORNER")
    sample = under_mismatch()
    values = parameters()
    params = write_parameters(run / "model_parameters.txt", values)
    print(f"front_end_sfdr_dbc = {front_end.sfdr_dbc(values['curve_input'], values['curve_output']):.2f}")
    if options.full_scale:
        clip_dbfs = front_end.full_scale_dbfs(values["curve_input"], values["curve_output"])
        tone_dbfs = clip_dbfs - BELOW_CLIP_DB
        figures = report("near_full_scale", *averaged(*convert(run, "near_full_scale", (*SHORT, tone_dbfs), params)))
        print(f"full_scale_dbfs = {clip_dbfs:.3f}")
        print(f"near_full_scale_tone_dbfs = {tone_dbfs:.3f}")
        print(f"near_full_scale_sfdr_dbc = {figures['sfdr_dbc']:.2f}")
        return
    if options.spectra or options.cross:
        if options.spectra:
            spectra(run, params, corner, values)
        if options.cross:
            cross_spectra(run, params, corner)
        return

    # MAIN FIGURES, 16 x 4096, DITHER ON
    large = averaged(*convert(run, "large", (*SHORT, LARGE_DBFS), params))
    small = averaged(*convert(run, "small", (*SHORT, SMALL_DBFS), params))
    large_figures = report("large", *large)
    small_figures = report("small", *small)
    print(f"sfdr_dbc = {large_figures['sfdr_dbc']:.2f}")
    print(f"sndr_db = {large_figures['sndr_db']:.2f}")
    print(f"spur_small_dbfs = {small_figures['spur_dbfs']:.2f}")

    # LONG RECORDS AND THE SECOND CHANNEL
    # Kept out of mismatch samples, where only the short records have rows
    if not sample:
        (codes_a, codes_b), points, records, tone_bin = convert(run, "long", (*LONG, SMALL_DBFS), params,
                                                                channels=2)
        long_power = spectrum.power_spectrum(codes_a, points, records)
        report("long", long_power, tone_bin)
        print(f"spur_small_long_dbfs = {spectrum.largest_spur_dbfs(long_power, tone_bin):.2f}")
        # Over 16 x 4096 points a 1 kHz band holds four bins, too few for the floor ripple
        print(f"floor_ripple_db = {spectrum.floor_ripple_db(long_power, tone_bin):.2f}")
        drop = spectrum.cross_floor_drop_db(codes_a, codes_b, points, tone_bin, records)
        print(f"cross_floor_drop_db = {drop:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, ModelError, ValueError, OSError) as error:
        sys.exit(f"model: {error}")
