import numpy as np
import pytest

from measure.linearity import MeasurementError, code_density, histogram

SAMPLES = 1 << 21
AMPLITUDE = 530.0


def ideal_widths():
    widths = np.ones(1024)
    widths[0] = widths[-1] = np.inf
    return widths


def sine_codes(widths, offset=3.0):
    """Codes of an overdriving sine through a converter whose inner codes have the given widths.

    The phases are spread evenly rather than drawn, so the histogram carries no sampling noise.
    """
    transitions = -512 + np.concatenate([[0.0], np.cumsum(widths[1:-1])])
    transitions -= np.mean(transitions)
    phase = 2 * np.pi * (np.arange(SAMPLES) + 0.5) / SAMPLES
    return np.searchsorted(transitions, offset + AMPLITUDE * np.sin(phase), side="right")


def expected_dnl(widths):
    inner = widths[1:-1]
    return inner / np.mean(inner) - 1


def test_ideal_converter_is_linear():
    result = code_density(sine_codes(ideal_widths()))
    assert result.dnl_max < 0.01
    assert result.inl_max < 0.01
    assert result.missing == []
    assert list(result.codes[[0, -1]]) == [1, 1022]


@pytest.mark.parametrize("code", [300, 700])
def test_double_width_code_is_recovered(code):
    widths = ideal_widths()
    widths[code] = 2.0
    result = code_density(sine_codes(widths))
    assert result.dnl[code - 1] == pytest.approx(expected_dnl(widths)[code - 1], abs=0.02)
    assert result.dnl[code - 1] == pytest.approx(1.0, abs=0.02)
    assert result.inl[code] - result.inl[code - 1] == pytest.approx(1.0, abs=0.02)
    assert result.missing == []


@pytest.mark.parametrize("code", [300, 700])
def test_half_width_code_is_recovered(code):
    widths = ideal_widths()
    widths[code] = 0.5
    result = code_density(sine_codes(widths))
    assert result.dnl[code - 1] == pytest.approx(-0.5, abs=0.02)
    assert result.inl[code] - result.inl[code - 1] == pytest.approx(-0.5, abs=0.02)


@pytest.mark.parametrize("wide, narrow", [(200, 800), (800, 200)])
def test_worst_dnl_is_found_in_either_order(wide, narrow):
    widths = ideal_widths()
    widths[wide] = 1.8
    widths[narrow] = 0.4
    result = code_density(sine_codes(widths))
    assert result.dnl_max == pytest.approx(0.8, abs=0.02)
    assert result.codes[np.argmax(np.abs(result.dnl))] == wide


def test_bow_gives_inl_with_its_sign():
    widths = ideal_widths()
    codes = np.arange(1, 1023)
    widths[1:-1] = 1 + 0.004 * (codes - 511.5) / 511.5
    result = code_density(sine_codes(widths))
    centre = 511 - 1
    expected = (np.cumsum(widths[1:512])[-1] - widths[511]) / np.mean(widths[1:-1]) - 510
    assert result.inl[centre] == pytest.approx(expected, abs=0.02)
    assert result.inl[centre] < -0.5


def test_missing_code_is_found():
    widths = ideal_widths()
    widths[600] = 0.0
    widths[601] = 2.0
    result = code_density(sine_codes(widths))
    assert result.missing == [600]
    assert result.dnl[599] == pytest.approx(-1.0)


def test_histogram_counts_each_code():
    assert list(histogram([0, 1, 1, 1023], count=1024)[[0, 1, 2, 1023]]) == [1, 2, 0, 1]


def test_sine_that_misses_an_end_fails():
    codes = sine_codes(ideal_widths())
    with pytest.raises(MeasurementError, match="overdrive"):
        code_density(np.clip(codes, 1, 1023))
    with pytest.raises(MeasurementError, match="overdrive"):
        code_density(np.clip(codes, 0, 1022))


@pytest.mark.parametrize("bad", [[], [0, 1024], [-1, 5], [0.5, 3], ["x", 2], [np.nan, 2]])
def test_garbled_codes_fail(bad):
    with pytest.raises(MeasurementError):
        code_density(bad)


def test_codes_and_histogram_together_fail():
    with pytest.raises(MeasurementError):
        code_density()
    with pytest.raises(MeasurementError):
        code_density([0, 1], np.ones(1024))
