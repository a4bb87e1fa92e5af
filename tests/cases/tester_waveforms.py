"""Synthetic test-pin records for tester/tref.py: test-mode conversions with known Tref, and garbled copies."""

import numpy as np

CYCLE = 10e-9
STEP = 2e-9


def conversion(time, begin, level, tau, vref, hold=19 * CYCLE, latency=60e-9, share_tau=10e-9):
    """Vint of one conversion starting at begin: charge, gap, share, gap, discharge, end."""
    share = begin + 64 * CYCLE
    start = share + hold
    cross = start + tau * np.log(level / vref)
    dump = cross + latency
    volts = np.zeros_like(time)

    rising = (time >= share) & (time < start)
    volts[rising] = level * (1 - np.exp(-(time[rising] - share) / share_tau))
    falling = (time >= start) & (time < dump)
    volts[falling] = level * np.exp(-(time[falling] - start) / tau)
    emptied = time >= dump
    volts[emptied] = level * np.exp(-(dump - start) / tau) * np.exp(-(time[emptied] - dump) / 5e-9)
    return volts, start, cross + 3 * CYCLE + latency


def record(level=0.8, tau=6e-6, vref=0.4, conversions=2, step=STEP, hold=19 * CYCLE):
    """Time, Vint and the discharge start of each conversion, with a margin after the last."""
    span = conversions * (100 * CYCLE + tau * np.log(level / vref) + 0.2e-6) + 1e-6
    time = np.arange(0, span, step)
    volts = np.zeros_like(time)
    starts = []
    begin = 0.5e-6
    for _ in range(conversions):
        part, start, end = conversion(time, begin, level, tau, vref, hold)
        volts = np.where(time >= begin, part, volts)
        starts.append(start)
        begin = end
    keep = time < begin + 0.3e-6
    return time[keep], volts[keep], starts


def write_wrdata(path, time, volts, cut_last=False):
    """ngspice wrdata layout: time and value pairs for v(atest), v(phs) and v(l_phr)."""
    with open(path, "w") as handle:
        for index, (t, v) in enumerate(zip(time, volts)):
            fields = [t, v, t, 0.0, t, 0.0]
            if cut_last and index == len(time) - 1:
                fields = fields[:3]
            handle.write(" " + "  ".join(f"{x:.10e}" for x in fields) + " \n")


def write_columns(path, time, volts):
    np.savetxt(path, np.column_stack([time, volts]), fmt="%.10e")
