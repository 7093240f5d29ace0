#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN_PATH = Path("ihp-sg13g2") / "trim_ctrl" / "base"
THREADS = 2
TIMEOUT = 3600   # s, the flow takes about two minutes on two threads


class ReportError(ValueError):
    pass


# REPORT PARSING

SECTION = re.compile(r"^finish report_checks -path_delay (min|max)\s*$", re.M)
NEXT_SECTION = re.compile(r"^finish ", re.M)
CORNER = re.compile(r"^Corner: (\S+)\s*$", re.M)
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$", re.M)
VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def path_slacks(text, check):
    """(slack, corner) of every path in the finish report's min or max section."""
    sections = [match for match in SECTION.finditer(text) if match.group(1) == check]
    if len(sections) != 1:
        raise ReportError(f"expected one 'report_checks -path_delay {check}' section, found {len(sections)}")
    start = sections[0].end()
    following = NEXT_SECTION.search(text, start)
    body = text[start:following.start() if following else len(text)]

    # one Corner line ahead of each slack line
    paths = re.split(r"^Startpoint: ", body, flags=re.M)[1:]
    if not paths:
        raise ReportError(f"no path in the {check} section")
    result = []
    for path in paths:
        corners = CORNER.findall(path)
        slacks = SLACK.findall(path)
        if len(corners) != 1 or len(slacks) != 1:
            raise ReportError(f"a {check} path has {len(corners)} corner and {len(slacks)} slack lines")
        value, verdict = float(slacks[0][0]), slacks[0][1]
        if (verdict == "MET") != (value >= 0):
            raise ReportError(f"slack {value} is marked {verdict}")
        result.append((value, corners[0]))
    return result


def worst_slack(text, corners=("slow", "fast")):
    """Worst setup or hold slack over both corners, as (ns, check, corner)."""
    paths = [(value, "hold", corner) for value, corner in path_slacks(text, "min")]
    paths += [(value, "setup", corner) for value, corner in path_slacks(text, "max")]
    unknown = {corner for _, _, corner in paths} - set(corners)
    if unknown:
        raise ReportError(f"unexpected corner {', '.join(sorted(unknown))}")
    return min(paths)


def route_violations(text):
    """Violations left by the last iteration of detailed routing."""
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise ReportError("no 'Number of violations' line in the routing log")
    if "DRT-0198" not in text:
        raise ReportError("detailed routing did not complete")
    return int(counts[-1])


def read(path):
    if not path.is_file():
        raise ReportError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    report = read(work / "reports" / DESIGN_PATH / "6_finish.rpt")
    route_log = read(work / "logs" / DESIGN_PATH / "5_2_route.log")
    read(work / "reports" / DESIGN_PATH / "5_route_drc.rpt")
    return worst_slack(report), route_violations(route_log)


# FLOW

def run_flow(work):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError("FLOW_HOME does not point at the OpenROAD flow")
    for tool in ("make", "yosys", "openroad"):
        if not shutil.which(tool):
            raise ReportError(f"{tool} is not on PATH")

    # The flow is incremental, so a stale build would be reported as new.
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={THREADS}"]
    with open(work / "make.log", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, timeout=TIMEOUT,
                                env=dict(os.environ, OPENROAD_THREADS=str(THREADS)))
    if result.returncode != 0:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-30:]
        raise ReportError("the flow exited {}:\n{}".format(result.returncode, "\n".join(tail)))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--reports-only", action="store_true", help="parse the last run's reports")
    parser.add_argument("--work", type=Path, default=WORK)
    arguments = parser.parse_args()

    try:
        if not arguments.reports_only:
            run_flow(arguments.work)
        (slack, check, corner), violations = figures(arguments.work)
    except (ReportError, OSError, subprocess.TimeoutExpired) as error:
        print(f"run_flow: {error}", file=sys.stderr)
        return 1

    print(f"worst path: {check} at {corner}")
    print(f"slack_ns = {slack:.3f}")
    print(f"violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
