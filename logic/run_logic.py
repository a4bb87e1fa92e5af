#!/usr/bin/env python3
"""Compile and run the ps_core benches in Icarus and print their failures and unknown outputs."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "ps_core.sv"
MODEL = ROOT / "model" / "ps_afe.sv"
CASES = ROOT / "tests" / "cases"
RUN_MINUTES = 5


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def simulate(name, sources, work):
    binary = work / f"{name}.vvp"
    log_path = work / f"{name}.log"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(source) for source in sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, file=sys.stderr)
        fail(f"{name} does not compile")
    try:
        result = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, cwd=work,
                                timeout=RUN_MINUTES * 60)
    except subprocess.TimeoutExpired:
        fail(f"{name} ran past {RUN_MINUTES} minutes")
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        fail(f"{name} exited with {result.returncode}, see {log_path}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # self-checking bench with the model
    log = simulate("ps_channel_tb", [RTL, MODEL, CASES / "ps_channel_tb.sv"], work)
    results = re.findall(r"^(\d+) passed, (\d+) failed$", log, re.M)
    if len(results) != 1:
        fail("ps_channel_tb printed no single result line")
    passed, failed = (int(value) for value in results[0])
    if passed == 0:
        fail("ps_channel_tb passed no check")
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line, file=sys.stderr)

    # reset test
    log = simulate("ps_core_reset_tb", [RTL, CASES / "ps_core_reset_tb.sv"], work)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", log, re.M)
    checked = re.findall(r"^checked_outputs = (\d+)$", log, re.M)
    if len(unknown) != 1 or len(checked) != 1 or int(checked[0]) == 0:
        fail("ps_core_reset_tb printed no result")
    for line in log.splitlines():
        if line.startswith("UNKNOWN"):
            print(line, file=sys.stderr)

    print(f"checks_passed = {passed}")
    print(f"failures = {failed}")
    print(f"reset_checks = {checked[0]}")
    print(f"unknown_outputs = {unknown[0]}")


if __name__ == "__main__":
    main()
