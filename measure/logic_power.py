"""Gate-level replay check and OpenSTA's power total for frisar_logic."""

import re

from measure.levels import MeasurementError, read_codes

ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$", re.M)
NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"
TOTAL_ROW = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+[\d.]+%\s*$", re.M)


def read_replay_codes(path):
    """Codes of 'index code' lines written by the gate-level replay, in order."""
    codes = []
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2 or not fields[0].isdigit() or int(fields[0]) != len(codes):
            raise MeasurementError(f"{path}:{number}: expected index {len(codes)} and a code: {line.strip()!r}")
        code = fields[1]
        if len(code) != 10 or any(bit not in "01" for bit in code):
            raise MeasurementError(f"{path}:{number}: code {code!r} is not 10 known bits")
        codes.append(int(code, 2))
    if not codes:
        raise MeasurementError(f"{path}: no codes")
    return codes


def check_replay(cosim_path, replay_path, whole=True):
    """Number of codes, once the replay has given exactly the cosim run's codes.

    A replay that stopped early (whole=False) must give the cosim run's first codes.
    """
    cosim = [code for _, _, code in read_codes(cosim_path)]
    replay = read_replay_codes(replay_path)
    for index, (expected, found) in enumerate(zip(cosim, replay)):
        if expected != found:
            raise MeasurementError(f"conversion {index}: the routed netlist gave {found:010b}, "
                                   f"the cosim run {expected:010b}")
    if len(replay) > len(cosim) or (whole and len(replay) != len(cosim)):
        raise MeasurementError(f"the routed netlist gave {len(replay)} codes, the cosim run {len(cosim)}")
    return len(replay)


def check_annotation(text):
    """Pins annotated from the VCD, once no pin was left without activity."""
    counts = dict((name, int(value)) for name, value in ANNOTATION.findall(text))
    if "vcd" not in counts or "unannotated" not in counts:
        raise MeasurementError("no activity annotation report")
    if counts["vcd"] == 0:
        raise MeasurementError("no pin took its activity from the VCD")
    if counts["unannotated"]:
        raise MeasurementError(f"{counts['unannotated']} pins have no activity from the VCD")
    return counts["vcd"]


def total_power_w(text):
    """Total of report_power, in watts, after checking that its parts add up."""
    rows = TOTAL_ROW.findall(text)
    if len(rows) != 1:
        raise MeasurementError(f"expected one Total row in the power report, found {len(rows)}")
    internal, switching, leakage, total = (float(value) for value in rows[0])
    if total <= 0 or abs(internal + switching + leakage - total) > 1e-3 * total:
        raise MeasurementError(f"power parts {internal}, {switching}, {leakage} do not add to {total}")
    return total
