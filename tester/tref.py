#!/usr/bin/env python3
"""Tref of each conversion on the analog test pin, from a sampled Vint waveform."""

import argparse
import math
import sys
from dataclasses import dataclass

import numpy as np


class WaveformError(Exception):
    pass


@dataclass
class Discharge:
    level: float
    tau: float
    t_start: float
    t_cross: float
    fit_rms: float

    @property
    def tref(self):
        return self.t_cross - self.t_start


# Vint must stay this close to its peak for PLATEAU_MIN_TIME before the discharge.
PLATEAU_TOL_FRACTION = 0.01
PLATEAU_TOL_MIN = 2e-3
PLATEAU_MIN_TIME = 20e-9

# The fit starts 5 % of the swing below the plateau, clear of the rdis switch's edge.
FIT_START_FRACTION = 0.05
FIT_MIN_POINTS = 5

# rms error of ln(Vint) about the fitted line above which the discharge is no exponential
FIT_RMS_MAX = 0.02

# a new conversion starts only where Vint rises this far above Vref
HYSTERESIS = 20e-3


def read_waveform(path):
    """Time and voltage from ngspice wrdata columns (time, value pairs) or a two-column file."""
    rows = []
    width = None
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if width is None and not rows:
                    continue  # column names, as wrdata writes them with wr_vecnames
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()!r}")
            if width is None:
                width = len(values)
                if width < 2 or width % 2:
                    raise WaveformError(f"{path}:{number}: {width} columns, expected time and value pairs")
            elif len(values) != width:
                raise WaveformError(f"{path}:{number}: {len(values)} columns, expected {width} (truncated record)")
            rows.append(values[:2])
    if not rows:
        raise WaveformError(f"{path}: no samples")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def check_samples(time, volts):
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.ndim != 1 or time.shape != volts.shape:
        raise WaveformError("time and voltage differ in length")
    if len(time) < 2 * FIT_MIN_POINTS:
        raise WaveformError(f"only {len(time)} samples")
    bad = ~np.isfinite(time) | ~np.isfinite(volts)
    if bad.any():
        index = int(np.argmax(bad))
        raise WaveformError(f"sample {index} is not a number (t={time[index]}, v={volts[index]})")
    step = np.diff(time)
    if (step <= 0).any():
        index = int(np.argmax(step <= 0)) + 1
        raise WaveformError(f"time does not rise at sample {index} (t={time[index - 1]} then {time[index]})")
    return time, volts


def crossing(time, volts, index, level):
    """Time at which the segment from sample index-1 to index passes level."""
    t0, t1 = time[index - 1], time[index]
    v0, v1 = volts[index - 1], volts[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def analyse(time, volts, vref):
    """One Discharge for every conversion in the record, in time order.

    A conversion is the share rise, the plateau and the discharge down to the crossing of
    vref. The record must hold each one whole.
    """
    if not vref > 0:
        raise WaveformError(f"Vref must be positive, not {vref}")
    time, volts = check_samples(time, volts)

    if volts[0] > vref:
        raise WaveformError("the record starts above Vref, inside a conversion")
    high = np.flatnonzero(volts > vref + HYSTERESIS)
    if not len(high):
        raise WaveformError(f"Vint never rises above Vref ({vref} V): no plateau and no crossing")

    # A conversion runs from a rise well above Vref to the next sample at or below it. Noise
    # that takes Vint back over Vref near the crossing stays under the hysteresis.
    conversions = []
    rise = high[0]
    while True:
        below = np.flatnonzero(volts[rise:] <= vref)
        if not len(below):
            raise WaveformError(
                f"the record ends at t={time[-1]:.6g} s before Vint falls through Vref ({vref} V)")
        fall = rise + below[0]
        conversions.append(discharge(time, volts, vref, rise, fall))
        later = high[high > fall]
        if not len(later):
            return conversions
        rise = later[0]


def discharge(time, volts, vref, rise, fall):
    # exponential part, from 5 % of the swing below the peak down to the first sample below Vref
    peak_index = rise + int(np.argmax(volts[rise:fall]))
    peak = volts[peak_index]
    top = peak - FIT_START_FRACTION * (peak - vref)
    start = peak_index + int(np.argmax(volts[peak_index:fall] < top))
    if volts[start] >= top:
        raise WaveformError(f"no discharge after the peak at t={time[peak_index]:.6g} s")
    if fall + 1 - start < FIT_MIN_POINTS:
        raise WaveformError(f"only {fall + 1 - start} samples on the discharge at t={time[start]:.6g} s")
    if volts[fall] < vref - FIT_START_FRACTION * (peak - vref):
        raise WaveformError(f"Vint falls from {volts[fall - 1]:.4g} to {volts[fall]:.4g} V in one sample "
                            f"at t={time[fall]:.6g} s, so the crossing is not resolved")
    fit = slice(start, fall + 1)
    slope, offset = np.polyfit(time[fit], np.log(volts[fit]), 1)
    residual = np.log(volts[fit]) - (offset + slope * time[fit])
    rms = float(np.sqrt(np.mean(residual ** 2)))
    if not slope < 0 or rms > FIT_RMS_MAX:
        raise WaveformError(f"the discharge at t={time[start]:.6g} s is no exponential (rms {rms:.3g} in ln V)")

    # plateau, held for PLATEAU_MIN_TIME before the fitted exponential leaves the peak
    tol = max(PLATEAU_TOL_MIN, PLATEAU_TOL_FRACTION * peak)
    t_leave = (math.log(peak) - offset) / slope
    held = (time >= t_leave - PLATEAU_MIN_TIME) & (time <= t_leave)
    if held.sum() < 2 or np.any(np.abs(volts[held] - peak) > tol):
        raise WaveformError(
            f"no plateau before the discharge at t={t_leave:.6g} s: Vint is not held within "
            f"{tol * 1e3:.1f} mV for {PLATEAU_MIN_TIME * 1e9:.0f} ns")
    level = float(np.mean(volts[held]))

    # The discharge starts where the fitted exponential leaves the plateau level.
    t_start = (math.log(level) - offset) / slope
    if not t_leave - PLATEAU_MIN_TIME <= t_start <= time[start]:
        raise WaveformError(f"the fitted discharge leaves the plateau at t={t_start:.6g} s, outside it")

    return Discharge(level=level, tau=float(-1 / slope), t_start=float(t_start),
                     t_cross=float(crossing(time, volts, fall, vref)), fit_rms=rms)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="time and Vint columns (ngspice wrdata, Vint first)")
    parser.add_argument("--vref", type=float, required=True, help="comparator threshold in volts (vref12/3)")
    args = parser.parse_args(argv)

    try:
        results = analyse(*read_waveform(args.waveform), args.vref)
    except (WaveformError, OSError) as error:
        print(f"tref: {error}", file=sys.stderr)
        return 1

    for number, result in enumerate(results, 1):
        print(f"conversion {number}: tref_us = {result.tref * 1e6:.4f}  level_v = {result.level:.4f}  "
              f"tau_us = {result.tau * 1e6:.4f}  start_us = {result.t_start * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
