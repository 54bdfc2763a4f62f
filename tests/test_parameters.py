import numpy as np
import pytest

from measure.front_end import level_code, level_lsb
from measure.levels import MeasurementError
from measure.parameters import (array_weights, dac_lsb, dither_lsb, front_end_curve, lsb_volts,
                                model_parameters, read_figures, read_plates)

VREF = 1.5
ARRAY_NAMES = [f"err{bit}_lsb" for bit in range(9)] + ["errd_lsb", "span_ratio"]


def array_log(errors=None, errd=0.0, span=511 / 512):
    errors = errors or {}
    lines = [f"err{bit}_lsb = {errors.get(bit, 0.0)}" for bit in range(8, -1, -1)]
    return "\n".join(lines + [f"errd_lsb = {errd}", f"span_ratio = {span}", "Note: done"])


def ideal_plates():
    return np.array([(code * VREF / 32, (15 - code) * VREF / 32) for code in range(16)])


def plate_log(plates):
    return "\n".join(f"dither_plate {code} {p} {n}" for code, (p, n) in enumerate(plates))


# FIGURES
def test_figures_are_read_by_name():
    figures = read_figures(array_log({8: 0.25}, span=0.96), ARRAY_NAMES, "cdac_dnl")
    assert figures["err8_lsb"] == 0.25
    assert figures["span_ratio"] == 0.96


@pytest.mark.parametrize("text, message", [
    ("err8_lsb = 0.1", "no value"),
    ("offset_mv = 1\noffset_mv = 2", "twice"),
    ("offset_mv = abc", "not a number"),
    ("offset_mv = nan", "nan"),
])
def test_bad_figures_fail(text, message):
    names = ["offset_mv"] if "offset" in text else ARRAY_NAMES
    with pytest.raises(MeasurementError, match=message):
        read_figures(text, names, "deck")


def test_plates_are_read_in_code_order():
    plates = ideal_plates()[::-1]
    text = "\n".join(f"dither_plate {15 - i} {p} {n}" for i, (p, n) in enumerate(plates))
    assert np.allclose(read_plates(text, "dither"), ideal_plates())


@pytest.mark.parametrize("text", [
    plate_log(ideal_plates()[:15]),
    plate_log(ideal_plates()) + "\ndither_plate 3 0.1 0.2",
    plate_log(ideal_plates()).replace("dither_plate 4 ", "dither_plate 4 x"),
])
def test_missing_repeated_or_garbled_plates_fail(text):
    with pytest.raises(MeasurementError):
        read_plates(text, "dither")


# ARRAY
def test_ideal_array_gives_the_code_itself():
    weights, move = array_weights(read_figures(array_log(), ARRAY_NAMES, "cdac_dnl"))
    codes = np.arange(-511, 512, 2)
    assert np.array_equal(dac_lsb(codes, weights), codes)
    assert move == 15 / 16


def test_heavy_msb_moves_codes_by_its_sign():
    weights, _ = array_weights(read_figures(array_log({8: 0.5}), ARRAY_NAMES, "cdac_dnl"))
    assert dac_lsb([1, -1, 511, -511], weights) == pytest.approx([1.5, -1.5, 511.5, -511.5])


def test_light_lsb_moves_codes_by_its_sign():
    weights, _ = array_weights(read_figures(array_log({0: -0.25}), ARRAY_NAMES, "cdac_dnl"))
    # code 1 holds bit 0 at -1, code 3 at +1
    assert dac_lsb([1, 3, -1], weights) == pytest.approx([1.25, 2.75, -1.25])


def test_even_or_out_of_range_codes_fail():
    weights = 2.0 ** np.arange(8, -1, -1)
    for code in (0, 513):
        with pytest.raises(MeasurementError):
            dac_lsb([code], weights)


def test_lsb_volts_follows_the_span():
    assert lsb_volts({"span_ratio": 511 / 512}, VREF) == pytest.approx(VREF / 512)
    assert lsb_volts({"span_ratio": 0.5}, VREF) == pytest.approx(VREF / 1022)


# DITHER
def test_ideal_taps_give_sixteenths_of_an_lsb():
    assert dither_lsb(ideal_plates(), 15 / 16, VREF) == pytest.approx((2 * np.arange(16) - 15) / 32)


def test_swapped_plates_swap_the_sign():
    swapped = ideal_plates()[:, ::-1]
    assert dither_lsb(swapped, 15 / 16, VREF) == pytest.approx(-(2 * np.arange(16) - 15) / 32)


def test_heavy_dither_unit_scales_the_term():
    assert dither_lsb(ideal_plates(), 15 / 8, VREF)[15] == pytest.approx(2 * 15 / 32)


# FRONT END
def test_curve_is_rescaled_by_the_arrays_own_lsb():
    # The array's LSB is 0.96 of vref/512, so front_end reports only 0.96 of the residue
    inputs = level_lsb()
    codes = level_code(inputs)
    weights = 2.0 ** np.arange(8, -1, -1)
    sampled = inputs + 0.3 * np.sin(inputs / 100)
    reported = codes + 0.96 * (sampled - codes)
    output = front_end_curve(inputs, reported, weights, 0.96 * VREF / 512, VREF)
    assert output == pytest.approx(sampled, abs=1e-9)


def test_curve_adds_the_arrays_own_error():
    inputs = level_lsb()
    codes = level_code(inputs)
    weights = 2.0 ** np.arange(8, -1, -1)
    weights[8] += 0.5
    output = front_end_curve(inputs, codes.astype(float), weights, VREF / 512, VREF)
    assert output - codes == pytest.approx(np.where(((codes + 511) // 2) % 2 == 1, 0.5, -0.5))


# WHOLE SET
def test_offset_and_noise_are_referred_to_the_array_lsb():
    inputs = level_lsb()
    figures = read_figures(array_log(), ARRAY_NAMES, "cdac_dnl")
    parameters = model_parameters(figures, ideal_plates(), (inputs, inputs), 1.0, 0.5, VREF)
    lsb_mv = 1e3 * VREF / 512
    assert parameters["offset"] == pytest.approx(1.0 / lsb_mv)
    assert parameters["noise"] == pytest.approx(0.5 / lsb_mv)
    assert parameters["curve_output"] == pytest.approx(inputs)
