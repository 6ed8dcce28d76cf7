#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INPUTS = ROOT / "flow"
WORK = ROOT / "build" / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "onez_seq"


class FlowError(Exception):
    pass


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file() or not (home / "platforms" / PLATFORM / "config.mk").is_file():
        raise FlowError(f"the OpenROAD flow scripts with the {PLATFORM} platform are not in {home} (set FLOW_HOME)")
    for tool in ("make", "openroad", "yosys", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not installed, and the flow needs it")
    return home


def run(command, log, env):
    with open(log, "w") as out:
        status = subprocess.run(command, cwd=ROOT, env=env, stdout=out, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise FlowError(f"{command[0]} stopped with status {status} (log {log})")


def router_violations(logs, reports):
    log = (logs / "5_2_route.log").read_text(errors="replace")
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    report = reports / "5_route_drc.rpt"
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    listed = report.read_text(errors="replace").count("violation type:")
    if listed != int(counts[-1]):
        raise FlowError(f"the router's log gives {counts[-1]} violations and its report lists {listed}")
    return listed


def drc_violations(report, log):
    if not report.is_file():
        raise FlowError(f"{report} is missing")
    items = ElementTree.parse(report).getroot().find("items")
    if items is None:
        raise FlowError(f"{report} has no item list")
    total = re.search(r"^Number of DRC errors: (\d+)", log.read_text(errors="replace"), re.M)
    if total is None:
        raise FlowError(f"{log} gives no DRC error count")
    listed = len(items.findall("item"))
    if listed != int(total.group(1)):
        raise FlowError(f"the DRC log gives {total.group(1)} errors and its report lists {listed}")
    return listed


def worst_slacks(log):
    text = log.read_text(errors="replace")
    slacks = {}
    for corner in ("slow", "fast"):
        for delay, check in (("max", "setup"), ("min", "hold")):
            table = re.search(rf"^worst slack by group, {corner} {delay}\n(.*?)(?:\n\s*\n|\Z)", text, re.M | re.S)
            groups = re.findall(r"^(\S+)\s+(-?\d+\.\d+)\s*$", table.group(1), re.M) if table else []
            if "clk" not in dict(groups):
                raise FlowError(f"no {check} slack of clock clk at the {corner} corner in {log}")
            slacks[corner, check] = min(float(value) for _, value in groups)
    return slacks


def main():
    home = flow_home()
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # the caller's make variables must not reach the flow's own make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    env["FLOW_HOME"] = str(home)

    run(["make", "-C", str(home), f"DESIGN_CONFIG={INPUTS / 'config.mk'}", f"WORK_HOME={WORK}",
         "NUM_CORES=1", "finish"], WORK / "make.log", env)

    results = WORK / "results" / PLATFORM / DESIGN / "base"
    reports = WORK / "reports" / PLATFORM / DESIGN / "base"
    logs = WORK / "logs" / PLATFORM / DESIGN / "base"
    for name in ("6_final.gds", "6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow wrote no {name}")

    # the kit's minimal deck without its density rules, which hold for the whole chip
    drc_report = WORK / "drc.lyrdb"
    drc_log = WORK / "drc.log"
    run(["klayout", "-b", "-r", str(home / "platforms" / PLATFORM / "drc" / "sg13g2_minimal.lydrc"),
         "-rd", f"in_gds={results / '6_final.gds'}", "-rd", f"report_file={drc_report}",
         "-rd", "densityRules=false", "-rd", "threads=1"], drc_log, env)

    timing_log = WORK / "timing.log"
    env["FLOW_RESULTS"] = str(results)
    env["FLOW_SDC"] = str(INPUTS / "onez_seq.sdc")
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(INPUTS / "timing.tcl")],
        timing_log, env)

    router = router_violations(logs, reports)
    drc = drc_violations(drc_report, drc_log)
    slacks = worst_slacks(timing_log)

    print(f"router_violations = {router}")
    print(f"drc_violations = {drc}")
    print(f"route_violations = {router + drc}")
    for corner in ("slow", "fast"):
        for check in ("setup", "hold"):
            print(f"{check}_{corner}_ns = {slacks[corner, check]:.4f}")
        print(f"slack_{corner}_ns = {min(slacks[corner, 'setup'], slacks[corner, 'hold']):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ElementTree.ParseError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
