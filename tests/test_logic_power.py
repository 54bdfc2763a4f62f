import pytest

from measure.levels import MeasurementError
from measure.logic_power import check_annotation, check_replay, read_replay_codes, total_power_w
from tests import ROOT

CASES = ROOT / "tests" / "cases" / "flow"


def report():
    return (CASES / "power_report.txt").read_text()


# POWER REPORT
def test_known_total():
    assert total_power_w(report()) == pytest.approx(121.085e-6, rel=1e-6)


def test_total_is_not_a_group_row():
    text = report().replace("1.210850e-04 100.0%", "2.421700e-04 100.0%")
    with pytest.raises(MeasurementError):
        total_power_w(text)


@pytest.mark.parametrize("old, new", [
    ("Total                9.277702e-05", "Totl                 9.277702e-05"),
    ("1.210850e-04 100.0%", "1.21085O-04 100.0%"),
    ("1.728854e-09 1.210850e-04", "1.210850e-04"),
])
def test_garbled_power_report_fails(old, new):
    assert old in report()
    with pytest.raises(MeasurementError):
        total_power_w(report().replace(old, new))


def test_empty_power_report_fails():
    with pytest.raises(MeasurementError):
        total_power_w("")


def test_two_total_rows_fail():
    with pytest.raises(MeasurementError):
        total_power_w(report() + report())


# ANNOTATION
def test_known_annotation():
    assert check_annotation(report()) == 982


@pytest.mark.parametrize("old, new", [("unannotated     0", "unannotated     3"),
                                      ("vcd           982", "vcd           0"),
                                      ("unannotated     0\n", "")])
def test_pins_without_vcd_activity_fail(old, new):
    with pytest.raises(MeasurementError):
        check_annotation(report().replace(old, new))


# REPLAY CODES
def test_replay_with_the_same_codes_passes():
    assert check_replay(CASES / "cosim_codes.txt", CASES / "replay_codes.txt") == 3


def test_replay_codes_read_in_order():
    assert read_replay_codes(CASES / "replay_codes.txt") == [0b1111110001, 0b0010010010, 0b1011100111]


def test_one_flipped_bit_fails(tmp_path):
    replay = tmp_path / "replay.txt"
    replay.write_text((CASES / "replay_codes.txt").read_text().replace("0010010010", "0010010011"))
    with pytest.raises(MeasurementError):
        check_replay(CASES / "cosim_codes.txt", replay)


def test_short_replay_fails_unless_stopped_early(tmp_path):
    replay = tmp_path / "replay.txt"
    replay.write_text("\n".join((CASES / "replay_codes.txt").read_text().splitlines()[:2]) + "\n")
    with pytest.raises(MeasurementError):
        check_replay(CASES / "cosim_codes.txt", replay)
    assert check_replay(CASES / "cosim_codes.txt", replay, whole=False) == 2


def test_longer_replay_fails_even_when_stopped_early(tmp_path):
    replay = tmp_path / "replay.txt"
    replay.write_text((CASES / "replay_codes.txt").read_text() + "3 0000000000\n")
    with pytest.raises(MeasurementError):
        check_replay(CASES / "cosim_codes.txt", replay, whole=False)


@pytest.mark.parametrize("text", ["", "0 111111000x\n", "0 1111110001 5\n", "1 1111110001\n", "0 11111\n"])
def test_garbled_replay_log_fails(tmp_path, text):
    replay = tmp_path / "replay.txt"
    replay.write_text(text)
    with pytest.raises(MeasurementError):
        check_replay(CASES / "cosim_codes.txt", replay)


def test_missing_replay_log_fails(tmp_path):
    with pytest.raises(MeasurementError):
        check_replay(CASES / "cosim_codes.txt", tmp_path / "replay.txt")
