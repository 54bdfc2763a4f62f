#!/usr/bin/env python3
"""Route violations and worst slack of frisar_logic from the OpenROAD flow's own reports."""

import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure.flow_reports import read_text, route_violations, worst_slacks  # noqa: E402
from measure.levels import MeasurementError  # noqa: E402

CORNERS = ("slow", "fast")
RUN = Path("sky130hd") / "frisar_logic" / "base"


def figures(work):
    """Figures of one flow run under work (build/flow)."""
    violations = route_violations(work / "logs" / RUN / "5_2_route.json")
    reports = {}
    for corner in CORNERS:
        path = work / "reports" / RUN / f"sta_{corner}.rpt"
        reports[corner] = (str(path), read_text(path))
    setup, hold, setup_by_corner, hold_by_corner = worst_slacks(reports)
    result = {"route_violations": violations, "setup_slack_ns": setup, "hold_slack_ns": hold}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"] = setup_by_corner[corner]
        result[f"hold_slack_{corner}_ns"] = hold_by_corner[corner]
    return result


def main():
    try:
        result = figures(ROOT / "build" / "flow")
    except MeasurementError as error:
        raise SystemExit(f"flow: {error}; run make flow")
    for name, value in result.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
