"""Figures of the SAR logic's flow run: slack at both corners, routing and KLayout DRC violations."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

from .measure import MeasurementError

CORNERS = ("slow", "fast")
PLATFORM_PATH = Path("ihp-sg13g2") / "sar_trim" / "base"

# Lines that the kit's run_drc.py writes once each part of its deck has run
DRC_PARTS = ("KLayout DRC run for tables 'main' completed", "Completed running Sg13g2_maximal checks")


def named_value(text, name):
    """The one value printed as 'name = number' in a log."""
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise MeasurementError(f"{name} is printed {len(found)} times, expected once")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"{name} = {found[0]} is not a number") from error
    # OpenSTA prints INF when no path is timed
    if not math.isfinite(value):
        raise MeasurementError(f"{name} = {found[0]}: nothing was timed")
    return value


def worst(by_corner):
    """The least value and the corner that has it."""
    if not by_corner:
        raise MeasurementError("no corner was timed")
    corner = min(by_corner, key=by_corner.get)
    return by_corner[corner], corner


# DRC

def drc_completed(log_text):
    for part in DRC_PARTS:
        if part not in log_text:
            raise MeasurementError(f"the KLayout DRC log lacks '{part}': that part of the deck did not run")


def drc_markers(lyrdb_paths):
    """Markers in KLayout report databases, an item counting as its multiplicity."""
    if not lyrdb_paths:
        raise MeasurementError("KLayout DRC wrote no report database")
    count = 0
    for path in lyrdb_paths:
        try:
            root = ET.parse(path).getroot()
        except (OSError, ET.ParseError) as error:
            raise MeasurementError(f"{path} can't be read: {error}") from error
        items = root.find("items")
        if root.tag != "report-database" or items is None:
            raise MeasurementError(f"{path} is not a KLayout report database")
        for item in items.findall("item"):
            multiplicity = item.findtext("multiplicity", "1")
            try:
                count += int(multiplicity)
            except ValueError as error:
                raise MeasurementError(f"{path}: multiplicity {multiplicity!r} is not a whole number") from error
    return count


# FLOW METRICS

def _metrics(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise MeasurementError(f"{path} can't be read: {error}") from error


def _metric(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} = {value!r} is not a number")
    return value


def route_violations(path):
    """Violations that the detailed router left at its last iteration."""
    return int(_metric(_metrics(path), "detailedroute__route__drc_errors", path))


def block_size(path):
    """Standard cells of the routed block, fill excluded, and their area in um2."""
    metrics = _metrics(path)
    return (int(_metric(metrics, "finish__design__instance__count__stdcell", path)),
            _metric(metrics, "finish__design__instance__area__stdcell", path))


# FIGURES

def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"{path} can't be read: {error}") from error


def figures(work):
    work = Path(work)
    setup = {corner: named_value(_read(work / f"timing_{corner}.log"), "setup_slack_ns") for corner in CORNERS}
    hold = {corner: named_value(_read(work / f"timing_{corner}.log"), "hold_slack_ns") for corner in CORNERS}
    drc_completed(_read(work / "drc.log"))
    markers = drc_markers(sorted((work / "drc").glob("*.lyrdb")))
    logs = work / "orfs" / "logs" / PLATFORM_PATH
    routing = route_violations(logs / "5_2_route.json")
    cells, area = block_size(logs / "6_report.json")

    found = {}
    for corner in CORNERS:
        found[f"setup_slack_{corner}_ns"] = setup[corner]
        found[f"hold_slack_{corner}_ns"] = hold[corner]
    found["setup_slack_ns"] = worst(setup)[0]
    found["hold_slack_ns"] = worst(hold)[0]
    found["route_violations"] = routing
    found["drc_markers"] = markers
    found["violations"] = routing + markers
    found["cells"] = cells
    found["area_um2"] = area
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m alyribbonamp.flow_figures WORK", file=sys.stderr)
        return 2
    try:
        found = figures(argv[0])
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
