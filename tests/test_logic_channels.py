"""Cross-correlation of two channels' dither codes, from the RTL.

For two independent white sequences the normalised correlation at one lag
has a standard deviation of 1/sqrt(N). The bound 4/sqrt(N) is four sigma,
so 17 lags give a false alarm about once in a thousand sequences. Two codes
that share two of their four bits correlate near 0.24, far above it.
"""

import numpy as np
import pytest

from tests import logic_sim

CONVERSIONS = 4096
LAGS = range(-8, 9)
BOUND = 4 / np.sqrt(CONVERSIONS)
SECOND_SEED = 0x211080
NAIVE_SEED = 0x000004


def correlation(first, second, lag):
    """sum first[n] * second[n + lag], normalised, on the overlap."""
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if len(first) != len(second) or len(first) <= abs(lag):
        raise ValueError("sequences must have equal length beyond the lag")
    first = first - first.mean()
    second = second - second.mean()
    if lag >= 0:
        a, b = first[:len(first) - lag], second[lag:]
    else:
        a, b = first[-lag:], second[:len(second) + lag]
    scale = np.sqrt(np.sum(first ** 2) * np.sum(second ** 2))
    if scale == 0:
        raise ValueError("constant sequence")
    return float(np.sum(a * b) / scale * len(first) / len(a))


def worst(first, second):
    return max(abs(correlation(first, second, lag)) for lag in LAGS)


@pytest.fixture(scope="module")
def codes(tmp_path_factory):
    result = {}
    for seed in (1, SECOND_SEED, NAIVE_SEED):
        workdir = tmp_path_factory.mktemp(f"seed_{seed:x}")
        result[seed] = logic_sim.conversion_codes(workdir, seed, CONVERSIONS)
    return result


def test_correlation_known_answers():
    rng = np.random.default_rng(3)
    white = rng.integers(0, 16, 256)
    assert correlation(white, white, 0) == pytest.approx(1.0)
    assert correlation(white, -white, 0) == pytest.approx(-1.0)
    # second delayed by three: the peak sits at lag +3, not -3
    delayed = np.roll(white, 3)
    assert correlation(white, delayed, 3) == pytest.approx(1.0, abs=0.02)
    assert abs(correlation(white, delayed, -3)) < 0.5
    with pytest.raises(ValueError):
        correlation(white, white[:-1], 0)
    with pytest.raises(ValueError):
        correlation(np.ones(16), white[:16], 0)


def test_corrected_second_seed_is_uncorrelated(codes):
    figure = worst(codes[1], codes[SECOND_SEED])
    print(f"worst correlation, 2^22 shifts apart: {figure:.4f} (bound {BOUND:.4f})")
    assert figure < BOUND


def test_naive_second_seed_fails_the_same_check(codes):
    figure = worst(codes[1], codes[NAIVE_SEED])
    print(f"worst correlation, half a period of conversions apart: {figure:.4f}")
    assert figure > BOUND


def test_each_channel_is_white(codes):
    for seed in (1, SECOND_SEED):
        for lag in range(1, 9):
            assert abs(correlation(codes[seed], codes[seed], lag)) < BOUND
