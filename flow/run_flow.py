#!/usr/bin/env python3
"""Run the stock ORFS flow on ps_core and print its routing, timing, derate and power figures."""
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM_DIR = FLOW_HOME / "platforms" / "ihp-sg13g2"
CONFIG = ROOT / "flow" / "config.mk"
FLOW_MINUTES = 30
STA_MINUTES = 5


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log_path, minutes, env=None):
    with open(log_path, "w") as log:
        try:
            result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT, env=env,
                                    timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            fail(f"{command[0]} ran past {minutes} minutes, see {log_path}")
    if result.returncode != 0:
        tail = log_path.read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log_path}")


def route_violations(logs, reports):
    metrics = logs / "5_2_route.json"
    drc_report = reports / "5_route_drc.rpt"
    if not metrics.exists() or not drc_report.exists():
        fail("detailed-route metrics or DRC report missing")
    value = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        fail("detailed-route metrics hold no DRC count")
    listed = len(re.findall(r"^\s*violation type", drc_report.read_text(), re.M))
    if listed != value:
        fail(f"DRC report lists {listed} violations, the metrics {value}")
    return value


def session_derate(sdc_text):
    """Derate factors that the timing session wrote back, keyed by (early|late, cell|net)."""
    factors = {}
    for line in sdc_text.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [word for word in words[1:] if word.startswith("-")]
        numbers = [word for word in words[1:] if not word.startswith("-")]
        if len(numbers) != 1 or ("-early" in flags) == ("-late" in flags):
            fail(f"unparsed derate line: {line}")
        if "-clock" in flags or "-data" in flags or "-rise" in flags or "-fall" in flags:
            fail(f"derate limited to some paths or edges: {line}")
        when = "early" if "-early" in flags else "late"
        kinds = [kind for kind in ("cell", "net") if f"-{kind}_delay" in flags] or ["cell", "net"]
        for kind in kinds:
            factors[(when, kind)] = float(numbers[0])
    missing = {(when, kind) for when in ("early", "late") for kind in ("cell", "net")} - factors.keys()
    if missing:
        fail(f"no derate for {sorted(missing)}")
    return factors


def arrival(text, label):
    block = re.search(rf"^== {label}\n(.*?)(?=^== |\Z)", text, re.M | re.S)
    if not block:
        fail(f"no '{label}' report")
    match = re.search(r"^\s*([-\d.]+)\s+data arrival time", block.group(1), re.M)
    if not match:
        fail(f"no data arrival time in the '{label}' report")
    return float(match.group(1))


def main():
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]) / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if not (FLOW_HOME / "Makefile").exists():
        fail(f"no ORFS flow in {FLOW_HOME}")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")

    # fresh flow run
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    began = time.time()
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"],
        work / "flow.log", FLOW_MINUTES)
    flow_seconds = time.time() - began

    results = work / "results" / "ihp-sg13g2" / "ps_core" / "base"
    logs = work / "logs" / "ihp-sg13g2" / "ps_core" / "base"
    reports = work / "reports" / "ihp-sg13g2" / "ps_core" / "base"
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).exists():
            fail(f"{name} missing")

    # timing session on the routed design
    session_sdc = work / "session.sdc"
    sta_log = work / "timing.log"
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_PLATFORM=str(PLATFORM_DIR),
               FLOW_SESSION_SDC=str(session_sdc))
    run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "2", str(ROOT / "flow" / "report_timing.tcl")],
        sta_log, STA_MINUTES, env)
    text = sta_log.read_text()

    slack = {}
    for corner, check, value in re.findall(r"^slack (slow|fast) (setup|hold) (\S+)$", text, re.M):
        slack[(corner, check)] = float(value)
    if len(slack) != 4:
        fail(f"slack found for {sorted(slack)} only")

    if not session_sdc.exists():
        fail("the timing session wrote no SDC")
    factors = session_derate(session_sdc.read_text())
    derate_pct = min(min(1.0 - factors[("early", kind)], factors[("late", kind)] - 1.0) for kind in ("cell", "net")) * 100

    # The derate must show on the worst register paths as well.
    late_ratio = arrival(text, "late derated") / arrival(text, "late plain")
    early_ratio = arrival(text, "early derated") / arrival(text, "early plain")
    if abs(late_ratio - factors[("late", "cell")]) > 0.002 or abs(early_ratio - factors[("early", "cell")]) > 0.002:
        fail(f"paths moved by {late_ratio:.4f} and {early_ratio:.4f}, not by the derate that the session holds")

    power = re.search(r"^== power\n.*?^Total\s+\S+\s+\S+\s+\S+\s+(\S+)", text, re.M | re.S)
    if not power:
        fail("no total in the power report")

    print(f"flow_seconds = {flow_seconds:.0f}")
    for (corner, check), value in sorted(slack.items()):
        print(f"{check}_slack_{corner}_ns = {value:.3f}")
    print(f"derate_late_measured = {late_ratio:.4f}")
    print(f"derate_early_measured = {early_ratio:.4f}")
    print(f"route_violations = {route_violations(logs, reports)}")
    print(f"setup_slack_ns = {min(slack[('slow', 'setup')], slack[('fast', 'setup')]):.3f}")
    print(f"hold_slack_ns = {min(slack[('slow', 'hold')], slack[('fast', 'hold')]):.3f}")
    print(f"derate_pct = {derate_pct:.2f}")
    print(f"power_mw = {float(power.group(1)) * 1e3:.3f}")


if __name__ == "__main__":
    main()
