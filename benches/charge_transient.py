"""Release, crossings, undershoot and push-pull overlap of a charge, from the charge bench's waveforms."""
import math
import os
import sys
from pathlib import Path

import numpy as np

WAVES = "charge_waves.txt"
COLUMNS = ("time", "vcp", "en", "iout", "push", "pull")

# both output devices conduct above this
CONDUCTING = 0.1e-3

# Vcp has to pass this far beyond its settled value for a crossing to count, so that the last
# microvolts of settling and the solver's ripple around the level do not add crossings
CROSS_BAND = 1e-3

# the settled value is read this long before the end of the run, as the deck reads vcp_v
SETTLE_BEFORE_END = 50e-9

# A transient that ngspice stopped early still writes its waveforms, so a run that ends sooner than
# this after the charge is refused.
LEAST_RUN_AFTER_CHARGE = 2e-6

# the string current is the output current at rest over this window before the charge
REST_FROM = 500e-9
REST_TO = 50e-9

# overlap is counted on a uniform grid of this step
GRID = 0.1e-9

MIN_SAMPLES = 50

# a device current whose peak stays under this is taken as missing
LEAST_CURRENT = 1e-6


class WaveformError(Exception):
    pass


def read_waves(path):
    """Columns of the deck's wrdata file (single time scale, with vector names), by COLUMNS."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise WaveformError(f"{path}: empty")
    header, rows = lines[0], lines[1:]
    if len(header) != len(COLUMNS) or header[0] != "time":
        raise WaveformError(f"{path}: header {header}, expected time and {len(COLUMNS) - 1} vectors")
    values = []
    for number, fields in enumerate(rows, 2):
        if len(fields) != len(COLUMNS):
            raise WaveformError(f"{path}:{number}: {len(fields)} columns, expected {len(COLUMNS)}")
        try:
            values.append([float(field) for field in fields])
        except ValueError:
            raise WaveformError(f"{path}:{number}: not a number: {' '.join(fields)!r}") from None
    if len(values) < MIN_SAMPLES:
        raise WaveformError(f"{path}: {len(values)} samples")
    data = np.array(values)
    return {name: data[:, column] for column, name in enumerate(COLUMNS)}


def check(waves):
    arrays = {}
    for name in COLUMNS:
        if name not in waves:
            raise WaveformError(f"no {name} waveform")
        arrays[name] = np.asarray(waves[name], dtype=float)
    length = len(arrays["time"])
    for name, values in arrays.items():
        if values.ndim != 1 or len(values) != length:
            raise WaveformError(f"{name} has {values.size} samples, time has {length}")
        if not np.all(np.isfinite(values)):
            raise WaveformError(f"{name} holds a value that is not finite")
    if length < MIN_SAMPLES:
        raise WaveformError(f"{length} samples")
    # wrdata rounds, so two time points a few fs apart can print alike
    if np.any(np.diff(arrays["time"]) < 0) or arrays["time"][-1] <= arrays["time"][0]:
        raise WaveformError("time does not increase")
    for name in ("push", "pull"):
        if arrays[name].max() < LEAST_CURRENT:
            raise WaveformError(f"{name} current never reaches {LEAST_CURRENT * 1e6:g} uA")
    return arrays


def rising_edge(time, signal):
    """First time the signal rises through half its swing."""
    low, high = signal.min(), signal.max()
    if high - low < 1.0:
        raise WaveformError(f"charge enable swings only {high - low:.3g} V")
    level = (low + high) / 2
    above = signal > level
    if above[0]:
        raise WaveformError("charge enable is high at the start of the run")
    k = int(np.argmax(above))
    return float(np.interp(level, signal[k - 1:k + 1], time[k - 1:k + 1]))


def mean_over(time, values, start, stop):
    """Time-weighted mean between start and stop."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(points, time, values)
    area = np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points))
    return float(area / (stop - start))


def first_fall_below(time, values, level, start):
    """First time at or after start where values fall under level, or None."""
    k0 = int(np.searchsorted(time, start))
    if np.interp(start, time, values) < level:
        return start
    for k in range(max(k0, 1), len(time)):
        if values[k] < level:
            return float(np.interp(level, [values[k], values[k - 1]], [time[k], time[k - 1]]))
    return None


def crossings(values, level, band):
    """How often values cross level, each crossing passing level by more than band."""
    state = 0
    count = 0
    for value in values:
        side = 1 if value > level + band else -1 if value < level - band else 0
        if side and side != state:
            if state:
                count += 1
            state = side
    return count


def overlap_time(time, push, pull, start, stop, threshold=CONDUCTING, step=GRID):
    """Time between start and stop during which both currents exceed threshold."""
    grid = np.arange(start, stop, step)
    both = (np.interp(grid, time, push) > threshold) & (np.interp(grid, time, pull) > threshold)
    return float(np.count_nonzero(both) * step)


def analyse(waves):
    arrays = check(waves)
    time, vcp, iout = arrays["time"], arrays["vcp"], arrays["iout"]
    push, pull = arrays["push"], arrays["pull"]

    t_charge = rising_edge(time, arrays["en"])
    if t_charge - REST_FROM < time[0]:
        raise WaveformError(f"charge at {t_charge * 1e9:.1f} ns leaves no rest before it")
    if time[-1] - t_charge < LEAST_RUN_AFTER_CHARGE:
        raise WaveformError(f"the run ends {(time[-1] - t_charge) * 1e9:.0f} ns after the charge")
    t_settle = time[-1] - SETTLE_BEFORE_END
    v_settle = float(np.interp(t_settle, time, vcp))

    # string current from the output at rest
    i_string = mean_over(time, iout, t_charge - REST_FROM, t_charge - REST_TO)
    if i_string <= 0:
        raise WaveformError(f"output current at rest is {i_string * 1e6:.3g} uA, not a string current")

    # peak of Vcp in the charge
    window = (time >= t_charge) & (time <= t_settle)
    k_peak = int(np.flatnonzero(window)[np.argmax(vcp[window])])
    t_peak = time[k_peak]

    # release: output current under half the string current
    t_fall = first_fall_below(time, iout, i_string / 2, t_peak)
    released = t_fall is not None
    t_release = (t_fall if released else time[-1]) - t_peak

    after = vcp[k_peak:]
    figures = {
        "i_string_ua": i_string * 1e6,
        "t_release_ns": t_release * 1e9,
        "released": int(released),
        "crossings": crossings(after, v_settle, CROSS_BAND),
        "under_mv": max(0.0, v_settle - float(after.min())) * 1e3,
        "overlap_ns": overlap_time(time, push, pull, t_charge, time[-1]) * 1e9,
        "push_rest_ua": mean_over(time, push, t_charge - REST_FROM, t_charge - REST_TO) * 1e6,
        "pull_rest_ua": mean_over(time, pull, t_charge - REST_FROM, t_charge - REST_TO) * 1e6,
        "push_peak_ma": float(push[window].max()) * 1e3,
        "pull_peak_ma": float(pull[window].max()) * 1e3,
        "t_peak_ns": (t_peak - t_charge) * 1e9,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise WaveformError(f"{name} is not finite")
    return figures


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = analyse(read_waves(folder / WAVES))
    except WaveformError as error:
        print(f"charge_transient: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
