#!/usr/bin/env python3
"""Compare a front_end curve with the mean codes of a levels-mean run on the same corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from converter import CONVERSION_NS, LEAD, first_level_ns  # noqa: E402
from measure.levels import level_fractions, read_codes  # noqa: E402
from tests.lfsr_model import conversion_codes  # noqa: E402


def arguments():
    parser = argparse.ArgumentParser()
    parser.add_argument("curve", help="front_end_curve.txt of the bench")
    parser.add_argument("codes", help="codes.txt of a levels-mean run, for each conversion's index and time")
    parser.add_argument("--residuals", help="the 16 mean-code residuals of a run at another corner, which "
                        "converts at the same instants with the same dither codes")
    parser.add_argument("--per-level", type=int, default=12)
    parser.add_argument("--discard", type=int, default=1)
    return parser.parse_args()


def kept_conversions(rows, per_level, discard):
    """Conversion index and code of the kept conversions of each of the 16 levels."""
    period = (per_level + discard) * CONVERSION_NS
    levels = [[] for _ in range(16)]
    for index, time_ns, code in rows:
        level = int(np.floor((time_ns - first_level_ns(LEAD)) / period))
        if 0 <= level < 16:
            levels[level].append((index, code))
    return [level[discard:discard + per_level] for level in levels]


def best_line_residuals(fractions, values):
    slope, offset = np.polyfit(fractions, values, 1)
    return values - (slope * fractions + offset)


def predicted_codes(sampled_lsb, dither_codes, gain, offset):
    """Codes of an ideal quantiser after the curve: floor of the sampled input plus the dither offset."""
    dither_lsb = (np.asarray(dither_codes) - 7.5) / 16
    return 512 + np.floor(gain * sampled_lsb + offset + dither_lsb)


def main():
    options = arguments()
    curve = np.loadtxt(options.curve, skiprows=1)
    fractions = level_fractions()
    sampled = np.interp(fractions * 512, curve[:, 0], curve[:, 1])
    levels = kept_conversions(read_codes(options.codes), options.per_level, options.discard)
    count = max(index for level in levels for index, _ in level) + 1
    dither = conversion_codes(1, count)
    if options.residuals:
        residual = np.array([float(value) for value in options.residuals.split()])
    else:
        residual = best_line_residuals(fractions, np.array([np.mean([code for _, code in level]) for level in levels]))

    # GAIN AND OFFSET
    # The quantiser's gain and offset are fitted, because where the dither samples fall within a code
    # depends on them; the pair kept gives the smallest largest difference.
    best = None
    for gain in np.linspace(0.990, 1.010, 201):
        for offset in np.linspace(-2, 2, 401):
            means = np.array([np.mean(predicted_codes(value, [dither[index] for index, _ in level], gain, offset))
                              for value, level in zip(sampled, levels)])
            score = np.max(np.abs(best_line_residuals(fractions, means) - residual))
            if best is None or score < best[0]:
                best = (score, gain, offset, means)
    _, gain, offset, predicted = best

    plain = best_line_residuals(fractions, sampled)
    dithered = best_line_residuals(fractions, predicted)
    print("level  transistor  curve  curve_dithered  difference  difference_dithered")
    for level in range(16):
        print(f"{level:5d}  {residual[level]:+10.3f}  {plain[level]:+5.2f}  {dithered[level]:+14.3f}"
              f"  {plain[level] - residual[level]:+10.3f}  {dithered[level] - residual[level]:+19.3f}")
    print(f"fitted gain {gain:.4f}, offset {offset:+.2f} LSB")
    print(f"largest difference {np.max(np.abs(plain - residual)):.3f} LSB, "
          f"with each level's dither codes {np.max(np.abs(dithered - residual)):.3f} LSB")


if __name__ == "__main__":
    main()
