#!/usr/bin/env python3
"""model bench: block runs give the ps_afe model's parameters, then the model and the transistors convert one electrode."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model"
T_CLOCK = 10e-9

# parameter name, figure name, scale from SI to the figure's unit
FIGURES = [
    ("r_dis", "r_dis_kohm", 1e-3),
    ("c_int", "c_int_pf", 1e12),
    ("c_test", "c_test_pf", 1e12),
    ("c_pad", "c_pad_ff", 1e15),
    ("c_vint", "c_vint_ff", 1e15),
    ("c_ctest", "c_ctest_ff", 1e15),
    ("vcp_gain", "vcp_gain", 1.0),
    ("vcp_vref", "vcp_vref", 1.0),
    ("r_charge", "r_charge_ohm", 1.0),
    ("r_share", "r_share_ohm", 1.0),
    ("r_test", "r_test_ohm", 1.0),
    ("r_empty", "r_empty_ohm", 1.0),
    ("t_shift_ns", "t_shift_ns", 1.0),
    ("t_cmp_ns", "t_cmp_ns", 1.0),
]


class BenchError(Exception):
    pass


def render(deck, run_dir, params=None):
    text = (MODEL / deck).read_text()
    text = text.replace("$SIGNOFF_HEADER", os.environ["SIGNOFF_HEADER"])
    text = text.replace("$SIGNOFF_NETLIST", os.environ["SIGNOFF_NETLIST"])
    text = text.replace("$ROOT", str(ROOT))
    for name, value in (params or {}).items():
        text, found = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value:.6g}", text, flags=re.M)
        if found != 1:
            raise BenchError(f"{deck} has no .param {name}")
    path = run_dir / deck
    path.write_text(text)
    return path


def ngspice(deck, run_dir):
    log = deck.with_suffix(".log")
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, stdout=out,
                                stderr=subprocess.STDOUT, timeout=600)
    text = log.read_text()
    trouble = re.search(r"^.*(ERROR|[Ee]rror:|[Tt]imestep too small|aborted|no such vector).*$", text, re.M)
    if result.returncode != 0 or trouble:
        reason = trouble.group(0) if trouble else f"exit status {result.returncode}"
        raise BenchError(f"{deck.name} failed: {reason}")
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        figures[name] = float(value)
    return figures


def read_columns(path):
    """Vectors written by wrdata, one (scale, value) pair of columns each."""
    rows = []
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            rows.append([float(field) for field in line.split()])
    if not rows or len(rows[0]) % 2:
        raise BenchError(f"{path} holds no wrdata columns")
    columns = list(zip(*rows))
    return [list(columns[0])] + [list(columns[k]) for k in range(1, len(columns), 2)]


def interpolate(x, y, x0):
    for k in range(1, len(x)):
        if (x[k - 1] - x0) * (x[k] - x0) <= 0 and x[k] != x[k - 1]:
            return y[k - 1] + (y[k] - y[k - 1]) * (x0 - x[k - 1]) / (x[k] - x[k - 1])
    raise BenchError(f"{x0:.4g} lies outside {x[0]:.4g} to {x[-1]:.4g}")


def integral(x, y, low, high):
    """Trapezoidal integral of y over x from low to high, x rising."""
    points = [(low, interpolate(x, y, low))]
    points += [(a, b) for a, b in zip(x, y) if low < a < high]
    points.append((high, interpolate(x, y, high)))
    return sum((x2 - x1) * (y1 + y2) / 2 for (x1, y1), (x2, y2) in zip(points, points[1:]))


def effective_r(volts, amps, v_low, v_high):
    """Resistance that gives the same discharge time from v_high to v_low as the measured I(V)."""
    ohms_per_volt = [1 / a for a in amps]
    return integral(volts, ohms_per_volt, v_low, v_high) / math.log(v_high / v_low)


def ramp_charge(time, volts, amps):
    """Charge into a node against its voltage, over the rising ramp."""
    start = next(k for k, v in enumerate(volts) if v > volts[0] + 1e-3) - 1
    end = max(range(len(volts)), key=lambda k: volts[k])
    charge = [0.0]
    for k in range(start + 1, end + 1):
        charge.append(charge[-1] + (time[k] - time[k - 1]) * (amps[k] + amps[k - 1]) / 2)
    return volts[start:end + 1], charge


def mean_cap(volts, charge, v_low, v_high):
    return abs(interpolate(volts, charge, v_high) - interpolate(volts, charge, v_low)) / (v_high - v_low)


def share_level(p, cext):
    vcp = p["vcp_gain"] * 1.2
    c_source = cext + p["c_pad"]
    return vcp * c_source / (c_source + p["c_int"] + p["c_vint"])


def tref_equation(p, cext):
    c_source = cext + p["c_pad"]
    c_vint = p["c_int"] + p["c_vint"]
    return p["r_dis"] * c_vint * math.log(p["vcp_vref"] * c_source / (c_source + c_vint))


def count_equation(p, cext):
    """Counts of the conversion equation with the corner's parameters and delays.

    The counter runs on for the two synchroniser cycles after cmp falls, and ps_core takes them
    off, so the count it latches is this figure rounded down.
    """
    delay = (p["t_shift_ns"] + p["t_cmp_ns"]) * 1e-9
    return (tref_equation(p, cext) + delay) / T_CLOCK


def read_params(path):
    params = {}
    for line in Path(path).read_text().split("\n"):
        if line.strip():
            name, value = (field.strip() for field in line.split("="))
            params[name] = float(value)
    missing = [name for name, _, _ in FIGURES if name not in params]
    if missing:
        raise BenchError(f"{path} lacks {', '.join(missing)}")
    return params


def run_model(params, run_dir, cext_from_pf, cext_to_pf, cext_step_pf=1.0):
    """ps_core and the ps_afe model in Icarus; one row for each electrode capacitance."""
    binary = run_dir / "model_tb.vvp"
    sources = [ROOT / "rtl" / "ps_core.sv", MODEL / "ps_afe.sv", MODEL / "ps_afe_tb.sv"]
    subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(s) for s in sources], check=True)
    plusargs = [f"+{name}={value:.9g}" for name, value in params.items()]
    plusargs += [f"+cext_from_pf={cext_from_pf}", f"+cext_to_pf={cext_to_pf}", f"+cext_step_pf={cext_step_pf}"]
    result = subprocess.run(["vvp", "-n", str(binary)] + plusargs, capture_output=True, text=True,
                            timeout=600, check=True)
    rows = []
    for line in result.stdout.split("\n"):
        if line.startswith("cext_pf"):
            fields = dict(re.findall(r"(\w+) = (\S+)", line))
            rows.append({name: float(value) for name, value in fields.items()})
    expected = int(round((cext_to_pf - cext_from_pf) / cext_step_pf)) + 1
    if len(rows) != expected:
        raise BenchError(f"the model printed {len(rows)} conversions, not {expected}:\n{result.stdout}")
    for row in rows:
        if row["err"] or row["ovf"] or row["tref_us"] <= 0:
            raise BenchError(f"the model did not convert {row['cext_pf']} pF: {row}")
    return rows


def block_params(run_dir, cext):
    # resistances over the signal range
    figures = ngspice(render("blocks_dc.sp", run_dir), run_dir)
    sweep, i_path, r_charge, r_share, r_test_charge, r_test_share, r_empty = read_columns(run_dir / "blocks_dc.txt")
    nominal = {"vcp_gain": 5 / 3, "c_pad": 1e-12, "c_int": 40e-12, "c_vint": 0.3e-12}
    v_share = share_level(nominal, cext)
    r_estimate = effective_r(sweep, i_path, 0.4, v_share)
    tref_estimate = r_estimate * 44e-12 * math.log(5 * cext / (cext + 44e-12))

    # ratios, capacitances and delays
    figures.update(ngspice(render("blocks.sp", run_dir, {
        "vshare": v_share,
        "tstop": 6.1e-6 + 1.3 * tref_estimate + 0.3e-6,
    }), run_dir))
    time, ramp, i_pad, i_vint, i_ctest, i_cint, i_ctest_cap = read_columns(run_dir / "blocks_ramp.txt")
    for name in ("vcp_v", "vref_v", "t_shift_ns", "t_cmp_ns"):
        if name not in figures:
            raise BenchError(f"blocks.sp printed no {name}")

    p = {
        "vcp_gain": figures["vcp_v"] / 1.2,
        "vcp_vref": figures["vcp_v"] / figures["vref_v"],
        "t_shift_ns": figures["t_shift_ns"],
        "t_cmp_ns": figures["t_cmp_ns"],
        "c_pad": 1e-12, "c_int": 40e-12, "c_vint": 0.3e-12,
    }
    vcp = figures["vcp_v"]
    vref = figures["vref_v"]

    # Node capacitances are taken over the range that each node swings at this Cext: the pad from the
    # share level to Vcp, vint and Cint from Vref to the share level, so the share level is iterated.
    charges = {name: ramp_charge(time, ramp, amps) for name, amps in
               [("pad", i_pad), ("vint", i_vint), ("ctest", i_ctest), ("cint", i_cint), ("ctest_cap", i_ctest_cap)]}
    for _ in range(4):
        v_share = share_level(p, cext)
        p["c_pad"] = mean_cap(*charges["pad"], v_share, vcp)
        p["c_vint"] = mean_cap(*charges["vint"], vref, v_share)
        p["c_int"] = mean_cap(*charges["cint"], vref, v_share)
    v_test = vcp * 30e-12 / 70e-12
    p["c_ctest"] = mean_cap(*charges["ctest"], v_test, vcp)
    p["c_test"] = mean_cap(*charges["ctest_cap"], v_test, vcp)
    p["r_dis"] = effective_r(sweep, i_path, vref, v_share)
    p["r_charge"] = interpolate(sweep, r_charge, vcp)
    p["r_share"] = interpolate(sweep, r_share, v_share)
    p["r_test"] = max(interpolate(sweep, r_test_charge, vcp), interpolate(sweep, r_test_share, v_test))
    p["r_empty"] = r_empty[0]
    return p


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cext-pf", type=float, default=30.0, help="electrode capacitance of the comparison")
    args = parser.parse_args()
    cext = args.cext_pf * 1e-12
    run_dir = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddd = float(os.environ["SIGNOFF_VDDD"])

    params = block_params(run_dir, cext)
    with open(run_dir / "params.txt", "w") as out:
        for name, value in params.items():
            out.write(f"{name} = {value:.9g}\n")

    # transistors
    tref_estimate = tref_equation(params, cext)
    hot = float(os.environ["SIGNOFF_TEMP"]) > 100
    transistors = ngspice(render("share.sp", run_dir, {
        "cext": cext,
        "v0": 0.2 if hot else 0.0,
        "tstop": 3.83e-6 + 1.2 * tref_estimate + 0.3e-6,
    }), run_dir)
    if "tref_transistor_us" not in transistors:
        raise BenchError("share.sp printed no Tref")

    # model
    model = run_model({**params, "vdda": vdd, "vddd": vddd}, run_dir, args.cext_pf, args.cext_pf)[0]

    tref_model = model["tref_us"]
    tref_transistor = transistors["tref_transistor_us"]
    print(f"tref_err_pct = {abs(tref_model - tref_transistor) / tref_transistor * 100:.4f}")
    print(f"tref_model_us = {tref_model:.5f}")
    print(f"tref_transistor_us = {tref_transistor:.5f}")
    print(f"tref_equation_us = {tref_equation(params, cext) * 1e6:.5f}")
    print(f"vshare_model_mv = {model['vshare_v'] * 1e3:.2f}")
    print(f"vshare_transistor_mv = {transistors['vshare_transistor_v'] * 1e3:.2f}")
    print(f"count_model = {model['count']:.0f}")
    print(f"count_equation = {count_equation(params, cext):.2f}")
    for name, figure, scale in FIGURES:
        print(f"{figure} = {params[name] * scale:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, subprocess.CalledProcessError, subprocess.TimeoutExpired, KeyError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
