#!/usr/bin/env python3
"""Controller through the stock flow"""

import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = Path(__file__).resolve().parent
DERATE_PCT = 5.0
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
FIGURE_LINE = re.compile(r"^(setup|hold)_slack_(slow|fast)_ns (\S+)$")
POWER_LINE = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%$")
DRC_MARKER = re.compile(r"^\s*violation type:", re.IGNORECASE)
ROUTE_COUNT = re.compile(r"Number of violations = (\d+)\.")


class FlowError(Exception):
    pass


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def run(command, log, env=None):
    """Run one tool with its whole output in LOG."""
    print("running " + " ".join(str(part) for part in command), flush=True)
    with open(log, "w") as out:
        result = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=out,
                                stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), flush=True)
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")
    return Path(log).read_text()


def route_violations(log, report):
    """Violations left by the detailed router: its last count, and the markers of its DRC report."""
    if not log.is_file() or not report.is_file():
        raise FlowError(f"the router's log {log} or DRC report {report} is missing")
    counts = ROUTE_COUNT.findall(log.read_text())
    if not counts:
        raise FlowError(f"the router's log {log} gives no count of violations")
    markers = sum(1 for line in report.read_text().splitlines() if DRC_MARKER.match(line))
    return max(int(counts[-1]), markers)


def read_timing(text, corner):
    """Setup and hold slack of one corner from the timing run's output."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match.group(2) == corner:
            try:
                found[match.group(1)] = float(match.group(3))
            except ValueError:
                raise FlowError(f"unreadable slack in '{line.strip()}'")
    for check in ("setup", "hold"):
        if check not in found:
            raise FlowError(f"the timing run printed no {check} slack at the {corner} corner")
    return found


def read_power(text):
    """Total power of the design in mW from the timing run's power report."""
    totals = [POWER_LINE.match(line.strip()) for line in text.splitlines()]
    totals = [match for match in totals if match]
    if len(totals) != 1:
        raise FlowError(f"the power report holds {len(totals)} total lines, not one")
    try:
        return float(totals[0].group(4)) * 1e3
    except ValueError:
        raise FlowError(f"unreadable total power '{totals[0].group(4)}'")


def worst_power(powers):
    """The larger of the corners' powers."""
    if not powers:
        raise FlowError("no corner gave a power")
    return max(powers.values())


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME does not hold OpenROAD-flow-scripts")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work") / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    # Synthesis, placement, clock tree and routing
    cores = os.environ.get("FLOW_CORES", "1")
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}",
         f"QUADCLOCK_ROOT={ROOT}", f"NUM_CORES={cores}", "finish"], work / "flow.log")
    results = work / "results" / "ihp-sg13g2" / "quadclock_ctrl" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "quadclock_ctrl" / "base"
    for name in ("6_final.odb", "6_final.spef", "6_final.sdc"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # Time each corner alone with the derate
    platform = Path(flow_home) / "platforms" / "ihp-sg13g2" / "lib"
    slacks = {}
    powers = {}
    for corner, lib in CORNERS.items():
        env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
                   FLOW_DERATE_PCT=str(DERATE_PCT), FLOW_LIBS=str(platform / lib))
        text = run(["openroad", "-exit", "-no_init", FLOW / "sta.tcl"], work / f"sta_{corner}.log", env)
        slacks[corner] = read_timing(text, corner)
        powers[corner] = read_power(text)

    # Figures
    for corner in CORNERS:
        figure(f"setup_slack_{corner}_ns", slacks[corner]["setup"])
    for corner in CORNERS:
        figure(f"hold_slack_{corner}_ns", slacks[corner]["hold"])
    logs = work / "logs" / "ihp-sg13g2" / "quadclock_ctrl" / "base"
    figure("route_violations", route_violations(logs / "5_2_route.log", reports / "5_route_drc.rpt"))
    figure("derate_pct", DERATE_PCT)
    figure("logic_power_mw", worst_power(powers))
    figure("cpu_minutes", child_cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
