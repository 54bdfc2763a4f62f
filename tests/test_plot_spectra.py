import struct

import numpy as np
import pytest

from measure.front_end import level_lsb, write_curve
from measure.levels import MeasurementError
from measure.spectrum import MID_SCALE, tone_lsb
from tests import load_file

POINTS = 1024
TONE_BIN = 83
MAX_BYTES = 100_000


def load_script():
    return load_file("scripts/plot_spectra.py")


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


def check_picture(path):
    assert png_size(path) == (640, 400)
    assert path.stat().st_size < MAX_BYTES


def converter(records, dbfs, dither, seed):
    offset = np.random.default_rng(seed).uniform(-0.5, 0.5, records * POINTS) if dither else 0.0
    return np.round(MID_SCALE + tone_lsb(records, POINTS, dbfs, TONE_BIN, phase=0.3) + offset)


def test_spectra_side_by_side(tmp_path):
    codes_file = tmp_path / "codes.txt"
    np.savetxt(codes_file, converter(4, -40, False, 0), fmt="%d")
    spectra = {
        "-1 dBFS": {"dither on": converter(4, -1, True, 1), "dither off": converter(4, -1, False, 0)},
        "-40 dBFS": {"dither on": converter(4, -40, True, 2), "dither off": codes_file},
    }
    path = tmp_path / "spectra.png"
    load_script().plot_spectra(path, "model, tt, test run", spectra, POINTS)
    check_picture(path)


def test_cross_spectra(tmp_path):
    path = tmp_path / "cross.png"
    load_script().plot_cross_spectra(path, "model, tt, test run", converter(16, -1, True, 1),
                                     converter(16, -1, True, 2), POINTS, TONE_BIN, counts=(1, 4, 16))
    check_picture(path)


def test_linearity(tmp_path):
    phase = 2 * np.pi * (np.arange(1 << 18) + 0.5) / (1 << 18)
    codes = np.clip(np.round(MID_SCALE + 530 * np.sin(phase)), 0, 1023)
    path = tmp_path / "linearity.png"
    load_script().plot_linearity(path, "model, tt, test run", codes)
    check_picture(path)


def test_front_end_curves_from_files(tmp_path):
    inputs = level_lsb()
    for corner, coefficient in (("tt", 1e-8), ("ff_hot", 2e-8)):
        (tmp_path / corner).mkdir()
        write_curve(tmp_path / corner / "front_end_curve.txt", inputs, inputs + coefficient * inputs ** 3)
    path = tmp_path / "front_end.png"
    script = load_script()
    script.main(["front-end", str(tmp_path / "tt" / "front_end_curve.txt"),
                 f"ff_hot={tmp_path / 'ff_hot' / 'front_end_curve.txt'}",
                 "--run", "front_end bench, test run", "--out", str(path)])
    check_picture(path)
    input_lsb, bow_lsb = script.read_front_end_curve(tmp_path / "tt" / "front_end_curve.txt")
    assert input_lsb[[0, -1]] == pytest.approx([-480, 480])
    assert bow_lsb[8] == pytest.approx(1e-8 * (-240) ** 3 + 1e-8 * 480 ** 2 * 240, abs=1e-3)


@pytest.mark.parametrize("text", ["", "input sampled bow\n1 2 3\n2 3 4\n",
                                  "input_lsb  sampled_lsb  bow_lsb\n1 2\n2 3 4\n",
                                  "input_lsb  sampled_lsb  bow_lsb\n1 2 x\n2 3 4\n",
                                  "input_lsb  sampled_lsb  bow_lsb\n1 2 3\n"])
def test_garbled_front_end_curve_fails(tmp_path, text):
    path = tmp_path / "front_end_curve.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError):
        load_script().read_front_end_curve(path)


def test_missing_files_fail(tmp_path):
    script = load_script()
    with pytest.raises(MeasurementError):
        script.read_front_end_curve(tmp_path / "missing.txt")
    with pytest.raises(MeasurementError):
        script.plot_spectra(tmp_path / "out.png", "run", {"-1 dBFS": {"on": tmp_path / "missing.txt"}}, POINTS)
    assert not (tmp_path / "out.png").exists()


def test_peak_hold_keeps_a_single_spur():
    values = np.full(8193, -120.0)
    values[4321] = -85.0
    held, group = load_script().peak_hold(values)
    assert held.max() == -85.0
    assert np.argmax(held) == 4321 // group
