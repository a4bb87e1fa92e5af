#!/usr/bin/env python3
"""Tester's pass window for the test-mode count and Tref, from the runs of `make window`."""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from tref import WaveformError, analyse, read_waveform  # noqa: E402

BENCH = "tmode_tester"
NOMINAL = "tester_tt"
VREF12 = 1.2
VREF = VREF12 / 3

# Tester accuracy. The time guard is one sample of a 100 MS/s digitizer, which covers the
# interpolated crossing and the time base. The threshold guard is the error of the 0.4 V level
# that the tester compares with: 0.1 % of vref12 (0.4 mV at Vref) and 1.5 mV of digitizer
# offset and noise. Each run turns it into time through its own slope at Vref.
TIME_GUARD = 10e-9
THRESHOLD_GUARD = 2e-3

# Mismatch. CI's eight tmode samples at typical gave 0.02 to 0.85 % error, so we take 1 %, or
# the largest deviation of the window's own samples from their nominal run if that is larger.
MISMATCH_GUARD = 0.01

# The synchronised count lands on either side of a clock edge.
COUNT_GUARD = 1

RUN_FOLDERS = {"pin_on": "test pin on", "pin_off": "test pin off", "mismatch": "mismatch, test pin on"}


class RunError(Exception):
    pass


@dataclass
class Run:
    group: str
    corner: str
    count: int
    tref: float = math.nan
    tau: float = math.nan
    level: float = math.nan
    folder: Path = None

    @property
    def tref_guard(self):
        return TIME_GUARD + self.tau * THRESHOLD_GUARD / VREF


def log_figure(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.M)
    if len(values) != 1:
        raise RunError(f"{len(values)} lines '{name} = ...' in the run log")
    try:
        return float(values[0])
    except ValueError:
        raise RunError(f"'{name} = {values[0]}' is not a number")


def read_run(folder, group, waveform):
    log_path = folder / "run.log"
    if not log_path.is_file():
        raise RunError(f"{log_path}: missing")
    log = log_path.read_text(errors="replace")
    try:
        count = log_figure(log, "count")
        flags = log_figure(log, "flags")
    except RunError as error:
        raise RunError(f"{log_path}: {error}")
    if flags != 0 or count != int(count) or not 0 < count < 2047:
        raise RunError(f"{log_path}: count {count} with flags {flags}")
    run = Run(group=group, corner=folder.name, count=int(count), folder=folder)
    if not waveform:
        return run

    # The bench converts twice and counts the second.
    path = folder / "tmode_atest.txt"
    try:
        conversions = analyse(*read_waveform(path), VREF)
    except (WaveformError, OSError) as error:
        raise RunError(f"{path}: {error}")
    if len(conversions) != 2:
        raise RunError(f"{path}: {len(conversions)} conversions, expected 2")
    counted = conversions[-1]
    run.tref, run.tau, run.level = counted.tref, counted.tau, counted.level
    return run


def read_group(root, group, waveform):
    folders = sorted(path for path in (root / group / "spec" / BENCH).glob("*") if path.is_dir())
    if not folders:
        raise RunError(f"{root / group}: no {BENCH} runs")
    return [read_run(folder, group, waveform) for folder in folders]


def span(values, guards, relative):
    """Lowest and highest value, each widened by its own guard and by a share of itself."""
    low = min(value * (1 - relative) - guard for value, guard in zip(values, guards))
    high = max(value * (1 + relative) + guard for value, guard in zip(values, guards))
    return low, high


def count_window(counts, relative):
    low, high = span(counts, [COUNT_GUARD] * len(counts), relative)
    return math.floor(low), math.ceil(high)


def tref_window(runs, relative):
    return span([run.tref for run in runs], [run.tref_guard for run in runs], relative)


def mismatch_share(nominal, samples):
    """Largest deviation of the mismatch samples from the nominal run, as a share of it."""
    drawn = [run for run in samples if "_sample_" in run.corner]
    if not drawn:
        raise RunError("no mismatch samples")
    count = max(abs(run.count - nominal.count) / nominal.count for run in drawn)
    tref = max(abs(run.tref - nominal.tref) / nominal.tref for run in drawn)
    return count, tref


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="output folder of the window runs (build/window)")
    args = parser.parse_args(argv)

    try:
        pin_on = read_group(args.root, "pin_on", waveform=True)
        pin_off = read_group(args.root, "pin_off", waveform=False)
        samples = read_group(args.root, "mismatch", waveform=True)
        nominal = [run for run in pin_on if run.corner == NOMINAL]
        if len(nominal) != 1:
            raise RunError(f"no run at {NOMINAL} with the test pin on")
        sample_count, sample_tref = mismatch_share(nominal[0], samples)
    except RunError as error:
        print(f"window: {error}", file=sys.stderr)
        return 1
    count_share = max(MISMATCH_GUARD, sample_count)
    tref_share = max(MISMATCH_GUARD, sample_tref)
    on_count = count_window([run.count for run in pin_on], count_share)
    off_count = count_window([run.count for run in pin_off], count_share)
    on_tref = tref_window(pin_on, tref_share)

    lines = [
        "# written by tester/window.py from the tmode runs in " + str(args.root),
        "",
        f"{'runs':<22} {'corner':<32} {'count':>6} {'tref_us':>9} {'tau_us':>8} {'level_v':>8} {'guard_ns':>9}",
    ]
    for run in pin_on + pin_off + samples:
        if math.isnan(run.tref):
            lines.append(f"{RUN_FOLDERS[run.group]:<22} {run.corner:<32} {run.count:>6}")
        else:
            lines.append(f"{RUN_FOLDERS[run.group]:<22} {run.corner:<32} {run.count:>6} {run.tref * 1e6:>9.4f} "
                         f"{run.tau * 1e6:>8.4f} {run.level:>8.4f} {run.tref_guard * 1e9:>9.1f}")
    lines += [
        "",
        f"mismatch samples: count within {sample_count * 100:.2f} %, tref within {sample_tref * 100:.2f} % of nominal",
        f"mismatch guard: count {count_share * 100:.2f} %, tref {tref_share * 100:.2f} %",
        f"count guard: {COUNT_GUARD} count; tref guard: {TIME_GUARD * 1e9:.0f} ns and "
        f"{THRESHOLD_GUARD * 1e3:.1f} mV at Vref = {VREF:.4f} V",
        "",
        f"count_pin_off = {off_count[0]} to {off_count[1]}",
        f"count_pin_on = {on_count[0]} to {on_count[1]}",
        f"tref_pin_on_us = {on_tref[0] * 1e6:.3f} to {on_tref[1] * 1e6:.3f}",
    ]
    text = "\n".join(lines) + "\n"
    print(text, end="")
    (args.root / "window.txt").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
