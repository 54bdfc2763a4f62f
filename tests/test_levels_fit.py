import numpy as np
import pytest

from measure.levels import (MeasurementError, end_point_errors, first_code_error, gain, group_by_level,
                            largest_difference, level_fractions, level_inputs_lsb, max_error_lsb,
                            read_codes)


def ideal_groups(per_level=2):
    return [[int(round(512 + 512 * f))] * per_level for f in level_fractions()]


def test_fractions_span_full_scale():
    fractions = level_fractions()
    assert fractions[0] == pytest.approx(-15 / 16)
    assert fractions[-1] == pytest.approx(15 / 16)
    assert np.allclose(np.diff(fractions), 2 / 16)


def test_ideal_codes_have_no_error():
    assert max_error_lsb(ideal_groups()) == pytest.approx(0)
    assert gain(ideal_groups()) == pytest.approx(1)


def test_known_error_at_one_code():
    groups = ideal_groups()
    groups[5][1] += 3
    assert max_error_lsb(groups) == pytest.approx(3)
    groups[9][0] -= 4
    assert max_error_lsb(groups) == pytest.approx(4)


def test_worst_is_found_in_either_order():
    groups = ideal_groups()
    groups[3][0] += 2
    groups[12][1] -= 5
    assert max_error_lsb(groups) == pytest.approx(5)
    groups = ideal_groups()
    groups[3][0] -= 5
    groups[12][1] += 2
    assert max_error_lsb(groups) == pytest.approx(5)


def test_gain_error_is_removed_by_the_end_points():
    groups = [[512 + 1.02 * 512 * f] * 2 for f in level_fractions()]
    assert max_error_lsb(groups) == pytest.approx(0, abs=1e-9)
    assert gain(groups) == pytest.approx(1.02, abs=0.002)


def test_bow_is_seen_and_sign_kept():
    fractions = level_fractions()
    groups = [[512 + 512 * f + 6 * (1 - f * f)] * 2 for f in fractions]
    errors, _ = end_point_errors(groups)
    assert max_error_lsb(groups) == pytest.approx(6 * (225 - 1) / 256, abs=1e-6)
    assert errors[8][0] > 0


def test_swapped_end_levels_give_negative_gain():
    groups = ideal_groups()[::-1]
    assert gain(groups) == pytest.approx(-1)


def test_grouping_by_sampling_instant():
    rows = []
    for level in range(16):
        for conversion in range(4):
            time_ns = 1000 + level * 4000 + conversion * 1000 + 250
            code = 100 + level if conversion >= 2 else 0
            rows.append((len(rows), time_ns, code))
    groups = group_by_level(rows, 1000, 4000, per_level=2, discard=2)
    assert groups[0] == [100, 100]
    assert groups[15] == [115, 115]


def test_missing_conversions_fail():
    with pytest.raises(MeasurementError):
        group_by_level([(0, 1250.0, 512)], 1000, 4000, per_level=2, discard=2)
    with pytest.raises(MeasurementError):
        group_by_level([], 1000, 4000, per_level=2, discard=2)


def test_read_codes(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 1937.5 1000000000\n1 2937.5 0111111111\n")
    assert read_codes(path) == [(0, 1937.5, 512), (1, 2937.5, 511)]


@pytest.mark.parametrize("text", ["", "0 1937.5 10000x0000\n", "0 1937.5\n", "zero 1.0 1000000000\n",
                                  "0 1937.5 100000000\n"])
def test_garbled_or_empty_code_file_fails(tmp_path, text):
    path = tmp_path / "codes.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_missing_code_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_codes(tmp_path / "absent.txt")


# MODEL COMPARISON
def test_level_inputs_follow_the_sampling_instants():
    rows = [(0, 100.0, 0), (1, 1100.0, 0), (2, 2100.0, 0), (3, 9000.0, 0)]
    inputs = level_inputs_lsb(rows, [-0.5, 0.25, 0.75], start_ns=1000.0, period_ns=1000.0)
    assert list(inputs) == [-256.0, -256.0, 128.0, 384.0]


def test_level_inputs_need_every_conversion():
    with pytest.raises(MeasurementError):
        level_inputs_lsb([(0, 0.0, 0), (2, 1.0, 0)], [0.5], 0.0, 1000.0)


def test_largest_difference_is_taken_either_way():
    assert largest_difference([[10, 12], [5]], [[11, 12], [2]]) == 3
    assert largest_difference([[11, 12], [2]], [[10, 12], [5]]) == 3
    with pytest.raises(MeasurementError):
        largest_difference([[1, 2]], [[1]])


# FIRST CODE AFTER RESET
def power_up_rows(codes, first_ns=1885.5):
    return [(index, first_ns + index * 1000.0, code) for index, code in enumerate(codes)]


def test_first_code_short_of_the_rest_is_negative():
    assert first_code_error(power_up_rows([814, 1010, 1009, 1009]), 1500.0) == pytest.approx(-195.333, abs=1e-3)


def test_first_code_above_the_rest_is_positive():
    assert first_code_error(power_up_rows([1012, 1010, 1009, 1008]), 1500.0) == pytest.approx(3.0)


def test_first_code_reads_only_the_following_codes():
    rows = power_up_rows([1009, 1010, 1008, 1009, 200, 300])
    assert first_code_error(rows, 1500.0) == pytest.approx(0.0)
    assert first_code_error(rows, 1500.0, following=4) == pytest.approx(1009 - (1010 + 1008 + 1009 + 200) / 4)


def test_first_code_needs_its_following_codes():
    with pytest.raises(MeasurementError):
        first_code_error(power_up_rows([1009, 1010, 1008]), 1500.0)
    with pytest.raises(MeasurementError):
        first_code_error([], 1500.0)


def test_first_code_needs_consecutive_conversions():
    rows = power_up_rows([1009, 1010, 1008, 1009])
    rows[2] = (3, rows[2][1], rows[2][2])
    with pytest.raises(MeasurementError):
        first_code_error(rows, 1500.0)


def test_code_sampled_before_release_fails():
    with pytest.raises(MeasurementError):
        first_code_error(power_up_rows([1009, 1010, 1008, 1009], first_ns=1400.0), 1500.0)
