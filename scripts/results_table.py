#!/usr/bin/env python3
"""Results table of the datasheet from a signoff run's values.csv and the configuration's rows."""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# Where each bench's figure comes from
SOURCES = {
    "levels": "transistors, drawn blocks extracted, logic in d_cosim",
    "levels_cm": "transistors, drawn blocks extracted, logic in d_cosim",
    "power_up": "transistors, drawn blocks extracted, logic in d_cosim through cell buffers",
    "model": "model, parameters from block runs (drawn blocks extracted)",
    "power": "transistors and routed logic (OpenSTA)",
    "cdac_dnl": "extracted CDAC",
    "front_end": "drawn blocks extracted",
    "comparator_noise": "extracted comparator, .noise estimate",
    "comparator_decision": "extracted comparator",
    "comparator_offset": "extracted comparator",
    "comparator_input": "extracted comparator_input",
    "bootstrap": "extracted switch",
    "logic": "RTL in Icarus",
    "flow": "routed logic, OpenSTA",
}
# Figures that a bench prints from another part of its run than its main figure
FIGURE_SOURCES = {
    "power.return_lsb": "transistors, drawn blocks extracted, logic in d_cosim",
}


def source(figure):
    return FIGURE_SOURCES.get(figure, SOURCES.get(figure.split(".")[0], "schematic"))


def rows(config):
    """Every [[spec]] row of a configuration and its includes, in order."""
    data = tomllib.loads((ROOT / config).read_text())
    found = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found += rows(include)
    return found + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {row['min']:g}")
    if "max" in row:
        parts.append(f"≤ {row['max']:g}")
    return " and ".join(parts)


def read_values(path):
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            try:
                value = float(record["value"])
            except (KeyError, ValueError):
                raise SystemExit(f"{path}: unreadable line {record}") from None
            values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise SystemExit(f"{path}: no values")
    return values


def statistics(report_path):
    """Judged figure of each row, which for a row over samples is its statistic."""
    try:
        figures = json.loads(Path(report_path).read_text())["figures"]
    except (OSError, ValueError, KeyError) as error:
        raise SystemExit(f"{report_path}: {error}") from None
    return {name.removeprefix("spec."): value for name, value in figures.items()}


def table(config, values_path, report_path):
    values = read_values(values_path)
    judged = statistics(report_path)
    lines = ["| row | limit | least | at tt | greatest | unit | source |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        found = values.get(row["name"])
        if not found:
            raise SystemExit(f"{values_path}: no value for row {row['name']}")
        numbers = [value for _, value in found]
        typical = [value for where, value in found if where == "tt"]
        stretch = " (stretch)" if row.get("stretch") else ""
        middle = f"{typical[0]:.4g}" if typical else ""
        if "statistic" in row:
            if row["name"] not in judged:
                raise SystemExit(f"{report_path}: no figure for row {row['name']}")
            middle = f"{row['statistic']} {judged[row['name']]:.4g}"
        samples = f", {row['samples']} samples" if "samples" in row else ""
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {min(numbers):.4g} | {middle} | "
                     + f"{max(numbers):.4g} | {row.get('unit', '')} | {source(row['figure'])}"
                     + f"{samples} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("values", help="spec/values.csv of a signoff run")
    parser.add_argument("report", help="report.json of the same run")
    parser.add_argument("--config", default="signoff/frisar.toml")
    options = parser.parse_args()
    print(table(options.config, options.values, options.report))


if __name__ == "__main__":
    sys.exit(main())
