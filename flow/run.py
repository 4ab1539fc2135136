#!/usr/bin/env python3
"""espsub control through the stock OpenROAD flow

    python3 flow/run.py route    synthesis to the routed, filled layout, then its transistor view
    python3 flow/run.py report   timing and power of the routed control, and the router's violations
"""

import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
VIEW = WORK / "espsub_control_routed.spice"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
RESULTS = WORK / "results" / "ihp-sg13g2" / "espsub_control" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "espsub_control" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "espsub_control" / "base"
SELECT_OUTPUTS = [f"sel[{bit}]" for bit in range(8)]
WINDOW_OUTPUTS = SELECT_OUTPUTS + ["enable_track", "enable_coarse", "enable_fine", "enable_reference"]


class FlowError(Exception):
    """The flow or its report did not give a figure."""


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, env=environment, cwd=ROOT)
    if result.returncode != 0:
        tail = "".join(log.read_text().splitlines(keepends=True)[-20:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, log {log}:\n{tail}")
    return log.read_text()


def figures(text):
    """'figure NAME [PORT] VALUE' lines of the report, by name."""
    found = {}
    for match in re.finditer(r"^figure (\S+(?: \S+)?) (\S+)$", text, flags=re.MULTILINE):
        name, value = match.groups()
        try:
            found[name] = float(value)
        except ValueError:
            raise FlowError(f"report figure {name} = {value} is not a number") from None
        if not math.isfinite(found[name]):
            raise FlowError(f"report figure {name} = {value} is not finite")
    return found


def total_power(text):
    """Total power in W from the typical corner's report_power table."""
    totals = re.findall(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+100\.0%", text, flags=re.MULTILINE)
    if len(totals) != 1:
        raise FlowError(f"expected one power table, found {len(totals)}")
    return float(totals[0][3])


def arrivals(found, figure, ports, when=""):
    """Clock to output of each port, from the report's figures of that name."""
    for port in ports:
        if f"{figure} {port}" not in found:
            raise FlowError(f"the report gave no clock to output for {port}{when}")
    return {port: found[f"{figure} {port}"] for port in ports}


def summarise(found):
    """Worst slacks over both corners, and the slowest window output at the slow corner, also with
    the coarse decision at its latest at 55% duty."""
    summary = {}
    for kind in ("setup", "hold"):
        names = [f"{kind}_slack_{corner}_ns" for corner in ("slow", "fast")]
        missing = [name for name in names if name not in found]
        if missing:
            raise FlowError(f"the report gave no {', '.join(missing)}")
        summary.update({name: found[name] for name in names})
        summary[f"{kind}_slack_ns"] = min(found[name] for name in names)
    delays = arrivals(found, "clock_to_output", WINDOW_OUTPUTS)
    summary["sel_clock_to_output_ns"] = max(delays[port] for port in delays if port.startswith("sel"))
    summary["enable_clock_to_output_ns"] = max(delays[port] for port in delays if port.startswith("enable"))
    if "coarse_setup_slack_55_ns" not in found:
        raise FlowError("the report gave no coarse setup slack at 55% duty")
    summary["coarse_setup_slack_55_ns"] = found["coarse_setup_slack_55_ns"]
    late = arrivals(found, "clock_to_output_55", SELECT_OUTPUTS, " at 55% duty")
    summary["sel_clock_to_output_55_ns"] = max(late.values())
    return summary


def route_violations():
    """Detailed-routing violations from the router's metrics, checked against its report."""
    metrics = LOGS / "5_2_route.json"
    report = REPORTS / "5_route_drc.rpt"
    if not metrics.is_file() or not report.is_file():
        raise FlowError("the detailed router left no metrics or no violation report")
    count = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError(f"{metrics} holds no final violation count")
    listed = len(re.findall(r"^violation type", report.read_text(), flags=re.MULTILINE))
    if listed != count:
        raise FlowError(f"the router counted {count} violations but its report lists {listed}")
    return count


def environment():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME does not name the stock OpenROAD flow")
    return flow_home, dict(os.environ, ESPSUB_ROOT=str(ROOT), FLOW_RESULTS=str(RESULTS),
                           FLOW_SDC=str(ROOT / "flow" / "espsub_control.sdc"))


def route():
    """Run the stock flow from an empty build to the routed, filled layout, and write its transistor
    view for the converter's power."""
    flow_home, variables = environment()
    for folder in ("results", "logs", "reports", "objects"):
        shutil.rmtree(WORK / folder, ignore_errors=True)
    VIEW.unlink(missing_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)
    print("flow: synthesis, floorplan, placement, clock tree and routing (log build/flow/flow.log)", flush=True)
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={WORK}",
         "NUM_CORES=2", "finish"], WORK / "flow.log", variables)
    print(run([sys.executable, str(ROOT / "flow" / "spice_view.py"), str(RESULTS / "6_final.v"),
               str(RESULTS / "6_final.spef"), str(CELLS), str(VIEW)], WORK / "spice_view.log").strip())


def report():
    """Time the routed control at both corners and estimate its power."""
    _, variables = environment()
    for name in ("6_final.odb", "6_final.spef"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"{RESULTS / name} is missing; make flow routes the control")
    print("flow: timing the routed control at the slow and fast corners (log build/flow/report.log)", flush=True)
    text = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
               WORK / "report.log", variables)
    summary = summarise(figures(text))
    summary["route_violations"] = route_violations()
    summary["power_uw"] = total_power(text) * 1e6
    for name, value in summary.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")


def main():
    steps = {"route": route, "report": report}
    if len(sys.argv) != 2 or sys.argv[1] not in steps:
        raise FlowError("usage: python3 flow/run.py route|report")
    steps[sys.argv[1]]()

    # Report CPU time
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
