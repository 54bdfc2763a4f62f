"""Bottom-plate state at the sampling instant, referred to the top plates."""

import numpy as np

from measure.levels import MeasurementError

BITS = 9
UNITS = 512


def falling_edges(time, signal, threshold):
    """Times where signal falls through threshold, linearly interpolated."""
    above = signal > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (signal[index] - threshold) / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def referred_error_lsb(plates, dither, vcm, vref):
    """Top-plate error of one side, in LSB, from bit plates 8..0 against vcm and the dither plate against vss."""
    plates = np.asarray(plates, dtype=float)
    if plates.shape[-1] != BITS:
        raise MeasurementError(f"expected {BITS} bit plates, got {plates.shape[-1]}")
    weights = 2.0 ** np.arange(BITS - 1, -1, -1)
    charge = (plates - vcm[..., None]) @ weights + dither
    return charge / UNITS / (vref / UNITS)


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time followed by each vector, in the order of names."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(names):
        raise MeasurementError(f"{path}: expected {2 * len(names)} columns, got {data.shape}")
    time = data[:, 0]
    return time, {name: data[:, 2 * i + 1] for i, name in enumerate(names)}


def worst_return_lsb(time, columns, vdd, vref, begin, end):
    """Largest top-plate error of either side at the sampling instants between begin and end."""
    instants = falling_edges(time, columns["sample"], vdd / 2)
    instants = instants[(instants >= begin) & (instants <= end)]
    if len(instants) == 0:
        raise MeasurementError("no sampling instant in the window")
    at = {name: np.interp(instants, time, values) for name, values in columns.items()}
    worst = 0.0
    for side in "pn":
        plates = np.stack([at[f"b{side}{bit}"] for bit in range(BITS - 1, -1, -1)], axis=-1)
        error = referred_error_lsb(plates, at[f"b{side}d"], at["vcm"], vref)
        worst = max(worst, float(np.max(np.abs(error))))
    return worst, len(instants)
