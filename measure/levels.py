"""End-point fit of the 16-level run."""

import numpy as np

LEVELS = 16
FULL_SCALE_CODES = 1024


class MeasurementError(ValueError):
    pass


def level_fractions(count=LEVELS):
    """Differential input of each level as a fraction of full scale, (2i+1)/16 about zero."""
    return np.array([(2 * i - (count - 1)) / count for i in range(count)])


def read_codes(path):
    """Read 'index time_ns code' lines written by the logic's cosim wrapper."""
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 3:
                raise MeasurementError(f"{path}:{number}: expected index, time and code: {line.strip()!r}")
            try:
                index, time_ns, code = int(fields[0]), float(fields[1]), fields[2]
            except ValueError as error:
                raise MeasurementError(f"{path}:{number}: {error}") from None
            if any(bit not in "01" for bit in code) or len(code) != 10:
                raise MeasurementError(f"{path}:{number}: code {code!r} is not 10 known bits")
            rows.append((index, time_ns, int(code, 2)))
    if not rows:
        raise MeasurementError(f"{path}: no codes")
    return rows


def group_by_level(rows, start_ns, period_ns, per_level, discard, count=LEVELS):
    """Codes of each level, by the sampling instant that each row carries.

    Level i is applied from start_ns + i*period_ns; the first `discard` conversions
    sampled in it are dropped and the next `per_level` kept.
    """
    groups = [[] for _ in range(count)]
    seen = [0] * count
    for _, time_ns, code in rows:
        level = int(np.floor((time_ns - start_ns) / period_ns))
        if not 0 <= level < count:
            continue
        seen[level] += 1
        if discard < seen[level] <= discard + per_level:
            groups[level].append(code)
    short = [i for i, codes in enumerate(groups) if len(codes) < per_level]
    if short:
        raise MeasurementError(f"levels {short} have fewer than {per_level} kept conversions")
    return groups


def end_point_errors(groups, fractions=None):
    """Error of every code against the line through the mean codes of the two end levels, in LSB."""
    if fractions is None:
        fractions = level_fractions(len(groups))
    if len(groups) < 2 or any(len(codes) == 0 for codes in groups):
        raise MeasurementError("every level needs at least one code")
    first, last = np.mean(groups[0]), np.mean(groups[-1])
    slope = (last - first) / (fractions[-1] - fractions[0])
    errors = []
    for fraction, codes in zip(fractions, groups):
        line = first + slope * (fraction - fractions[0])
        errors.append(np.asarray(codes, dtype=float) - line)
    return errors, slope


def max_error_lsb(groups, fractions=None):
    errors, _ = end_point_errors(groups, fractions)
    return float(max(np.max(np.abs(level)) for level in errors))


def gain(groups, fractions=None):
    """End-point slope against the ideal, 1.0 for a converter without gain error."""
    _, slope = end_point_errors(groups, fractions)
    return float(slope / (FULL_SCALE_CODES / 2))


def level_inputs_lsb(rows, fractions, start_ns, period_ns):
    """Differential input of every converted row in LSB, from the level applied at its sampling instant."""
    inputs = []
    for expected, (index, time_ns, _) in enumerate(rows):
        if index != expected:
            raise MeasurementError(f"conversion {expected} is missing from the codes")
        level = min(max(int(np.floor((time_ns - start_ns) / period_ns)), 0), len(fractions) - 1)
        inputs.append(fractions[level] * FULL_SCALE_CODES / 2)
    return np.array(inputs)


def largest_difference(groups, other_groups):
    """Largest code difference between two runs of the same levels and conversions."""
    if len(groups) != len(other_groups) or any(len(a) != len(b) for a, b in zip(groups, other_groups)):
        raise MeasurementError("the two runs do not hold the same conversions")
    return int(max(np.max(np.abs(np.subtract(a, b))) for a, b in zip(groups, other_groups)))


def first_code_error(rows, release_ns, following=3):
    """First code after a reset released at release_ns, less the mean of the next `following` codes, in LSB."""
    if len(rows) < following + 1:
        raise MeasurementError(f"{len(rows)} codes after reset, {following + 1} needed")
    kept = rows[:following + 1]
    for expected, (index, _, _) in enumerate(kept):
        if index != expected:
            raise MeasurementError(f"conversion {expected} is missing from the codes")
    if kept[0][1] <= release_ns:
        raise MeasurementError(f"the first code was sampled at {kept[0][1]} ns, before the release at {release_ns} ns")
    codes = [code for _, _, code in kept]
    return float(codes[0] - np.mean(codes[1:]))
