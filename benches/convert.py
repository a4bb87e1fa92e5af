"""Runs the convert bench at typical for one capacitance, shows its progress and prints the result."""
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FIGURES = ("cext_pf", "count", "count_eq", "err", "ovf", "t_conv_us", "delay_ns", "tref_us", "vshare_v")

# nominal values of the conversion equation, as in the deck
R_NOM = 150e3
CINT_NOM = 40e-12
VCP_NOM = 2.0
RATIO_NOM = 5.0


def capacitance(text):
    """A SPICE capacitance such as 47p, in farads."""
    match = re.fullmatch(r"([0-9.]+(?:e-?[0-9]+)?)([fpn]?)", text.strip().lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    return float(match.group(1)) * {"f": 1e-15, "p": 1e-12, "n": 1e-9, "": 1.0}[match.group(2)]


def tref_nominal(cext):
    return R_NOM * CINT_NOM * math.log(RATIO_NOM * cext / (cext + CINT_NOM))


def expected_end_us(cext):
    """Simulated time at which the run should end: the 3 us start and two conversions."""
    phases = (60 + 4 + 15 + 4 + 3) * 10e-9
    return (3e-6 + 2 * (phases + tref_nominal(cext) + 50e-9)) * 1e6


def progress(line, elapsed, end_us):
    """One progress line of the deck, with wall time and the share of the run done."""
    simulated, _, state = line.partition(" us simulated, ")
    done = float(simulated)
    return (f"  {elapsed:4.0f} s  {done:5.1f} of about {end_us:.0f} us simulated"
            f" ({min(100, 100 * done / end_us):3.0f} %), {state}")


def parse_result(text):
    """Figures of the convert bench's result line in signoff's output."""
    match = re.search(r"^convert tt[^:]*: (.*)$", text, re.M)
    if not match:
        raise ValueError("no result line")
    figures = {}
    for item in match.group(1).split(", "):
        name, _, value = item.partition("=")
        figures[name.strip()] = value
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise ValueError(f"{', '.join(missing)} missing from the result line")
    try:
        return {name: float(figures[name]) for name in FIGURES}
    except ValueError as error:
        raise ValueError(f"unreadable figure: {error}") from None


def netlist_cells(config):
    """The channel's own cells that run as extracted layout and as schematics."""
    settings = tomllib.loads(config.read_text())
    cells = settings["library"]["cells"]
    drawn = {cell["name"] for cell in settings.get("cell", []) if "layout" in cell}
    return [c for c in cells if c in drawn], [c for c in cells if c not in drawn]


def report(value, elapsed, run_folder, config):
    cext = value["cext_pf"] * 1e-12
    tref_eq = tref_nominal(cext)
    share_eq = VCP_NOM * cext / (cext + CINT_NOM)
    drawn, schematic = netlist_cells(config)
    minutes, seconds = divmod(round(elapsed), 60)
    lines = [
        f"pocketsense at typical, {value['cext_pf']:g} pF behind 500 ohm",
        f"  count        {value['count']:.0f}",
        f"  equation     {value['count_eq']:.1f}  (R 150 kohm, Cint 40 pF, Vcp/Vref 5, and this run's"
        f" {value['delay_ns']:.1f} ns of comparator and shifter delay)",
        f"  Tref         {value['tref_us']:.3f} us from the rdis switch closing to Vint crossing Vref"
        f" (equation {tref_eq * 1e6:.3f} us)",
        f"  share level  {value['vshare_v']:.3f} V on Vint when discharge starts"
        f" (2.0 V x Cext/(Cext + Cint) is {share_eq:.3f} V)",
        f"  err, ovf     {value['err']:.0f}, {value['ovf']:.0f}",
        f"  conversion   {value['t_conv_us']:.2f} us from charge to done",
        f"  extracted    {', '.join(drawn)}",
        f"  schematic    {', '.join(schematic)}, and the kit's pad cell and logic buffers",
        f"  run          {run_folder} ({minutes} min {seconds} s)",
    ]
    return "\n".join(lines)


def main():
    cext = sys.argv[1]
    end_us = expected_end_us(capacitance(cext))
    out = ROOT / "build" / "convert" / f"cext_{cext}"
    log = out.parent / f"cext_{cext}.log"
    run_folder = out / "spec" / "convert" / f"tt_cext_{cext}"
    live_log = run_folder / "run.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    # signoff empties the folder itself, but the log of an earlier run must not be read meanwhile
    shutil.rmtree(out, ignore_errors=True)

    print(f"converting {cext} at typical, one discarded conversion and one counted")
    print(f"  live log   {live_log.relative_to(ROOT)}")
    start = time.monotonic()
    with log.open("w") as output:
        process = subprocess.Popen(
            ["signoff", "sim", "benches/convert.toml", "convert", "--corner", "tt",
             "--at", f"cext={cext}", "--out", str(out)],
            cwd=ROOT, stdout=output, stderr=subprocess.STDOUT)
        seen = 0
        while True:
            finished = process.poll() is not None
            if live_log.exists():
                text = live_log.read_text(errors="replace")
                lines = text[:text.rfind("\n") + 1].splitlines()
                for line in lines[seen:]:
                    if line.startswith("progress: "):
                        elapsed = time.monotonic() - start
                        print(progress(line[len("progress: "):], elapsed, end_us), flush=True)
                seen = len(lines)
            if finished:
                break
            time.sleep(2)
    elapsed = time.monotonic() - start

    text = log.read_text()
    if process.returncode != 0:
        print(text)
        sys.exit(f"convert: signoff sim failed (exit {process.returncode}), see {log}")
    try:
        value = parse_result(text)
    except ValueError as error:
        sys.exit(f"convert: {error} in {log}; see {run_folder}")
    print(report(value, elapsed, run_folder.relative_to(ROOT), ROOT / "signoff" / "pocketsense.toml"))


if __name__ == "__main__":
    main()
