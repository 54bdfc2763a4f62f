import argparse
import sys
import warnings

import numpy as np

from measure.levels import MeasurementError

CODES = 1024
FULL_SCALE_LSB = 512
MID_SCALE = 511.5
SAMPLE_RATE = 1e6
HARMONIC_ORDERS = (2, 3, 4, 5)
RIPPLE_BELOW_HZ = 6000.0
RIPPLE_BAND_HZ = 1000.0
MIN_POINTS = 64

# Mean-square power of a full-scale sine, the reference of every dBFS figure
FULL_SCALE_POWER = FULL_SCALE_LSB ** 2 / 2


# TONE

def is_prime(number):
    if number < 2:
        return False
    divisor = 2
    while divisor * divisor <= number:
        if number % divisor == 0:
            return False
        divisor += 1
    return True


def prime_bin(points, frequency, rate=SAMPLE_RATE):
    """Prime bin nearest to frequency that shares no factor with points, for a coherent tone."""
    target = int(round(frequency * points / rate))
    for step in range(points // 2):
        for candidate in (target - step, target + step):
            if 0 < candidate < points // 2 and is_prime(candidate) and np.gcd(candidate, points) == 1:
                return candidate
    raise MeasurementError(f"no prime bin below {points // 2}")


def tone_lsb(records, points, dbfs, tone_bin, phase=0.0):
    """Differential input in LSB about mid-scale, records * points samples in one stream.

    The stream is continuous because the converter runs on from one record to the next without a
    restart, so its dither sequence runs on too. A coherent tone holds a whole number of cycles in
    each record, so every record sees exactly the same input samples.
    """
    check_layout(points, tone_bin)
    if records < 1:
        raise MeasurementError(f"need at least one record, got {records}")
    amplitude = FULL_SCALE_LSB * 10 ** (dbfs / 20)
    sample = np.arange(records * points)
    return amplitude * np.sin(2 * np.pi * tone_bin * sample / points + phase)


# INPUT CHECKS

def check_layout(points, tone_bin=None):
    if int(points) != points or points < MIN_POINTS or points % 2:
        raise MeasurementError(f"a record needs an even number of points, at least {MIN_POINTS}, got {points}")
    if tone_bin is not None and not (int(tone_bin) == tone_bin and 0 < tone_bin < points // 2):
        raise MeasurementError(f"tone bin {tone_bin} is not between DC and {points // 2}")


def check_codes(codes, points, records=None):
    """Codes as float records of points each; raises on anything that is not whole records of codes."""
    check_layout(points)
    try:
        values = np.asarray(codes, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"codes are not numbers: {error}") from None
    if values.size == 0:
        raise MeasurementError("no codes")
    if values.ndim == 2 and values.shape[1] != points:
        raise MeasurementError(f"records of {values.shape[1]} points, expected {points}")
    if values.ndim > 2:
        raise MeasurementError(f"codes of shape {values.shape} are neither a stream nor records")
    if values.size % points:
        raise MeasurementError(f"{values.size} codes are not whole records of {points} points")
    values = values.reshape(-1, points)
    if records is not None:
        if values.shape[0] < records:
            raise MeasurementError(f"{values.shape[0]} records, {records} needed")
        values = values[:records]
    if not np.all(np.isfinite(values)):
        raise MeasurementError("a code is not a number")
    if np.any(values != np.round(values)):
        raise MeasurementError("a code is not a whole number")
    if values.min() < 0 or values.max() > CODES - 1:
        raise MeasurementError(f"a code lies outside 0..{CODES - 1} ({values.min():.0f} to {values.max():.0f})")
    return values


def read_codes(path, column=0):
    """One column of a file of decimal codes, one conversion a line and one column a channel."""
    try:
        with warnings.catch_warnings():
            warnings.simplefilter("ignore", UserWarning)
            data = np.loadtxt(path, dtype=float, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    if data.size == 0:
        raise MeasurementError(f"{path}: no codes")
    if column >= data.shape[1]:
        raise MeasurementError(f"{path}: no column {column}, {data.shape[1]} found")
    return data[:, column]


def check_power(power, tone_bin):
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or power.size < MIN_POINTS // 2 + 1:
        raise MeasurementError(f"a spectrum needs at least {MIN_POINTS // 2 + 1} bins, got {power.shape}")
    if not np.all(np.isfinite(power)) or np.any(power < 0):
        raise MeasurementError("a spectrum bin is negative or not a number")
    check_layout(2 * (power.size - 1), tone_bin)
    if power[tone_bin] <= 0:
        raise MeasurementError(f"no power in the tone's bin {tone_bin}")
    return power


# SPECTRA

def bin_scale(points):
    """Factor from |rfft|^2 to the mean-square power of each bin, so the bins add up to the variance."""
    scale = np.full(points // 2 + 1, 2.0 / points ** 2)
    scale[0] = scale[-1] = 1.0 / points ** 2
    return scale


def record_transforms(codes, points, records=None):
    values = check_codes(codes, points, records)
    return np.fft.rfft(values - values.mean(axis=1, keepdims=True), axis=1)


def power_spectrum(codes, points, records=None):
    """Mean over records of each record's power spectrum, mean removed per record, in LSB^2 a bin."""
    transforms = record_transforms(codes, points, records)
    return bin_scale(points) * np.mean(np.abs(transforms) ** 2, axis=0)


def cross_spectrum(codes_a, codes_b, points, records=None):
    """Mean over records of A times conjugate B, scaled as power_spectrum, complex."""
    transforms_a = record_transforms(codes_a, points, records)
    transforms_b = record_transforms(codes_b, points, records)
    if transforms_a.shape != transforms_b.shape:
        raise MeasurementError(f"channels hold {transforms_a.shape[0]} and {transforms_b.shape[0]} records")
    return bin_scale(points) * np.mean(transforms_a * np.conj(transforms_b), axis=0)


def harmonic_bins(tone_bin, points, orders=HARMONIC_ORDERS):
    """Bin of each harmonic after aliasing into 0..points/2."""
    check_layout(points, tone_bin)
    bins = {}
    for order in orders:
        folded = order * tone_bin % points
        bins[order] = min(folded, points - folded)
    return bins


# FIGURES
# For a coherent tone the fundamental is its own bin alone. SFDR, the largest spur and SNDR leave out
# the DC bin and the tone's bin and nothing else. The harmonic bins are only named, for reports.

def other_bins(size, tone_bin):
    mask = np.ones(size, dtype=bool)
    mask[0] = False
    mask[tone_bin] = False
    return mask


def largest_spur(power, tone_bin):
    """Bin and dBFS of the largest bin other than DC and the tone."""
    power = check_power(power, tone_bin)
    candidates = np.where(other_bins(power.size, tone_bin), power, -np.inf)
    spur = int(np.argmax(candidates))
    return spur, float(10 * np.log10(max(power[spur], 1e-300) / FULL_SCALE_POWER))


def largest_spur_dbfs(power, tone_bin):
    return largest_spur(power, tone_bin)[1]


def tone_dbfs(power, tone_bin):
    power = check_power(power, tone_bin)
    return float(10 * np.log10(power[tone_bin] / FULL_SCALE_POWER))


def sfdr_dbc(power, tone_bin):
    """Fundamental over the largest other bin, positive dBc."""
    return tone_dbfs(power, tone_bin) - largest_spur_dbfs(power, tone_bin)


def sndr_db(power, tone_bin):
    """Fundamental over the sum of every other bin but DC."""
    power = check_power(power, tone_bin)
    rest = np.sum(power[other_bins(power.size, tone_bin)])
    if rest <= 0:
        raise MeasurementError("no noise or distortion at all, so SNDR is unbounded")
    return float(10 * np.log10(power[tone_bin] / rest))


def harmonics_dbc(power, tone_bin, orders=HARMONIC_ORDERS):
    """Level of each aliased harmonic against the fundamental, negative dBc."""
    power = check_power(power, tone_bin)
    bins = harmonic_bins(tone_bin, 2 * (power.size - 1), orders)
    return {order: float(10 * np.log10(max(power[index], 1e-300) / power[tone_bin]))
            for order, index in bins.items()}


def floor_mask(size, tone_bin, orders=HARMONIC_ORDERS):
    """Bins of the floor: every bin but DC, the tone and its harmonics."""
    mask = other_bins(size, tone_bin)
    for index in harmonic_bins(tone_bin, 2 * (size - 1), orders).values():
        mask[index] = False
    return mask


def floor_bands_db(power, tone_bin, rate=SAMPLE_RATE, below_hz=RIPPLE_BELOW_HZ, band_hz=RIPPLE_BAND_HZ):
    """Mean floor of each band_hz band below below_hz against the mean floor above it, in dB.

    A positive figure is a floor raised near DC. Floor bins leave out DC, the tone and HD2..HD5.
    """
    power = check_power(power, tone_bin)
    points = 2 * (power.size - 1)
    frequency = np.arange(power.size) * rate / points
    mask = floor_mask(power.size, tone_bin)
    reference = power[mask & (frequency >= below_hz)]
    if reference.size == 0 or np.mean(reference) <= 0:
        raise MeasurementError(f"no floor above {below_hz:.0f} Hz")
    bands = []
    for start in np.arange(0.0, below_hz, band_hz):
        inside = mask & (frequency >= start) & (frequency < min(start + band_hz, below_hz))
        if not np.any(inside):
            raise MeasurementError(f"the band from {start:.0f} Hz holds no floor bin at {rate / points:.0f} Hz a bin")
        bands.append(10 * np.log10(np.mean(power[inside]) / np.mean(reference)))
    return np.array(bands)


def floor_ripple_db(power, tone_bin, rate=SAMPLE_RATE, below_hz=RIPPLE_BELOW_HZ, band_hz=RIPPLE_BAND_HZ):
    """Largest distance of a band's floor below below_hz from the floor above it, in dB."""
    return float(np.max(np.abs(floor_bands_db(power, tone_bin, rate, below_hz, band_hz))))


# CROSS-SPECTRA

def cross_floor(cross, tone_bin, orders=HARMONIC_ORDERS):
    """Mean magnitude of a cross- or auto-spectrum over the floor bins."""
    magnitude = np.abs(np.asarray(cross))
    check_power(magnitude, tone_bin)
    return float(np.mean(magnitude[floor_mask(magnitude.size, tone_bin, orders)]))


def cross_floor_by_records(codes_a, codes_b, points, tone_bin, counts):
    """Cross-spectrum floor averaged over the first count records, for each count."""
    return np.array([cross_floor(cross_spectrum(codes_a, codes_b, points, count), tone_bin)
                     for count in counts])


def cross_floor_drop_db(codes_a, codes_b, points, tone_bin, records):
    """Fall of the cross-spectrum floor from one record to records records, in dB.

    Two independent channels fall by 10*log10(sqrt(records)) less 0.52 dB, 8.5 dB at 64 records,
    because one record's floor is the mean of a product of two magnitudes (pi/4 of the rms) and the
    long average's is the mean of a Rayleigh magnitude (sqrt(pi)/2 of the rms).
    """
    first, last = cross_floor_by_records(codes_a, codes_b, points, tone_bin, (1, records))
    if last <= 0:
        raise MeasurementError("the cross-spectrum floor vanished")
    return float(10 * np.log10(first / last))


# REPORT

def figures(power, tone_bin):
    """Every figure of one averaged spectrum, by name."""
    spur_bin, spur_dbfs = largest_spur(power, tone_bin)
    result = {
        "tone_dbfs": tone_dbfs(power, tone_bin),
        "sfdr_dbc": sfdr_dbc(power, tone_bin),
        "spur_dbfs": spur_dbfs,
        "spur_bin": spur_bin,
        "sndr_db": sndr_db(power, tone_bin),
    }
    for order, level in harmonics_dbc(power, tone_bin).items():
        result[f"hd{order}_dbc"] = level
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Figures of an averaged spectrum of frisar codes.")
    parser.add_argument("codes", help="file of decimal codes, one conversion a line")
    parser.add_argument("--points", type=int, required=True)
    parser.add_argument("--records", type=int, required=True)
    parser.add_argument("--tone-bin", type=int, required=True)
    parser.add_argument("--column", type=int, default=0)
    parser.add_argument("--ripple", action="store_true", help="also print the floor ripple below 6 kHz")
    options = parser.parse_args(arguments)

    power = power_spectrum(read_codes(options.codes, options.column), options.points, options.records)
    for name, value in figures(power, options.tone_bin).items():
        print(f"{name} = {value:.2f}" if isinstance(value, float) else f"{name} = {value}")
    if options.ripple:
        print(f"floor_ripple_db = {floor_ripple_db(power, options.tone_bin):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        sys.exit(f"spectrum: {error}")
