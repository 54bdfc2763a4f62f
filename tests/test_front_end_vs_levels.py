import sys

import numpy as np
import pytest

from measure.levels import MeasurementError, read_codes
from tests import ROOT, load_file


def load_script():
    return load_file("scripts/front_end_vs_levels.py")


def test_dither_code_moves_the_sample_by_a_sixteenth_with_sign():
    script = load_script()
    # code 15 adds +7.5/16 LSB and code 0 takes 7.5/16 away
    assert script.predicted_codes(10.6, [15], 1.0, 0.0)[0] == 512 + 11
    assert script.predicted_codes(10.4, [0], 1.0, 0.0)[0] == 512 + 9
    assert script.predicted_codes(-0.25, [8, 7], 1.0, 0.0) == pytest.approx([511, 511])


def test_kept_conversions_skip_the_discarded_ones():
    script = load_script()
    period = 13 * script.CONVERSION_NS
    start = script.first_level_ns(script.LEAD)
    rows = [(index, start + (index - script.LEAD) * script.CONVERSION_NS + 1.0, 512)
            for index in range(script.LEAD + 16 * 13)]
    levels = script.kept_conversions(rows, 12, 1)
    assert [len(level) for level in levels] == [12] * 16
    assert levels[0][0][0] == script.LEAD + 1
    assert levels[1][0][0] == script.LEAD + 14
    assert levels[0][-1][1] == 512
    assert period == pytest.approx(13 * 1000.0)


def test_best_line_residuals_remove_a_line():
    script = load_script()
    fractions = np.linspace(-1, 1, 16)
    values = 3.0 + 500 * fractions
    values[4] += 0.5
    residuals = script.best_line_residuals(fractions, values)
    assert np.argmax(residuals) == 4
    assert np.sum(residuals) == pytest.approx(0, abs=1e-9)


def test_garbled_codes_fail(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0 635.7 00000111x1\n")
    with pytest.raises(MeasurementError):
        read_codes(path)


def test_cubic_fit_of_mean_residuals_gives_known_harmonics():
    sys.path.insert(0, str(ROOT / "benches"))
    module = load_file("benches/levels.py", "levels_bench")
    fractions = np.array([(2 * i - 15) / 16 for i in range(16)])
    amplitude = 10 ** (-1 / 20)
    second, third = module.cubic_harmonics_dbc(fractions, 0.8 * fractions ** 3 + 0.1 * fractions ** 2)
    assert third == pytest.approx(20 * np.log10(0.8 * amplitude ** 2 / 4 / 512), abs=0.01)
    assert second == pytest.approx(20 * np.log10(0.1 * amplitude / 2 / 512), abs=0.01)
    _, doubled = module.cubic_harmonics_dbc(fractions, -1.6 * fractions ** 3)
    assert third - doubled == pytest.approx(-6.02, abs=0.01)
