"""Prints the result of `make convert` from signoff's output of the convert bench."""
import re
import sys
from pathlib import Path

out = Path(sys.argv[1])
log = out.parent / (out.name + ".log")
text = log.read_text()
match = re.search(r"^convert tt[^:]*: (.*)$", text, re.M)
if not match:
    sys.exit(f"convert: no result in {log}; the simulation failed, see {out}/spec/convert/")
figures = dict(item.split("=") for item in match.group(1).split(", "))
try:
    value = {name: float(figures[name]) for name in
             ("cext_pf", "count", "count_eq", "err", "ovf", "t_conv_us", "delay_ns")}
except KeyError as missing:
    sys.exit(f"convert: {missing} missing from the result line in {log}")

print(f"pocketsense at typical, {value['cext_pf']:g} pF behind 500 ohm, drawn core extracted")
print(f"  count       {value['count']:.0f}")
print(f"  equation    {value['count_eq']:.1f}  (R 150 kohm, Cint 40 pF, Vcp/Vref 5,"
      f" and this run's {value['delay_ns']:.1f} ns of comparator and shifter delay)")
print(f"  err, ovf    {value['err']:.0f}, {value['ovf']:.0f}")
print(f"  conversion  {value['t_conv_us']:.2f} us from charge to done")
runs = sorted((out / "spec" / "convert").glob("tt*"))
print(f"  log         {runs[-1] if runs else out}")
