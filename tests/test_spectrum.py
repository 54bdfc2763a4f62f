import numpy as np
import pytest

from measure.spectrum import (FULL_SCALE_LSB, MID_SCALE, MeasurementError, check_codes, cross_floor_drop_db,
                              floor_bands_db, floor_ripple_db, harmonic_bins, harmonics_dbc, largest_spur,
                              largest_spur_dbfs, main, power_spectrum, prime_bin, read_codes, sfdr_dbc,
                              sndr_db, tone_lsb)
from tests import lfsr_model

POINTS = 4096
RECORDS = 16
TONE_BIN = 331


def quantise(input_lsb, seed=3):
    """Ideal 10-bit converter with one LSB of rectangular dither that stays in the codes."""
    dither = np.random.default_rng(seed).uniform(-0.5, 0.5, input_lsb.size)
    return np.round(MID_SCALE + input_lsb + dither)


def spur_lsb(level_db, reference_lsb, bin_index, records=RECORDS):
    """A sine at level_db against a sine of amplitude reference_lsb, in a given bin."""
    return reference_lsb * 10 ** (level_db / 20) * np.sin(2 * np.pi * bin_index * np.arange(records * POINTS) / POINTS)


# TONE

def test_prime_bin_is_prime_and_near():
    assert prime_bin(4096, 80e3) == 331
    assert prime_bin(16384, 20e3) == 331
    assert prime_bin(4096, 10e3) == 41


def test_tone_has_its_level_and_repeats_every_record():
    samples = tone_lsb(2, POINTS, -1, TONE_BIN)
    assert np.max(np.abs(samples)) == pytest.approx(FULL_SCALE_LSB * 10 ** (-1 / 20), rel=1e-4)
    assert np.allclose(samples[:POINTS], samples[POINTS:])


def test_harmonics_fold_about_nyquist():
    assert harmonic_bins(29, 64) == {2: 6, 3: 23, 4: 12, 5: 17}
    assert harmonic_bins(TONE_BIN, POINTS)[3] == 993


# FIGURES

def test_known_third_harmonic_gives_its_sfdr():
    amplitude = FULL_SCALE_LSB * 10 ** (-1 / 20)
    codes = quantise(tone_lsb(RECORDS, POINTS, -1, TONE_BIN) + spur_lsb(-70, amplitude, 3 * TONE_BIN))
    power = power_spectrum(codes, POINTS)
    assert sfdr_dbc(power, TONE_BIN) == pytest.approx(70.0, abs=0.5)
    assert harmonics_dbc(power, TONE_BIN)[3] == pytest.approx(-70.0, abs=0.5)
    assert largest_spur(power, TONE_BIN)[0] == 3 * TONE_BIN


@pytest.mark.parametrize("first, second", [(-75.0, -72.0), (-72.0, -75.0)])
def test_worse_of_two_spurs_is_found_in_either_order(first, second):
    amplitude = FULL_SCALE_LSB * 10 ** (-1 / 20)
    codes = quantise(tone_lsb(RECORDS, POINTS, -1, TONE_BIN) + spur_lsb(first, amplitude, 700)
                     + spur_lsb(second, amplitude, 1500))
    power = power_spectrum(codes, POINTS)
    assert sfdr_dbc(power, TONE_BIN) == pytest.approx(72.0, abs=0.5)
    assert largest_spur(power, TONE_BIN)[0] == (1500 if second > first else 700)


def test_small_tone_spur_in_dbfs():
    # The averaged floor does not fall with averaging, so the spur's bin also holds its share of the
    # quantisation and dither noise, -92 dBFS a bin at 4096 points
    codes = quantise(tone_lsb(RECORDS, POINTS, -40, TONE_BIN) + spur_lsb(-80, FULL_SCALE_LSB, 1201))
    power = power_spectrum(codes, POINTS)
    floor = (1 / 12 + 1 / 12) / (POINTS / 2)
    expected = 10 * np.log10(10 ** (-80 / 10) + floor / (FULL_SCALE_LSB ** 2 / 2))
    assert expected == pytest.approx(-79.7, abs=0.1)
    assert largest_spur_dbfs(power, TONE_BIN) == pytest.approx(expected, abs=0.5)
    assert largest_spur(power, TONE_BIN)[0] == 1201


def test_sndr_of_a_dithered_ideal_quantiser():
    amplitude = FULL_SCALE_LSB * 10 ** (-1 / 20)
    signal = amplitude ** 2 / 2
    noise = 1 / 12 + 1 / 12  # quantisation and the dither itself, one LSB^2 / 12 each
    expected = 10 * np.log10(signal / noise)
    codes = quantise(tone_lsb(RECORDS, POINTS, -1, TONE_BIN))
    assert expected == pytest.approx(58.0, abs=0.1)
    assert sndr_db(power_spectrum(codes, POINTS), TONE_BIN) == pytest.approx(expected, abs=0.3)


def test_power_is_mean_square_per_bin():
    codes = np.round(MID_SCALE + tone_lsb(1, POINTS, 0, TONE_BIN, phase=0.1))
    power = power_spectrum(codes, POINTS)
    assert power[TONE_BIN] == pytest.approx(FULL_SCALE_LSB ** 2 / 2, rel=1e-3)
    assert np.sum(power) == pytest.approx(np.var(codes), rel=1e-9)


# FLOOR

def test_raised_floor_near_dc_is_seen_with_its_sign():
    power = np.ones(POINTS // 2 + 1)
    power[TONE_BIN] = 1e6
    low = np.arange(power.size) * 1e6 / POINTS < 2000
    power[low] *= 2
    bands = floor_bands_db(power, TONE_BIN)
    assert bands[:2] == pytest.approx([3.01, 3.01], abs=0.01)
    assert bands[2:] == pytest.approx(np.zeros(4), abs=1e-9)
    power[low] /= 4
    assert floor_bands_db(power, TONE_BIN)[0] == pytest.approx(-3.01, abs=0.01)
    assert floor_ripple_db(power, TONE_BIN) == pytest.approx(3.01, abs=0.01)


def lfsr_codes(shifts, records, points, tone_bin):
    """Codes of an ideal converter whose dither level is four adjacent bits of the LFSR."""
    state, levels = 1, []
    for _ in range(records * points):
        state = lfsr_model.advance(state, shifts)
        levels.append(state & 0xF)
    dither = (np.array(levels) - 7.5) / 16
    return np.round(MID_SCALE + tone_lsb(records, points, -40, tone_bin) + dither)


def test_one_shift_register_raises_the_floor_and_four_shifts_do_not():
    # A register stepping once a conversion filters one white sequence by 1, 2, 4, 8, which puts
    # 4.2 dB more dither power near DC and lifts the floor there by about 2.6 dB
    points, records = 16384, 16
    flat = power_spectrum(lfsr_codes(4, records, points, TONE_BIN), points)
    raised = power_spectrum(lfsr_codes(1, records, points, TONE_BIN), points)
    assert floor_ripple_db(flat, TONE_BIN) < 1.0
    assert np.mean(floor_bands_db(raised, TONE_BIN)) == pytest.approx(2.6, abs=0.5)


def test_band_without_bins_fails():
    power = np.ones(65)
    with pytest.raises(MeasurementError):
        floor_bands_db(power, 29, band_hz=1000)


# CROSS-SPECTRA

def noise_codes(seed, records=64, points=POINTS):
    return np.round(MID_SCALE + 4 * np.random.default_rng(seed).standard_normal(records * points))


def test_cross_floor_of_independent_channels_falls_nine_db():
    drop = cross_floor_drop_db(noise_codes(1), noise_codes(2), POINTS, TONE_BIN, 64)
    assert drop == pytest.approx(9.0, abs=1.0)
    assert drop == pytest.approx(10 * np.log10(8 * np.sqrt(np.pi) / 2), abs=0.2)


def test_cross_floor_of_equal_channels_does_not_fall():
    codes = noise_codes(1)
    assert abs(cross_floor_drop_db(codes, codes, POINTS, TONE_BIN, 64)) < 0.5


def test_cross_floor_of_partly_common_channels_falls_less():
    common = 3 * np.random.default_rng(5).standard_normal(64 * POINTS)
    first = np.round(MID_SCALE + common + 3 * np.random.default_rng(6).standard_normal(common.size))
    second = np.round(MID_SCALE + common + 3 * np.random.default_rng(7).standard_normal(common.size))
    assert 1.0 < cross_floor_drop_db(first, second, POINTS, TONE_BIN, 64) < 4.0


def test_channels_of_unequal_length_fail():
    with pytest.raises(MeasurementError):
        cross_floor_drop_db(noise_codes(1, 64), noise_codes(2, 32), POINTS, TONE_BIN, 64)


# BAD INPUT

def test_truncated_record_fails():
    codes = quantise(tone_lsb(RECORDS, POINTS, -1, TONE_BIN))
    with pytest.raises(MeasurementError, match="whole records"):
        power_spectrum(codes[:-1], POINTS)
    with pytest.raises(MeasurementError, match="needed"):
        power_spectrum(codes, POINTS, RECORDS + 1)
    with pytest.raises(MeasurementError, match="points"):
        power_spectrum(codes.reshape(RECORDS, POINTS)[:, :-1], POINTS)


@pytest.mark.parametrize("bad", [1024, -1])
def test_code_out_of_range_fails(bad):
    codes = np.full(POINTS, 512.0)
    codes[100] = bad
    with pytest.raises(MeasurementError, match="outside"):
        check_codes(codes, POINTS)


@pytest.mark.parametrize("bad", [["512"] * 63 + ["abc"], [512.0] * 63 + [np.nan], [512.5] * 64, [], [[1, 2], [3]]])
def test_garbled_codes_fail(bad):
    with pytest.raises(MeasurementError):
        check_codes(bad, 64)


def test_tone_outside_the_spectrum_fails():
    power = np.ones(POINTS // 2 + 1)
    for bad in (0, POINTS // 2, POINTS):
        with pytest.raises(MeasurementError):
            sfdr_dbc(power, bad)


def test_code_file_is_read_and_a_garbled_one_fails(tmp_path):
    good = tmp_path / "codes.txt"
    good.write_text("12 500\n13 501\n")
    assert list(read_codes(good, 1)) == [500, 501]
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("12\n1x3\n")
    with pytest.raises(MeasurementError):
        read_codes(garbled)
    with pytest.raises(MeasurementError):
        read_codes(tmp_path / "missing.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(MeasurementError):
        read_codes(empty)


def test_command_prints_the_figures(tmp_path, capsys):
    amplitude = FULL_SCALE_LSB * 10 ** (-1 / 20)
    codes = quantise(tone_lsb(RECORDS, POINTS, -1, TONE_BIN) + spur_lsb(-70, amplitude, 3 * TONE_BIN))
    path = tmp_path / "codes.txt"
    np.savetxt(path, codes, fmt="%d")
    main([str(path), "--points", str(POINTS), "--records", str(RECORDS), "--tone-bin", str(TONE_BIN)])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["sfdr_dbc"]) == pytest.approx(70.0, abs=0.5)
    assert int(printed["spur_bin"]) == 3 * TONE_BIN
