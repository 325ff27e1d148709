# ============================================================================
# reports.py                   figures from the flow's final reports
# ============================================================================

import json
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

PLATFORM = "sky130hd"
DESIGN = "slice_ctrl"
CORNERS = {"slow", "fast"}
DERATES = {"early": 0.95, "late": 1.05}

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner: (\S+)\s*$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?$")


class ReportError(Exception):
    pass


# ---------------------------------------------------------------- files
def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text(errors="replace")


def number(text, where):
    if not NUMBER.match(text):
        raise ReportError(f"{where}: '{text}' is not a number")
    return float(text)


# ---------------------------------------------------------------- timing
def section(text, title, path):
    """Lines of one titled section of a report_metrics report."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if re.fullmatch(r"\S+ " + re.escape(title), line.strip()) and \
                index + 1 < len(lines) and lines[index + 1].startswith("-----"):
            body = []
            for line in lines[index + 2:]:
                if line.startswith("====="):
                    break
                body.append(line)
            return body
    raise ReportError(f"{path} has no section '{title}'")


def path_slacks(text, check, path):
    """(corner, slack) of each path in the setup or hold section."""
    title = {"setup": "report_checks -path_delay max",
             "hold": "report_checks -path_delay min"}[check]
    found = []
    corner = None
    for line in section(text, title, path):
        match = CORNER.match(line)
        if match:
            corner = match.group(1)
            continue
        match = SLACK.match(line)
        if not match:
            continue
        slack = number(match.group(1), f"{path}, {check} slack")
        if (slack < 0) != (match.group(2) == "VIOLATED"):
            raise ReportError(f"{path}: {check} slack {slack} is marked {match.group(2)}")
        if corner is None:
            raise ReportError(f"{path}: a {check} path names no corner")
        found.append((corner, slack))
        corner = None
    if not found:
        raise ReportError(f"{path} holds no {check} path")
    return found


def power_corners(text, path):
    corners = {match.group(1) for line in section(text, "report_power", path)
               if (match := CORNER.match(line))}
    if corners != CORNERS:
        raise ReportError(f"{path} was timed at {sorted(corners) or 'no corner'}, "
                          f"not at {sorted(CORNERS)}")
    return corners


def worst_slacks(path):
    """Worst setup and hold slack over every path group and both corners."""
    text = read(path)
    power_corners(text, path)
    worst = {}
    for check in ("setup", "hold"):
        slacks = path_slacks(text, check, path)
        unknown = {corner for corner, _ in slacks} - CORNERS
        if unknown:
            raise ReportError(f"{path}: {check} path at unknown corner {sorted(unknown)}")
        worst[check] = min(slack for _, slack in slacks)

    # The flow's own summary must agree with the paths
    summary = {}
    for line in section(text, "report_worst_slack", path):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 4 or words[:2] != ["worst", "slack"] or words[2] not in ("max", "min"):
            raise ReportError(f"{path}: unexpected line '{line.strip()}' in report_worst_slack")
        summary["setup" if words[2] == "max" else "hold"] = number(words[3], f"{path}, worst slack")
    if "setup" not in summary:
        raise ReportError(f"{path}: report_worst_slack has no 'worst slack max' line")
    for check, stated in summary.items():
        if abs(stated - worst[check]) > 0.006:
            raise ReportError(f"{path}: worst {check} slack {stated} in the summary, "
                              f"{worst[check]} on the paths")
    return worst["setup"], worst["hold"]


def check_derates(path):
    """The final SDC must keep the 5 % derates on early and late delays."""
    found = {}
    for line in read(path).splitlines():
        words = line.split()
        if words[:1] == ["set_timing_derate"]:
            if len(words) != 3 or words[1] not in ("-early", "-late"):
                raise ReportError(f"{path}: unexpected derate '{line.strip()}'")
            found[words[1][1:]] = number(words[2], f"{path}, derate")
    if found != DERATES:
        raise ReportError(f"{path} derates {found or 'nothing'}, not {DERATES}")


# ---------------------------------------------------------------- violations
def route_violations(path):
    """Entries of the detailed router's DRC report; an empty report is clean."""
    count = 0
    entry = None
    for line in read(path).splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            if entry is not None and "bbox" not in entry:
                raise ReportError(f"{path}: violation {count} has no bbox")
            count += 1
            entry = set()
        elif line[0].isspace() and entry is not None:
            entry.add(line.split()[0])
        else:
            raise ReportError(f"{path}: unexpected line '{line.strip()}'")
    if entry is not None and "bbox" not in entry:
        raise ReportError(f"{path}: violation {count} has no bbox")
    return count


def antenna_violations(path):
    """Nets that break the antenna rule at the last check of the route log."""
    counts = re.findall(r"^\[INFO ANT-0002\] Found (\S+) net violations\.$", read(path), re.M)
    if not counts:
        raise ReportError(f"{path} holds no antenna check")
    return int(number(counts[-1], f"{path}, antenna nets"))


def drc_violations(path):
    """Markers of KLayout's DRC, each counted as often as it occurs."""
    try:
        root = ElementTree.fromstring(read(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path} is not a marker database: {error}")
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ReportError(f"{path} is not a marker database")
    count = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        count += int(number(multiplicity, f"{path}, multiplicity"))
    return count


# ---------------------------------------------------------------- design
def design_area(path):
    """Standard-cell area and utilisation from the final stage's log."""
    found = re.findall(r"^Design area (\S+) um\^2 (\S+)% utilization\.$", read(path), re.M)
    if not found:
        raise ReportError(f"{path} holds no design area")
    area, utilisation = found[-1]
    return number(area, f"{path}, area"), number(utilisation, f"{path}, utilisation")


def cell_count(path):
    """Placed cells of the final stage, less fill and tap cells."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path} is not JSON: {error}")
    counts = [metrics.get(key) for key in ("finish__design__instance__count__stdcell",
                                           "finish__design__instance__count__class:tap_cell")]
    if not all(isinstance(count, int) for count in counts):
        raise ReportError(f"{path} holds no cell or tap count")
    return counts[0] - counts[1]


# ---------------------------------------------------------------- main
def main(work):
    work = pathlib.Path(work)
    where = f"{PLATFORM}/{DESIGN}/base"
    reports, logs, results = (work / kind / where for kind in ("reports", "logs", "results"))

    check_derates(results / "6_final.sdc")
    setup, hold = worst_slacks(reports / "6_finish.rpt")
    route = route_violations(reports / "5_route_drc.rpt")
    antenna = antenna_violations(logs / "5_2_route.log")
    drc = drc_violations(reports / "6_drc.lyrdb")
    area, utilisation = design_area(logs / "6_report.log")
    cells = cell_count(logs / "6_report.json")

    print(f"flow: {cells} cells, {area:g} um2 with the tap cells, {utilisation:g} % of the core")
    print(f"flow: {route} routing, {antenna} antenna and {drc} DRC violations")
    print(f"setup_slack_ns = {setup:.2f}")
    print(f"hold_slack_ns = {hold:.2f}")
    print(f"violations = {route + antenna + drc}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: reports.py WORK_HOME")
    try:
        main(sys.argv[1])
    except ReportError as error:
        sys.exit(f"flow: {error}")
