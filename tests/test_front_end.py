import numpy as np
import pytest

from measure.front_end import (EXPECTED_GAIN, FULL_SCALE_LSB, MeasurementError, clip_input_lsb, full_scale_dbfs, harmonics_dbc,
                               largest_bow_lsb, level_code, level_lsb, residues_lsb, sampled_curve,
                               sfdr_dbc, read_window_ns)

AMPLITUDE = FULL_SCALE_LSB * 10 ** (-1 / 20)


def cubic_curve(coefficient):
    inputs = level_lsb()
    return inputs, inputs + coefficient * inputs ** 3


def test_known_cubic_gives_its_third_harmonic():
    coefficient = 1e-8
    inputs, outputs = cubic_curve(coefficient)
    third = coefficient * AMPLITUDE ** 3 / 4
    fundamental = AMPLITUDE + 3 * coefficient * AMPLITUDE ** 3 / 4
    expected = 20 * np.log10(third / fundamental)
    assert harmonics_dbc(inputs, outputs)[1] == pytest.approx(expected, abs=0.5)
    assert sfdr_dbc(inputs, outputs) == pytest.approx(-expected, abs=0.5)


def test_doubled_cubic_costs_six_db():
    inputs, small = cubic_curve(1e-8)
    _, large = cubic_curve(2e-8)
    assert sfdr_dbc(inputs, small) - sfdr_dbc(inputs, large) == pytest.approx(6.0, abs=0.2)


def test_fifth_order_term_gives_the_largest_fifth_harmonic():
    inputs = level_lsb()
    # Chebyshev T5 at the tone's amplitude gives the fifth harmonic alone
    scaled = inputs / AMPLITUDE
    outputs = inputs + 0.2 * (16 * scaled ** 5 - 20 * scaled ** 3 + 5 * scaled) + 1e-9 * inputs ** 3
    harmonics = harmonics_dbc(inputs, outputs)
    assert np.argmax(harmonics) + 2 == 5
    assert harmonics[3] == pytest.approx(20 * np.log10(0.2 / AMPLITUDE), abs=0.5)


def test_worst_bow_is_found_in_either_order():
    inputs = level_lsb()
    outputs = inputs.copy()
    outputs[8] += 0.3
    outputs[24] -= 0.5
    assert largest_bow_lsb(inputs, outputs) == pytest.approx(0.5)
    outputs = inputs.copy()
    outputs[8] -= 0.5
    outputs[24] += 0.3
    assert largest_bow_lsb(inputs, outputs) == pytest.approx(0.5)


def test_bow_is_taken_from_the_end_point_line():
    inputs = level_lsb()
    outputs = 1.01 * inputs + 3.0
    outputs[16] += 0.2
    assert largest_bow_lsb(inputs, outputs) == pytest.approx(0.2)


def test_codes_are_odd_and_leave_one_lsb():
    inputs = level_lsb()
    codes = level_code(inputs, gain=1.0)
    assert np.all(codes % 2 == 1)
    assert np.all(np.abs(codes) <= 511)
    assert np.all(np.abs(inputs - codes) == 1)


def test_codes_follow_the_expected_gain_and_clip():
    inputs = level_lsb()
    codes = level_code(inputs)
    assert np.all(codes % 2 == 1)
    assert np.all(np.abs(inputs * EXPECTED_GAIN - codes) <= 1)
    assert level_code([100.0, -100.0], gain=1.07).tolist() == [107, -107]
    assert level_code([520.0, -520.0]).tolist() == [511, -511]


def test_end_levels_stay_inside_the_array_at_the_largest_corner_gain():
    inputs = level_lsb()
    assert -inputs[0] == inputs[-1] > 456
    assert np.all(np.abs(inputs) * 1.06 < 511)


def test_sampled_curve_adds_code_and_residue_with_sign():
    assert sampled_curve([0.25, -0.5], [31, -33]) == pytest.approx([31.25, -33.5])


def test_residue_is_read_in_its_window():
    lsb = 1.5 / 512
    count = 3
    stop = read_window_ns(count - 1)[1] * 1e-9 + 1e-9
    time = np.linspace(0, stop, 200001)
    differential = np.zeros_like(time)
    for level, (start, end) in enumerate(read_window_ns(level) for level in range(count)):
        inside = (time >= start * 1e-9 - 2e-9) & (time <= end * 1e-9 + 2e-9)
        differential[inside] = (level - 1) * 0.5 * lsb
    assert residues_lsb(time, differential, lsb, count) == pytest.approx([-0.5, 0.0, 0.5], abs=1e-3)


def test_short_run_fails():
    time = np.linspace(0, 1e-6, 100)
    with pytest.raises(MeasurementError):
        residues_lsb(time, np.zeros_like(time), 1.5 / 512)


def test_short_curve_fails():
    inputs = level_lsb()[::8]
    with pytest.raises(MeasurementError):
        sfdr_dbc(inputs[:4], inputs[:4])


def test_garbled_curve_fails():
    inputs, outputs = cubic_curve(1e-8)
    outputs[5] = np.nan
    with pytest.raises(MeasurementError):
        sfdr_dbc(inputs, outputs)
    with pytest.raises(MeasurementError):
        largest_bow_lsb(inputs[::-1], outputs)
    with pytest.raises(MeasurementError):
        sfdr_dbc(inputs, outputs[:-1])


def test_curve_short_of_the_tone_fails():
    inputs, outputs = cubic_curve(1e-8)
    with pytest.raises(MeasurementError):
        sfdr_dbc(inputs[4:-4], outputs[4:-4])


def test_clip_input_of_a_straight_curve_with_gain():
    inputs = level_lsb()
    assert clip_input_lsb(inputs, 1.04 * inputs) == pytest.approx(511 / 1.04, rel=1e-6)
    assert full_scale_dbfs(inputs, 1.04 * inputs) == pytest.approx(20 * np.log10(511 / 1.04 / 512), abs=1e-6)


def test_clip_input_takes_the_nearer_side_in_either_order():
    inputs = level_lsb()
    positive_early = inputs * 1.04 + 3.0
    negative_early = inputs * 1.04 - 3.0
    assert clip_input_lsb(inputs, positive_early) == pytest.approx(508 / 1.04, rel=1e-6)
    assert clip_input_lsb(inputs, negative_early) == pytest.approx(509 / 1.04, rel=1e-6)


def test_clip_input_refuses_a_falling_or_short_curve():
    inputs = level_lsb()
    with pytest.raises(MeasurementError):
        clip_input_lsb(inputs, -inputs)
    with pytest.raises(MeasurementError):
        clip_input_lsb(inputs[:5], inputs[:5])
