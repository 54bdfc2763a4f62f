import pytest

from tests import load_file

results = load_file("scripts/results_table.py")
CASES = "tests/cases"


def lines(values="results_values.csv", report="results_report.json"):
    text = results.table(f"{CASES}/results_config.toml", results.ROOT / CASES / values,
                         results.ROOT / CASES / report)
    return text.splitlines()


def test_least_typical_and_greatest_of_a_corner_row():
    assert lines()[2] == ("| sfdr | ≥ 68 | 71.5 | 78.3 | 80.1 | dBc | model, parameters from block runs "
                          "(drawn blocks extracted) |")


def test_row_over_samples_shows_its_statistic():
    assert "| -0.02 | sigma 0.0424 | 0.04 |" in lines()[3]
    assert lines()[3].endswith("extracted CDAC, 2 samples |")


def test_source_follows_the_figure_before_the_bench():
    assert lines()[4].endswith("| LSB | transistors, drawn blocks extracted, logic in d_cosim |")
    assert lines()[5].endswith("| uW | transistors and routed logic (OpenSTA) |")


def test_missing_row_or_report_fails(tmp_path):
    short = tmp_path / "values.csv"
    short.write_text("row,where,value,unit,netlist\nsfdr,tt,78.3,dBc,schematic\n")
    with pytest.raises(SystemExit, match="no value for row cdac_dnl_mid"):
        results.table(f"{CASES}/results_config.toml", short, results.ROOT / CASES / "results_report.json")
    with pytest.raises(SystemExit):
        lines(report="absent.json")


def test_garbled_value_fails(tmp_path):
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nsfdr,tt,7x,dBc,schematic\n")
    with pytest.raises(SystemExit, match="unreadable"):
        results.table(f"{CASES}/results_config.toml", garbled, results.ROOT / CASES / "results_report.json")
