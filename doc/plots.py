#!/usr/bin/env python3
"""Datasheet curves: count against Cext, the comparator's trip, and the buffer's phase margin."""

import argparse
import csv
import re
import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DOC = ROOT / "doc"
PM_CORNERS = "tt,ss_cold,ss_hot,ff_cold"
PM_LIMIT = 55


class PlotError(Exception):
    pass


def read_csv(path, header):
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or [name.strip() for name in rows[0]] != header:
        raise PlotError(f"{path}: header must be {','.join(header)}")
    table = []
    for number, row in enumerate(rows[1:], 2):
        if not row:
            continue
        if len(row) != len(header):
            raise PlotError(f"{path}:{number}: {len(row)} fields, expected {len(header)}")
        table.append(dict(zip(header, (field.strip() for field in row))))
    if not table:
        raise PlotError(f"{path}: no rows")
    return table


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: '{text}' is not a number")
    if not np.isfinite(value):
        raise PlotError(f"{where}: '{text}' is not a number")
    return value


def signoff_sim(config, bench, corners, out, *extra):
    command = ["signoff", "sim", config, *bench.split(), "--corner", corners, "--samples", "0", "-j", "2",
               "--out", str(out), *extra]
    print(" ".join(command))
    result = subprocess.run(command, cwd=ROOT)
    # A missed row still leaves every value, so only runs that wrote nothing count as failed.
    if result.returncode and not (out / "spec").is_dir():
        raise PlotError(f"{' '.join(command)} exited with {result.returncode}")


def footer(fig, text):
    fig.text(0.01, 0.01, text, fontsize=7, color="dimgray")


# count against Cext

def plot_count(linearity, transistor, out):
    model = read_csv(linearity, ["corner", "cext_pf", "count", "count_eq"])
    points = read_csv(transistor, ["corner", "cext_pf", "count"])

    corners = list(dict.fromkeys(row["corner"] for row in model))
    if stray := sorted({row["corner"] for row in points} - set(corners)):
        raise PlotError(f"{transistor}: no model curve for {', '.join(stray)}")

    fig, (axes, residue) = plt.subplots(2, 1, figsize=(6, 5.2), sharex=True,
                                        gridspec_kw={"height_ratios": (3, 1.3)})
    for corner in corners:
        rows = sorted((row for row in model if row["corner"] == corner), key=lambda row: float(row["cext_pf"]))
        cext = [number(row["cext_pf"], linearity) for row in rows]
        count = np.array([number(row["count"], linearity) for row in rows])
        equation = np.array([number(row["count_eq"], linearity) for row in rows])
        line, = axes.plot(cext, count, linewidth=2.5, alpha=0.5, label=f"{corner}, model")
        axes.plot(cext, equation, ":", color="black", linewidth=1, zorder=3)
        residue.plot(cext, count - equation, color=line.get_color(), label=corner)
        measured = [row for row in points if row["corner"] == corner]
        if measured:
            axes.plot([number(row["cext_pf"], transistor) for row in measured],
                      [number(row["count"], transistor) for row in measured], "o", color=line.get_color(),
                      zorder=4, label=f"{corner}, transistors")
    axes.plot([], [], ":", color="black", linewidth=1, label="equation")
    axes.set_ylabel("count")
    axes.grid(True)
    axes.legend(fontsize=7, ncol=2)
    residue.axhline(0, color="black", linewidth=0.8)
    residue.set_ylim(-1.5, 1.5)
    residue.set_xlabel("Cext (pF)")
    residue.set_ylabel("model - equation")
    residue.grid(True)
    footer(fig, f"model: {Path(linearity).name}; transistors: {Path(transistor).name}")
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out, dpi=80)


# trip

def read_trip(folder):
    path = folder / "trip.txt"
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 10 or not np.isfinite(data).all():
        raise PlotError(f"{path}: expected ten finite columns")
    log = (folder / "run.log").read_text(errors="replace")
    figures = dict(re.findall(r"^(\w+) = (\S+)\s*$", log, re.M))
    missing = [name for name in ("tref_us", "vref_v", "comp_ns", "core_ns") if name not in figures]
    if missing:
        raise PlotError(f"{folder / 'run.log'}: no {', '.join(missing)}")
    return data, {name: number(value, folder / "run.log") for name, value in figures.items()
                  if name in ("tref_us", "vref_v", "comp_ns", "core_ns")}


def plot_trip(folder, out):
    data, figures = read_trip(folder)
    time = data[:, 0] * 1e6
    vint, vref, cmp_hv, cmp_core, phase = data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    start = time[np.argmax(phase > phase.max() / 2)]
    cross = start + figures["tref_us"]

    fig, (whole, near) = plt.subplots(1, 2, figsize=(8, 3.4))
    shown = (time > start - 0.5) & (time < cross + 0.5)
    whole.plot(time[shown] - start, vint[shown], label="vint")
    whole.plot(time[shown] - start, vref[shown], label="vref")
    whole.set_xlabel("time from discharge start (us)")
    whole.set_ylabel("vint and vref (V)")
    whole.grid(True)
    whole.legend(fontsize=8)

    # The end phase empties Cint some 60 ns after the trip, so the difference is clipped.
    shown = (time > cross - 0.15) & (time < cross + 0.1)
    offset = (time[shown] - cross) * 1e3
    near.plot(offset, (vint[shown] - vref[shown]) * 1e3, label="vint - vref (mV)")
    near.set_ylim(-15, 15)
    near.set_xlabel("time from crossing (ns)")
    near.set_ylabel("vint - vref (mV)")
    near.grid(True)
    outputs = near.twinx()
    outputs.plot(offset, cmp_hv[shown], color="C2", label="comparator output (V)")
    outputs.plot(offset, cmp_core[shown], color="C3", label="logic input (V)")
    outputs.set_ylabel("comparator and logic input (V)")
    lines = near.get_lines() + outputs.get_lines()
    near.legend(lines, [line.get_label() for line in lines], fontsize=7, loc="lower left")
    footer(fig, f"trip bench at {folder.name}, drawn core extracted: Tref {figures['tref_us']:.3f} us, "
                f"comparator {figures['comp_ns']:.1f} ns, logic input {figures['core_ns']:.1f} ns after the crossing")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=80)


# test pin in the window runs

def plot_atest(root, out):
    sys.path.insert(0, str(ROOT / "tester"))
    import window

    try:
        runs = window.read_group(Path(root), "pin_on", waveform=True)
    except window.RunError as error:
        raise PlotError(str(error))
    # Corners with the same passives give nearly the same discharge, so each later curve is drawn
    # thinner and dashed on top of the earlier ones to keep all five visible.
    fig, axes = plt.subplots(figsize=(7, 3.8))
    styles = [("-", 4.0), ("--", 2.5), ("-", 1.5), (":", 2.5), ("-.", 1.2)]
    for index, run in enumerate(runs):
        time, volts = window.read_waveform(run.folder / "tmode_atest.txt")
        start = window.analyse(time, volts, window.VREF)[-1].t_start
        shown = (time > start - 0.4e-6) & (time < start + run.tref + 0.3e-6)
        style, width = styles[index % len(styles)]
        axes.plot((time[shown] - start) * 1e6, volts[shown], style, linewidth=width,
                  label=f"{run.corner}: count {run.count}, Tref {run.tref * 1e6:.3f} us")
    axes.axhline(window.VREF, color="gray", linestyle=":")
    axes.set_xlabel("time from discharge start (us)")
    axes.set_ylabel("atest (V)")
    axes.grid(True)
    axes.legend(fontsize=7)
    footer(fig, f"tmode_tester runs in {root}/pin_on, drawn core extracted; test pin on, 1 Mohm and 5 pF; "
                f"dotted: {window.VREF:.1f} V")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=80)


# phase margin

MISMATCH_ROWS = {
    "buffer_pm_mismatch_corners": "pm at rest, 2 and 72 pF",
    "buffer_pm_sourcing_mismatch_corners": "pm, 0.2 and 2 mA",
    "buffer_pm_sourcing_path_mismatch_corners": "pmsource, 0.2 and 2 mA",
    "buffer_pm_switch_open_mismatch_corners": "pmopen",
}


def read_pm(folder):
    path = folder / "spec" / "values.csv"
    rows = read_csv(path, ["row", "where", "value", "unit", "netlist"])
    points = []
    for row in rows:
        if row["row"] not in ("buffer_pm", "buffer_pm_sourcing_path", "buffer_pm_sourcing_path_peak", *MISMATCH_ROWS):
            continue
        corner, *settings = row["where"].split()
        conditions = dict(setting.split("=", 1) for setting in settings if "=" in setting)
        if "sample" in settings:
            conditions["sample"] = settings[settings.index("sample") + 1]
        points.append((row["row"], corner, conditions, number(row["value"], path), row["netlist"]))
    if not points:
        raise PlotError(f"{path}: no buffer_pm rows")
    return points


def si(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def plot_pm(folder, out):
    points = read_pm(folder)
    corners = list(dict.fromkeys(corner for _, corner, _, _, _ in points))
    netlists = sorted({netlist for *_, netlist in points})

    fig, (load, current, spread) = plt.subplots(1, 3, figsize=(11, 3.4), sharey=True)
    for index, corner in enumerate(corners):
        color = f"C{index}"
        for rser, style in (("0", "-"), ("500", "--")):
            curve = sorted((si(conditions["cload"]) * 1e12, value) for row, name, conditions, value, _ in points
                           if row == "buffer_pm" and name == corner and conditions["rser"] == rser)
            if not curve:
                raise PlotError(f"no buffer_pm values at {corner} with rser {rser}")
            load.plot(*zip(*curve), style, marker="o", color=color, label=corner if rser == "0" else None)
        for rser, style in (("0", "-"), ("500", "--")):
            curve = sorted((si(conditions["iload"]) * 1e3, value) for row, name, conditions, value, _ in points
                           if row in ("buffer_pm_sourcing_path", "buffer_pm_sourcing_path_peak") and name == corner
                           and float(conditions["rser"]) == float(rser))
            if not curve:
                raise PlotError(f"no buffer_pm_sourcing_path values at {corner} with rser {rser}")
            current.plot(*zip(*curve), style, marker="o", color=color, label=corner if rser == "0" else None)
    for offset, row in enumerate(MISMATCH_ROWS):
        for index, corner in enumerate(corners):
            values = [value for name, where, conditions, value, _ in points
                      if name == row and where == corner and "sample" in conditions]
            if not values:
                raise PlotError(f"no {row} samples at {corner}")
            x = index + (offset - 1.5) * 0.18
            spread.plot([x, x], [min(values), max(values)], color=f"C{index}", linewidth=3)
            spread.plot([x], [min(values)], marker="_", color="k")
    spread.set_xticks(range(len(corners)), corners, fontsize=7)
    spread.set_xlabel("8 mismatch samples, each bar one margin row")
    for axes in (load, current, spread):
        axes.axhline(PM_LIMIT, color="gray", linestyle=":")
        axes.grid(True)
    load.set_xlabel("load on Vcp (pF)")
    load.set_ylabel("phase margin (deg)")
    current.set_xlabel("current sourced through the charge switch (mA)")
    load.legend(fontsize=7)
    current.legend(fontsize=7)
    shown = folder.resolve().relative_to(ROOT) if folder.resolve().is_relative_to(ROOT) else folder
    footer(fig, f"pm, pmsource and pmopen at {', '.join(corners)}, run in {shown}; solid 0 ohm, dashed 500 ohm; "
                f"bars: {', '.join(MISMATCH_ROWS.values())};\nbuffer as "
                f"{' and '.join(netlists)}; dotted: {PM_LIMIT} deg limit")
    fig.tight_layout(rect=(0, 0.04, 1, 1))
    fig.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    plots = parser.add_subparsers(dest="plot", required=True)

    count = plots.add_parser("count", help="count against Cext on the model, with transistor points")
    count.add_argument("transistor", help="CSV with corner,cext_pf,count from transistor runs")
    count.add_argument("--linearity", default=str(ROOT / "build" / "linearity" / "linearity.csv"))
    count.add_argument("--out", default=str(DOC / "count_cext.png"))

    trip = plots.add_parser("trip", help="discharge and comparator trip of a test-mode conversion")
    trip.add_argument("run", nargs="?", help="run folder of the trip bench (default: run it at --corner)")
    trip.add_argument("--corner", default="tt")
    trip.add_argument("--out", default=str(DOC / "trip.png"))

    atest = plots.add_parser("atest", help="test-pin waveforms of the window runs, counted conversion")
    atest.add_argument("root", nargs="?", default=str(ROOT / "build" / "window"), help="output folder of make window")
    atest.add_argument("--out", default=str(DOC / "window_atest.png"))

    margin = plots.add_parser("pm", help="buffer phase margin against load and sourced current")
    margin.add_argument("run", nargs="?", help="signoff sim output folder of the pm bench (default: run it)")
    margin.add_argument("--out", default=str(DOC / "buffer_pm.png"))
    args = parser.parse_args(argv)

    try:
        if args.plot == "count":
            plot_count(args.linearity, args.transistor, args.out)
        elif args.plot == "trip":
            if args.run:
                folder = Path(args.run)
            else:
                out = ROOT / "build" / "plots" / "trip"
                signoff_sim("tester/window.toml", "trip", args.corner, out)
                folder = out / "spec" / "trip" / args.corner
            plot_trip(folder, args.out)
        elif args.plot == "atest":
            plot_atest(args.root, args.out)
        else:
            folder = Path(args.run) if args.run else ROOT / "build" / "plots" / "pm"
            if not args.run:
                signoff_sim("signoff/pocketsense.toml", "pm pmsource pmopen", PM_CORNERS, folder)
            plot_pm(folder, args.out)
    except (PlotError, OSError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
