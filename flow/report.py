"""Sign-off figures of the sar_cal flow, read from the ORFS reports and logs."""

import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "sky130hd/sar_cal/base"


class FlowError(Exception):
    pass


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text()


def metric(metrics, path, key):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def last_count(text, pattern, path):
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise FlowError(f"{path} has no line matching {pattern!r}")
    return int(found[-1])


def route_drc(reports, logs):
    listing_path = reports / "5_route_drc.rpt"
    listed = len(re.findall(r"^\s*violation type:", read(listing_path), re.MULTILINE))

    log_path = logs / "5_2_route.log"
    log = read(log_path)
    if "Complete detail routing" not in log:
        raise FlowError(f"{log_path} does not show detailed routing finished")
    counted = last_count(log, r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_path)

    if listed != counted:
        raise FlowError(f"{listing_path} lists {listed} violations, {log_path} counts {counted}")
    return counted


def antenna(reports, logs):
    read(reports / "drt_antennas.log")
    log_path = logs / "5_2_route.log"
    return last_count(read(log_path), r"\[INFO ANT-0002\] Found (\d+) net violations\.", log_path)


def electrical(reports):
    path = reports / "6_finish.rpt"
    text = read(path)
    counts = {}
    for name in ("slew", "fanout", "cap"):
        counts[name] = last_count(text, rf"^max {name} violation count (\d+)$", path)
    return counts


def klayout_drc(reports):
    path = reports / "6_drc.lyrdb"
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise FlowError(f"{path} is not a result database: {error}") from error
    items = root.find("items")
    if items is None:
        raise FlowError(f"{path} has no items section")
    return len(items.findall("item"))


def check_setup(logs, results):
    # Both corners and the derate must have reached the final timing, or the
    # slack would silently be that of one corner or of bare delays.
    log_path = logs / "6_report.log"
    log = read(log_path)
    for corner in ("slow", "fast"):
        if not re.search(rf"^read_liberty -corner {corner} ", log, re.MULTILINE):
            raise FlowError(f"{log_path} shows no {corner} Liberty")
    if "Report metrics stage 6" not in log:
        raise FlowError(f"{log_path} shows no final timing report")

    sdc_path = results / "6_final.sdc"
    sdc = read(sdc_path)
    for line in ("set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"):
        if line not in sdc:
            raise FlowError(f"{sdc_path} lacks '{line}'")

    if not (results / "6_final.gds").is_file():
        raise FlowError(f"{results / '6_final.gds'} is missing")


def main():
    if len(sys.argv) != 2:
        print("usage: report.py WORK_HOME", file=sys.stderr)
        return 2
    work = Path(sys.argv[1])
    logs = work / "logs" / DESIGN
    reports = work / "reports" / DESIGN
    results = work / "results" / DESIGN

    try:
        check_setup(logs, results)

        metrics_path = logs / "6_report.json"
        try:
            metrics = json.loads(read(metrics_path))
        except json.JSONDecodeError as error:
            raise FlowError(f"{metrics_path} is not JSON: {error}") from error
        setup = metric(metrics, metrics_path, "finish__timing__setup__ws")
        hold = metric(metrics, metrics_path, "finish__timing__hold__ws")

        parts = {"route DRC": route_drc(reports, logs), "antenna nets": antenna(reports, logs)}
        for name, count in electrical(reports).items():
            parts[f"max {name}"] = count
        parts["KLayout DRC"] = klayout_drc(reports)
    except FlowError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1

    print("flow violations: " + ", ".join(f"{name} {count}" for name, count in parts.items()),
          file=sys.stderr)
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {sum(parts.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
