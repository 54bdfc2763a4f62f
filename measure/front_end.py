"""Sampled-charge curve of the front end and the harmonics it implies."""

import os
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

from measure.levels import MeasurementError
from measure.plates import read_wrdata

# SCHEDULE
# Level j samples (j/16 - 1) * 15/16 of full scale, so the end levels stay inside the array's range at
# every corner's gain and no level is read with its code clamped and the preamplifier steered. Each
# level is one conversion period of 16 clocks: cycle 15 starts at edge FIRST_EDGE + 16 j, sample falls
# four edges later, and the residue is read just before the clock falls in cycle 14, where the last
# decision starts. The reference deck switches bits 8..0 at the edges of cycles 6..14 as the converter
# does, and the bench switches all of them at bit 8's edge. Sample starts low, so the boost
# capacitors charge before anything is sampled.
# One conversion at level 0's input, whose residue is not read, comes first. On the extracted switch
# at ss_cold the first turn-off after the start let the held top plates drift by 5 LSB in 30 ns, and
# level 0 came out 16 LSB short, where every later level was on the line.
LEVELS = 33
CLOCK_NS = 62.5
EDGE0_NS = 10.0
WARM_UP_EDGE = 4
FIRST_EDGE = WARM_UP_EDGE + 16
EDGES_PER_LEVEL = 16
READ_AFTER_EDGE_NS = (25.0, 30.0)
FULL_SCALE_LSB = 512
SPAN_LSB = 480
# End-point gain of the levels bench at tt on the extracted array
EXPECTED_GAIN = 1.0375
TONE_DBFS = -1.0
HARMONICS = 15
POINTS = 4096
CURVE_HEADER = ["input_lsb", "sampled_lsb", "bow_lsb"]


def level_lsb(count=LEVELS):
    """Differential input of each level in LSB, in equal steps from -SPAN_LSB to +SPAN_LSB."""
    half = (count - 1) // 2
    return SPAN_LSB * (np.arange(count) - half) / half


def level_code(input_lsb, gain=EXPECTED_GAIN):
    """Odd array code nearest to the sampled value that the input is expected to give, within +-511.

    The top plates' parasitic capacitance makes the sampled value about 3.75% larger than the input in
    array LSB, so an ideal code would leave a residue of up to 17 LSB at the ends, with the
    preamplifier steered far from its state at the last decisions.
    """
    expected = np.asarray(input_lsb, dtype=float) * gain
    codes = 2 * np.floor(expected / 2) + 1
    return np.clip(codes, -511, 511).astype(int)


def edge_ns(edge):
    return EDGE0_NS + CLOCK_NS * edge


def level_edge(level):
    """Clock edge that starts cycle 15 (sampling) of a level."""
    return FIRST_EDGE + EDGES_PER_LEVEL * level


def read_window_ns(level):
    start = edge_ns(level_edge(level) + 15)
    return start + READ_AFTER_EDGE_NS[0], start + READ_AFTER_EDGE_NS[1]


def window_mean(time, values, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal on the simulator's own points."""
    if time[0] > start or time[-1] < stop:
        raise MeasurementError(f"the run ({time[0]:.4g} to {time[-1]:.4g} s) misses the window {start:.4g} to {stop:.4g} s")
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def residues_lsb(time, differential, lsb_volts, count=LEVELS):
    """Top-plate differential of each level at its read window, in LSB."""
    return np.array([window_mean(time, differential, start * 1e-9, stop * 1e-9) / lsb_volts
                     for start, stop in (read_window_ns(level) for level in range(count))])


def check_curve(input_lsb, output_lsb):
    input_lsb = np.asarray(input_lsb, dtype=float)
    output_lsb = np.asarray(output_lsb, dtype=float)
    if input_lsb.ndim != 1 or input_lsb.shape != output_lsb.shape or len(input_lsb) < 9:
        raise MeasurementError(f"a curve needs at least 9 matching points, got {input_lsb.shape} and {output_lsb.shape}")
    if not (np.all(np.isfinite(input_lsb)) and np.all(np.isfinite(output_lsb))):
        raise MeasurementError("the curve holds a value that is not a number")
    if np.any(np.diff(input_lsb) <= 0):
        raise MeasurementError("the curve's inputs must rise")
    return input_lsb, output_lsb


def end_point_bow(input_lsb, output_lsb):
    """Deviation of each point from the line through the two end points, in LSB."""
    input_lsb, output_lsb = check_curve(input_lsb, output_lsb)
    slope = (output_lsb[-1] - output_lsb[0]) / (input_lsb[-1] - input_lsb[0])
    return output_lsb - (output_lsb[0] + slope * (input_lsb - input_lsb[0]))


def largest_bow_lsb(input_lsb, output_lsb):
    return float(np.max(np.abs(end_point_bow(input_lsb, output_lsb))))


def harmonics_dbc(input_lsb, output_lsb, tone_dbfs=TONE_DBFS, count=HARMONICS):
    """Harmonics 2..count of a sine of tone_dbfs passed through the curve, in dBc (negative)."""
    input_lsb, output_lsb = check_curve(input_lsb, output_lsb)
    amplitude = FULL_SCALE_LSB * 10 ** (tone_dbfs / 20)
    if input_lsb[0] > -amplitude or input_lsb[-1] < amplitude:
        raise MeasurementError(f"the curve ({input_lsb[0]:.0f} to {input_lsb[-1]:.0f} LSB) does not span the tone's +-{amplitude:.0f} LSB")
    curve = CubicSpline(input_lsb, output_lsb)
    phase = 2 * np.pi * np.arange(POINTS) / POINTS
    spectrum = np.abs(np.fft.rfft(curve(amplitude * np.sin(phase))))
    return 20 * np.log10(spectrum[2:count + 1] / spectrum[1])


def sfdr_dbc(input_lsb, output_lsb, tone_dbfs=TONE_DBFS):
    """Distance from the fundamental to the largest harmonic, as a positive dBc figure."""
    return float(-np.max(harmonics_dbc(input_lsb, output_lsb, tone_dbfs)))


def extended(input_lsb, output_lsb, x):
    """The curve at x, continued along its end segments outside its inputs, as the model takes it."""
    segment = int(np.clip(np.searchsorted(input_lsb, x) - 1, 0, len(input_lsb) - 2))
    slope = (output_lsb[segment + 1] - output_lsb[segment]) / (input_lsb[segment + 1] - input_lsb[segment])
    return output_lsb[segment] + slope * (x - input_lsb[segment])


def clip_input_lsb(input_lsb, output_lsb, top=511.0, bottom=-512.0):
    """Smallest input magnitude, either sign, at which the sampled value reaches the top or bottom code."""
    input_lsb, output_lsb = check_curve(input_lsb, output_lsb)
    if np.any(np.diff(output_lsb) <= 0):
        raise MeasurementError("the sampled values must rise with the input to find the clipping point")
    limits = []
    for target, sign in ((top, 1.0), (bottom, -1.0)):
        low, high = 0.0, 4.0 * FULL_SCALE_LSB
        if (extended(input_lsb, output_lsb, sign * high) - target) * sign < 0:
            raise MeasurementError(f"the curve never reaches {target:g}")
        for _ in range(60):
            middle = 0.5 * (low + high)
            if (extended(input_lsb, output_lsb, sign * middle) - target) * sign < 0:
                low = middle
            else:
                high = middle
        limits.append(high)
    return float(min(limits))


def full_scale_dbfs(input_lsb, output_lsb):
    """Input at which the first code clips, in dBFS of the ideal full scale (+-vref, 512 LSB)."""
    return float(20 * np.log10(clip_input_lsb(input_lsb, output_lsb) / FULL_SCALE_LSB))


def sampled_curve(residue_lsb, codes):
    """Sampled input in LSB: the code that was applied plus the residue left on the top plates."""
    return np.asarray(codes, dtype=float) + np.asarray(residue_lsb, dtype=float)


def write_curve(path, input_lsb, output_lsb):
    bow = end_point_bow(input_lsb, output_lsb)
    lines = ["  ".join(CURVE_HEADER)]
    lines += [f"{x:+9.1f}  {y:+11.4f}  {b:+8.4f}" for x, y, b in zip(input_lsb, output_lsb, bow)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    """Input, sampled value and bow of every row of a front_end_curve.txt, as write_curve leaves them."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not lines or lines[0].split() != CURVE_HEADER:
        raise MeasurementError(f"{path}: the first line is not '{'  '.join(CURVE_HEADER)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: not three numbers: {line.strip()!r}") from None
        if len(values) != 3 or not np.all(np.isfinite(values)):
            raise MeasurementError(f"{path}:{number}: not three numbers: {line.strip()!r}")
        rows.append(values)
    if not rows:
        raise MeasurementError(f"{path}: no points")
    data = np.array(rows)
    return data[:, 0], data[:, 1], data[:, 2]


def run_curve(folder, vref):
    """Input and sampled value of each level of one run, also written to front_end_curve.txt."""
    folder = Path(folder)
    time, waves = read_wrdata(folder / "front_end_wave.txt", ["vd"])
    inputs = level_lsb()
    outputs = sampled_curve(residues_lsb(time, waves["vd"], vref / 512), level_code(inputs))
    write_curve(folder / "front_end_curve.txt", inputs, outputs)
    return inputs, outputs


def main(folder):
    inputs, outputs = run_curve(folder, float(os.environ.get("SIGNOFF_VREF", "1.5")))
    harmonics = harmonics_dbc(inputs, outputs)
    print(f"bow_lsb = {largest_bow_lsb(inputs, outputs):.4f}")
    print(f"sfdr_dbc = {-np.max(harmonics):.2f}")
    for order in (2, 3, 5):
        print(f"hd{order}_dbc = {harmonics[order - 2]:.2f}")


if __name__ == "__main__":
    try:
        main(os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "."))
    except (MeasurementError, OSError) as error:
        sys.exit(f"front_end: {error}")
