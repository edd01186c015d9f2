#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow_bench.py  sequencer through the stock OpenROAD flow, and its figures
# ---------------------------------------------------------------------------
"""Command bench of the sequencer's OpenROAD flow. It runs logic/flow.sh in
$SIGNOFF_DIR/flow and reads the finished run:

    setup_slack_ns    worst max-path slack over the slow and fast corners
    hold_slack_ns     worst min-path slack over the slow and fast corners
    derate_pct        smallest derate, early or late, that the timer applied
    route_violations  detailed-routing violations in the final DRC report

The slacks and the derate come from the report that logic/flow/final_report.tcl
writes in the flow's final step, on the routed design with its extracted
parasitics. The derate there is measured: the worst register paths at each
corner are timed again without it. The violations come from the detailed
router's DRC report, and must agree with the count in its log.

Every failure (the flow, a missing report, a line that cannot be read, a
figure not found) ends the bench with a non-zero status.
"""
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "logic" / "flow.sh"
CORNERS = ("slow", "fast")

# Folders of one run below the run folder, as the flow names them
RUN_PATH = Path("sky130hd") / "pecsar_sequencer" / "base"
TIMING_REPORT = "6_pecsar_timing.rpt"
DRC_REPORT = "5_route_drc.rpt"
ROUTE_LOG = "5_2_route.log"
FINAL_GDS = "6_final.gds"

DERATE_SECTION = "derate measured on the worst register paths"
RULE = re.compile(r"^={20,}$")
CHECKS_TITLE = re.compile(r"^(\S+) report_checks -path_delay (max|min)$")
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
DERATE = re.compile(r"^derate (\S+) (late|early) launch (\d+\.\d+) data (\d+\.\d+) path (.+)$")
BBOX = re.compile(r"^bbox = \( *-?[\d.]+, *-?[\d.]+ *\) - \( *-?[\d.]+, *-?[\d.]+ *\) on Layer \S+$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def sections(text, source="report"):
    """{title: body} of a report whose sections open with a line of '=', a
    title line and a line of '-', as the flow's reports do."""
    lines = text.split("\n")
    found = {}
    title = None
    body = []
    k = 0
    while k < len(lines):
        if RULE.match(lines[k].strip()):
            if k + 2 >= len(lines) or not lines[k + 2].strip().startswith("-----"):
                raise ReportError(f"{source}: section header at line {k + 1} is cut short")
            if title is not None:
                found[title] = "\n".join(body)
            title = lines[k + 1].strip()
            if title in found:
                raise ReportError(f"{source}: section '{title}' appears twice")
            body = []
            k += 3
            continue
        body.append(lines[k])
        k += 1
    if title is not None:
        found[title] = "\n".join(body)
    return found


def path_slacks(body, corner, side, source="report"):
    """Slacks of the paths that report_checks printed in one section, each
    checked to be of the section's corner and side."""
    blocks = re.split(r"^(?=Startpoint: )", body, flags=re.MULTILINE)
    slacks = []
    for block in blocks:
        if not block.startswith("Startpoint: "):
            if block.strip():
                raise ReportError(f"{source}: {corner} {side}: text outside a path: '{block.strip()[:60]}'")
            continue
        start = block.split("\n", 1)[0]
        types = re.findall(r"^Path Type: (\S+)\s*$", block, flags=re.MULTILINE)
        corners = re.findall(r"^Corner: (\S+)\s*$", block, flags=re.MULTILINE)
        if types != [side] or corners != [corner]:
            raise ReportError(f"{source}: {corner} {side}: path '{start}' reads type {types} at corner {corners}")
        lines = [line for line in block.split("\n") if re.search(r"\bslack\b", line)]
        if len(lines) != 1:
            raise ReportError(f"{source}: {corner} {side}: path '{start}' has {len(lines)} slack lines")
        match = SLACK.match(lines[0])
        if not match:
            raise ReportError(f"{source}: {corner} {side}: cannot read '{lines[0].strip()}'")
        if block.split(lines[0], 1)[1].strip():
            raise ReportError(f"{source}: {corner} {side}: text after the slack of '{start}'")
        number, verdict = match.group(1), match.group(2)
        if number.startswith("-") != (verdict == "VIOLATED"):
            raise ReportError(f"{source}: {corner} {side}: '{lines[0].strip()}' contradicts itself")
        slack = float(number)
        if verdict == "VIOLATED" and slack == 0:
            # A miss smaller than the last printed digit counts as one digit.
            slack = -10.0 ** -len(number.partition(".")[2])
        slacks.append(slack)
    if not slacks:
        raise ReportError(f"{source}: {corner} {side}: no path")
    return slacks


def worst_slack(text, side, corners=CORNERS, source="report"):
    """Worst slack of side ('max' or 'min') over the report_checks sections of
    every corner, and the corner where it lies."""
    found = {}
    for title, body in sections(text, source).items():
        match = CHECKS_TITLE.match(title)
        if match and match.group(2) == side:
            found[match.group(1)] = min(path_slacks(body, match.group(1), side, source))
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise ReportError(f"{source}: no report_checks -path_delay {side} at {', '.join(missing)}")
    corner = min(corners, key=lambda name: found[name])
    return found[corner], corner


def derate_pct(text, corners=CORNERS, source="report"):
    """Smallest derate in percent over the factors measured at every corner:
    late factors above 1 and early ones below it, for the launch and the
    data part of each path."""
    body = sections(text, source).get(DERATE_SECTION)
    if body is None:
        raise ReportError(f"{source}: no section '{DERATE_SECTION}'")
    found = {}
    for line in body.split("\n"):
        if not line.strip():
            continue
        match = DERATE.match(line.strip())
        if not match:
            raise ReportError(f"{source}: cannot read '{line.strip()}'")
        corner, side, launch, data = match.group(1), match.group(2), float(match.group(3)), float(match.group(4))
        sign = 1 if side == "late" else -1
        found.setdefault((corner, side), []).extend(sign * (factor - 1) * 100 for factor in (launch, data))
    missing = [f"{corner} {side}" for corner in corners for side in ("late", "early") if (corner, side) not in found]
    if missing:
        raise ReportError(f"{source}: no derate measured for {', '.join(missing)}")
    return round(min(min(values) for values in found.values()), 2)


def drc_violations(text, source="DRC report"):
    """Number of violations in the detailed router's DRC report: records of a
    'violation type' line, a 'srcs' line, optional 'comment' lines and a
    'bbox' line. An empty report has none."""
    count = 0
    state = "between"
    for number, raw in enumerate(text.split("\n"), start=1):
        line = raw.strip()
        if not line:
            if state != "between":
                raise ReportError(f"{source}: line {number}: record cut short")
            continue
        if state == "between" and line.startswith("violation type: "):
            state = "type"
        elif state == "type" and line.startswith("srcs:"):
            state = "srcs"
        elif state == "srcs" and line.startswith("comment:"):
            pass
        elif state == "srcs" and BBOX.match(line):
            count += 1
            state = "between"
        else:
            raise ReportError(f"{source}: line {number}: cannot read '{line}'")
    if state != "between":
        raise ReportError(f"{source}: last record cut short")
    return count


def route_log_violations(text, source="route log"):
    """The violation count that the detailed router logged last."""
    counts = ROUTE_COUNT.findall(text)
    if not counts:
        raise ReportError(f"{source}: no 'Number of violations' line")
    return int(counts[-1])


def figures(run):
    """{name: (value, where it was read)} of a finished run folder."""
    reports = Path(run) / "reports" / RUN_PATH
    logs = Path(run) / "logs" / RUN_PATH
    gds = Path(run) / "results" / RUN_PATH / FINAL_GDS
    if not gds.is_file() or gds.stat().st_size == 0:
        raise ReportError(f"{gds}: the flow wrote no final GDS")

    timing_path = reports / TIMING_REPORT
    timing = read(timing_path)
    setup, setup_corner = worst_slack(timing, "max", source=timing_path)
    hold, hold_corner = worst_slack(timing, "min", source=timing_path)
    derate = derate_pct(timing, source=timing_path)

    drc_path = reports / DRC_REPORT
    route_path = logs / ROUTE_LOG
    violations = drc_violations(read(drc_path), source=drc_path)
    logged = route_log_violations(read(route_path), source=route_path)
    if violations != logged:
        raise ReportError(f"{drc_path} holds {violations} violations, {route_path} logged {logged}")

    return {
        "setup_slack_ns": (setup, f"{timing_path}, report_checks -path_delay max, worst at {setup_corner}"),
        "hold_slack_ns": (hold, f"{timing_path}, report_checks -path_delay min, worst at {hold_corner}"),
        "derate_pct": (derate, f"{timing_path}, section '{DERATE_SECTION}'"),
        "route_violations": (violations, f"{drc_path}, agreeing with {route_path}"),
    }


def run_flow(run, log):
    """Run logic/flow.sh into run, its output into log. Returns (wall_s, cpu_s)."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run([str(FLOW), str(run)], cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
    wall = time.monotonic() - start
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    if result.returncode != 0:
        tail = "\n".join(Path(log).read_text().split("\n")[-15:])
        raise ReportError(f"logic/flow.sh exited with {result.returncode}, see {log}:\n{tail}")
    return wall, cpu


def main():
    work = os.environ.get("SIGNOFF_DIR")
    if not work or not Path(work).is_dir():
        sys.exit(f"flow bench: SIGNOFF_DIR ({work}) is not a folder")
    run = Path(work) / "flow"
    log = Path(work) / "flow.log"
    try:
        wall, cpu = run_flow(run, log)
        found = figures(run)
    except (ReportError, OSError) as error:
        sys.exit(f"flow bench: {error}")
    print(f"flow: {wall:.0f} s wall, {cpu:.0f} s CPU, run in {run}, log {log}")
    for name, (value, source) in found.items():
        print(f"# {name} from {source}")
    for name, (value, source) in found.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
