"""Figures of one run of the stock OpenROAD flow, read from the flow's own reports and metrics.

python3 -m knitratio.flow WORK reads the run whose WORK_HOME was WORK.
"""

import argparse
import json
import math
import re
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "knitratio_sequencer"
CORNERS = ("slow", "fast")
STAGE = "finish"
TYPICAL_VOLTS = 1.2

# report_checks prints slack to two decimals
REPORT_RESOLUTION_NS = 0.005


class FlowError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"{path}: can't read ({error.strerror})") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if value is None:
        raise FlowError(f"{path}: no {key}")
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return value


def drc_count(text, path):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"{path}:{number}: not a line of a DRC report: {line.strip()!r}")
    return count


def route_violations(drc_report, route_metrics):
    """Violations left after detailed routing, where the router's report and its metric agree."""
    listed = drc_count(read_text(drc_report), drc_report)
    counted = metric(read_metrics(route_metrics), "detailedroute__route__drc_errors", route_metrics)
    if counted != int(counted) or counted < 0:
        raise FlowError(f"{route_metrics}: {counted} is no count of violations")
    if listed != counted:
        raise FlowError(f"{drc_report} lists {listed} violations, but the router counted {int(counted)}")
    return listed


def sections(text):
    """Body of each section of an ORFS metrics report, by title."""
    found = {}
    for block in re.split(r"^={20,}\s*$", text, flags=re.MULTILINE):
        lines = block.strip("\n").splitlines()
        if len(lines) >= 2 and re.fullmatch(r"-{20,}\s*", lines[1]):
            found[lines[0].strip()] = "\n".join(lines[2:])
    return found


def section(text, title, path):
    found = sections(text)
    if f"{STAGE} {title}" not in found:
        raise FlowError(f"{path}: no section '{STAGE} {title}'")
    return found[f"{STAGE} {title}"]


def worst_path(body, path):
    """Least slack and its corner over the paths of one report_checks section."""
    paths = re.split(r"^Startpoint:", body, flags=re.MULTILINE)[1:]
    if not paths:
        raise FlowError(f"{path}: a report_checks section without paths")
    worst = None
    for text in paths:
        corner = re.search(r"^Corner: (\S+)\s*$", text, flags=re.MULTILINE)
        slack = re.search(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, flags=re.MULTILINE)
        if not corner or not slack:
            raise FlowError(f"{path}: a path without its corner or slack")
        try:
            value = float(slack.group(1))
        except ValueError:
            raise FlowError(f"{path}: slack {slack.group(1)!r} is not a number") from None
        if not math.isfinite(value):
            raise FlowError(f"{path}: slack {slack.group(1)!r} is not a number")
        if worst is None or value < worst[0]:
            worst = (value, corner.group(1))
    return worst


def power_corners(text, path):
    return set(re.findall(r"^Corner: (\S+)\s*$", section(text, "report_power", path), flags=re.MULTILINE))


def final_slacks(finish_report, finish_metrics, corners=CORNERS):
    """Worst setup and hold slack in ns over the corners, after routing.

    The values are the flow's own metrics. The final report's worst paths must agree with them to its two
    decimals, and its power section must name every corner, so that a run with one corner loaded is refused.
    """
    text = read_text(finish_report)
    metrics = read_metrics(finish_metrics)
    missing = [corner for corner in corners if corner not in power_corners(text, finish_report)]
    if missing:
        raise FlowError(f"{finish_report}: corner {', '.join(missing)} not timed")

    slacks = {}
    for check, delay in (("setup", "max"), ("hold", "min")):
        value = metric(metrics, f"finish__timing__{check}__ws", finish_metrics)
        body = section(text, f"report_checks -path_delay {delay}", finish_report)
        worst, corner = worst_path(body, finish_report)
        if corner not in corners:
            raise FlowError(f"{finish_report}: worst {check} path at corner {corner}, not one of {', '.join(corners)}")
        if abs(worst - value) > REPORT_RESOLUTION_NS + 1e-9:
            raise FlowError(
                f"{finish_metrics}: {check} slack {value} ns, but the worst path in {finish_report} has {worst} ns"
            )
        slacks[check] = value
    return slacks["setup"], slacks["hold"]


def typical_power(path):
    """Total power in W from the report_power of flow/power.tcl, where every pin's activity came from the VCD
    of the gate-level frame."""
    text = read_text(path)
    annotated = re.findall(r"^Annotated (\d+) pin activities\.\s*$", text, flags=re.MULTILINE)
    from_vcd = re.findall(r"^vcd\s+(\d+)\s*$", text, flags=re.MULTILINE)
    unannotated = re.findall(r"^unannotated\s+(\d+)\s*$", text, flags=re.MULTILINE)
    if len(annotated) != 1 or len(from_vcd) != 1 or len(unannotated) != 1:
        raise FlowError(f"{path}: no single record of the activity read from the VCD")
    if int(annotated[0]) == 0 or int(from_vcd[0]) != int(annotated[0]):
        raise FlowError(f"{path}: {annotated[0]} pin activities annotated, {from_vcd[0]} of them from the VCD")
    if int(unannotated[0]) != 0:
        raise FlowError(f"{path}: {unannotated[0]} pins have no activity from the VCD")
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%\s*$", text, flags=re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"{path}: expected one Total line of report_power, found {len(totals)}")
    try:
        value = float(totals[0][3])
    except ValueError:
        raise FlowError(f"{path}: total power {totals[0][3]!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise FlowError(f"{path}: total power {value} W is not a power")
    return value


def figures(work, design=DESIGN, platform=PLATFORM, variant="base"):
    logs = Path(work) / "logs" / platform / design / variant
    reports = Path(work) / "reports" / platform / design / variant
    setup, hold = final_slacks(reports / "6_finish.rpt", logs / "6_report.json")
    power = typical_power(Path(work) / "power_typical.rpt")
    return {
        "route_violations": route_violations(reports / "5_route_drc.rpt", logs / "5_2_route.json"),
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "power_typ_uw": round(power * 1e6, 4),
        "idd_typ_ua": round(power / TYPICAL_VOLTS * 1e6, 4),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("work", help="the run's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
