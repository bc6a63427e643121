#!/usr/bin/env python3
"""Controller through the stock OpenROAD flow"""

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
LIBERTY = FLOW_HOME / "platforms" / "ihp-sg13g2" / "lib"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(RuntimeError):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"can't be read ({error.strerror})") from None


def number(text, what):
    if not re.fullmatch(NUMBER, text) or not math.isfinite(float(text)):
        raise ReportError(f"{what} reads '{text}', not a number")
    return float(text)


def route_violations(text):
    """Violations left by detailed routing, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise ReportError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(count) is not int or count < 0:
        raise ReportError(f"route metrics hold no violation count (read {count!r})")
    return count


def slacks(text):
    """Setup and hold slack (ns) of an OpenSTA report, from its report_worst_slack lines."""
    found = []
    for side in ("max", "min"):
        lines = re.findall(rf"(?m)^worst slack {side} (\S+)\s*$", text)
        if len(lines) != 1:
            raise ReportError(f"{len(lines)} lines of 'worst slack {side}' in the timing report, not one")
        found.append(number(lines[0], f"worst slack {side}"))
    return tuple(found)


def total_power_mw(text):
    """Total power of an OpenSTA report_power, in mW."""
    if "(Watts)" not in text:
        raise ReportError("the power report gives no unit (Watts)")
    rows = re.findall(rf"(?m)^Total((?:\s+\S+){{4}})\s+\S+%\s*$", text)
    if len(rows) != 1:
        raise ReportError(f"{len(rows)} Total rows in the power report, not one")
    return number(rows[0].split()[3], "total power") * 1e3


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode:
        raise ReportError(f"{command[0]} failed with exit status {result.returncode}, see {log}")


def sta(script, liberty, results, report):
    env = dict(os.environ, ILCM_LIBERTY=str(liberty), ILCM_NETLIST=str(results / "6_final.v"),
               ILCM_SPEF=str(results / "6_final.spef"), ILCM_SDC=str(FLOW / "ilcm_ctrl.sdc"))
    for name in ("6_final.v", "6_final.spef"):
        if not (results / name).is_file():
            raise ReportError(f"the flow left no {results / name}")
    run(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / script)], report, env)


def run_flow(folder):
    """Run the stock flow in folder/orfs and time its result; return the route metrics' path."""
    work = folder / "orfs"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results, logs = (work / kind / "ihp-sg13g2" / "ilcm_ctrl" / "base" for kind in ("results", "logs"))

    # Run the flow step by step
    env = dict(os.environ, TMPDIR="/tmp")
    make = ["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    for stage in STAGES:
        start = time.monotonic()
        print(f"flow: {stage}", end="", flush=True)
        run(make + [stage], folder / f"{stage}.log", env)
        print(f", {time.monotonic() - start:.0f} s", flush=True)

    # Time each corner with its own Liberty alone
    for corner, liberty in CORNERS.items():
        print(f"sta: {corner} corner", flush=True)
        sta("corner.tcl", LIBERTY / liberty, results, folder / f"timing_{corner}.rpt")

    # Report the power at typical
    print("sta: power at typical", flush=True)
    sta("power.tcl", LIBERTY / TYPICAL, results, folder / "power.rpt")
    return logs / "5_2_route.json"


def parse(reader, path):
    try:
        return reader(read(path))
    except ReportError as error:
        raise ReportError(f"{path}: {error}") from None


def figures(metrics, folder):
    """Figures from the route metrics and the reports that run_flow leaves in folder."""
    found = {"route_violations": parse(route_violations, metrics)}
    print(f"detailed routing leaves {found['route_violations']} violations", flush=True)

    for corner in CORNERS:
        setup, hold = parse(slacks, folder / f"timing_{corner}.rpt")
        found[f"slack_{corner}_ns"] = min(setup, hold)
        print(f"{corner} corner, 5% derate: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns", flush=True)

    found["logic_power_mw"] = parse(total_power_mw, folder / "power.rpt")
    print(f"locked power at typical {found['logic_power_mw']:.4f} mW, an estimate from the flow's power "
          "report with REF at 100 MHz and cnt_clk held", flush=True)
    return found


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        found = figures(run_flow(folder), folder)
    except ReportError as error:
        sys.exit(f"flow: {error}")
    for name, value in found.items():
        print(f"{name} = {value}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
