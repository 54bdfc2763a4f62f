import numpy as np
import pytest

from measure.levels import MeasurementError
from measure.plates import falling_edges, read_wrdata, referred_error_lsb, worst_return_lsb

VREF = 1.5
LSB = VREF / 512
NAMES = ["sample", "vcm"] + [f"b{s}{b}" for s in "pn" for b in list(range(8, -1, -1)) + ["d"]]


def test_falling_edge_is_interpolated_and_rising_ignored():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0, 1.8])
    assert np.allclose(falling_edges(time, signal, 0.9), [2.5])


def test_one_lsb_on_the_lowest_bit_plate():
    plates = np.full(9, 0.75)
    plates[-1] += VREF
    assert referred_error_lsb(plates, 0.0, np.array(0.75), VREF) == pytest.approx(1.0)


def test_msb_weighs_256_times_the_lsb_and_keeps_sign():
    plates = np.full(9, 0.75)
    plates[0] -= LSB / 256 * 3
    # 256/512 of a -3/256 LSB plate error reaches the top plate
    assert referred_error_lsb(plates, 0.0, np.array(0.75), VREF) == pytest.approx(-1.5 / 256)


def test_dither_plate_counts_against_vss():
    plates = np.full(9, 0.75)
    assert referred_error_lsb(plates, VREF, np.array(0.75), VREF) == pytest.approx(1.0)


def columns_with(offsets):
    time = np.linspace(0, 2000e-9, 2001)
    sample = np.where((time % 1000e-9) < 300e-9, 1.8, 0.0)
    columns = {"sample": sample, "vcm": np.full_like(time, 0.75)}
    for side in "pn":
        for bit in list(range(8, -1, -1)):
            columns[f"b{side}{bit}"] = np.full_like(time, 0.75) + offsets.get(f"b{side}{bit}", 0.0)
        columns[f"b{side}d"] = np.zeros_like(time) + offsets.get(f"b{side}d", 0.0)
    return time, columns


def test_worst_side_is_found_in_either_order():
    time, columns = columns_with({"bp0": 0.02 * VREF, "bn0": -0.04 * VREF})
    worst, count = worst_return_lsb(time, columns, 1.8, VREF, 0, 2000e-9)
    assert worst == pytest.approx(0.04, rel=1e-6)
    assert count == 2
    time, columns = columns_with({"bp0": -0.04 * VREF, "bn0": 0.02 * VREF})
    assert worst_return_lsb(time, columns, 1.8, VREF, 0, 2000e-9)[0] == pytest.approx(0.04, rel=1e-6)


def test_no_sampling_instant_fails():
    time, columns = columns_with({})
    columns["sample"] = np.zeros_like(time)
    with pytest.raises(MeasurementError):
        worst_return_lsb(time, columns, 1.8, VREF, 0, 2000e-9)


def test_wrdata_shape_is_checked(tmp_path):
    path = tmp_path / "plates.txt"
    path.write_text("0 1 0 2\n1e-9 1 1e-9 2\n")
    time, columns = read_wrdata(path, ["a", "b"])
    assert np.allclose(columns["b"], [2, 2])
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b", "c"])
    path.write_text("0 1 0 x\n")
    with pytest.raises(MeasurementError):
        read_wrdata(path, ["a", "b"])
