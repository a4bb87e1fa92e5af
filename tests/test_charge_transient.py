import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import charge_transient as ct  # noqa: E402

SCRIPT = ROOT / "benches" / "charge_transient.py"

T_CHARGE = 1e-6
T_PEAK = 1.17e-6
T_END = 3.95e-6
V_SET = 1.984
I_STRING = 80e-6


def record(vcp=None, iout=None, push=None, pull=None):
    """A charge on an uneven time grid: enable at 1 us, flat rest before it, each waveform replaceable."""
    time = np.unique(np.concatenate([
        np.linspace(0, T_END, 4000),
        np.linspace(T_CHARGE - 2e-9, T_CHARGE + 2e-9, 41),
        np.linspace(T_CHARGE, T_PEAK + 300e-9, 4701),
    ]))
    en = np.interp(time, [0, T_CHARGE - 0.5e-9, T_CHARGE + 0.5e-9, T_END], [0, 0, 3.3, 3.3])
    waves = {
        "time": time,
        "vcp": np.full_like(time, V_SET) if vcp is None else vcp(time),
        "en": en,
        "iout": np.full_like(time, I_STRING) if iout is None else iout(time),
        "push": np.full_like(time, 50e-6) if push is None else push(time),
        "pull": np.full_like(time, 50e-6) if pull is None else pull(time),
    }
    return waves


def hump(height, at=T_PEAK, width=20e-9):
    """Vcp with one smooth hump over the settled value."""
    return lambda time: V_SET + height * np.exp(-((time - at) / width) ** 2)


def ring(amplitude, tau, period):
    """Vcp that peaks at T_PEAK and rings down about the settled value."""
    def vcp(time):
        after = np.clip(time - T_PEAK, 0, None)
        ringing = amplitude * np.exp(-after / tau) * np.cos(2 * np.pi * after / period)
        return np.where(time < T_PEAK, V_SET + amplitude * np.exp(-((time - T_PEAK) / 20e-9) ** 2), V_SET + ringing)
    return vcp


def falling_current(peak, fall_time):
    """Output current at rest, up to peak at T_PEAK, then a linear fall to zero over fall_time, then rest."""
    def iout(time):
        points = [0, T_CHARGE, T_PEAK, T_PEAK + fall_time, T_PEAK + fall_time + 200e-9, T_END]
        return np.interp(time, points, [I_STRING, I_STRING, peak, 0, I_STRING, I_STRING])
    return iout


def pulse(start, stop, high=0.5e-3, low=20e-6):
    return lambda time: np.where((time >= start) & (time < stop), high, low)


def write(path, waves):
    names = ("time", "v(vcp)", "v(en)", "i(vout)", "push", "pull")
    data = np.column_stack([waves[name] for name in ct.COLUMNS])
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# known answers

def test_string_current_and_peak_time():
    figures = ct.analyse(record(vcp=hump(0.06), iout=falling_current(1e-3, 100e-9)))
    assert figures["i_string_ua"] == pytest.approx(80, rel=1e-3)
    assert figures["t_peak_ns"] == pytest.approx(170, abs=0.2)


@pytest.mark.parametrize("fall_time", [20e-9, 100e-9, 400e-9])
def test_release_time_of_a_linear_fall(fall_time):
    # from 1 mA to 0 linearly: half the string current, 40 uA, is 96 % of the way down
    figures = ct.analyse(record(vcp=hump(0.06), iout=falling_current(1e-3, fall_time)))
    assert figures["released"] == 1
    assert figures["t_release_ns"] == pytest.approx(0.96 * fall_time * 1e9, abs=0.3)


def test_release_at_once_when_the_current_is_already_low():
    def iout(time):
        return np.where(time < T_PEAK - 5e-9, I_STRING, 10e-6)
    figures = ct.analyse(record(vcp=hump(0.06), iout=iout))
    assert figures["t_release_ns"] == 0


def test_release_that_never_comes_runs_to_the_end():
    # the current falls only to 60 uA, as the released buffer does behind 500 ohm
    def iout(time):
        return np.interp(time, [0, T_CHARGE, T_PEAK, T_PEAK + 100e-9, T_END],
                         [I_STRING, I_STRING, 0.4e-3, 60e-6, 60e-6])
    figures = ct.analyse(record(vcp=hump(0.06), iout=iout))
    assert figures["released"] == 0
    assert figures["t_release_ns"] == pytest.approx((T_END - T_PEAK) * 1e9, abs=0.1)


def test_no_crossing_and_no_undershoot_for_a_hump():
    figures = ct.analyse(record(vcp=hump(0.06)))
    assert figures["crossings"] == 0
    assert figures["under_mv"] == 0


@pytest.mark.parametrize("amplitude, expected", [(0.05, 7), (0.004, 2)])
def test_crossings_of_a_ringing_vcp(amplitude, expected):
    # The ring decays by e each period, so its extremes fall as exp(-k/2): from 50 mV the seventh,
    # 1.5 mV, is the last beyond the 1 mV band, and from 4 mV the second, 1.5 mV. The first trough
    # lies 0.4748 periods after the peak at 0.6142 of the amplitude.
    period = 40e-9
    figures = ct.analyse(record(vcp=ring(amplitude, period, period)))
    assert figures["crossings"] == expected
    assert figures["under_mv"] == pytest.approx(0.6142 * amplitude * 1e3, rel=2e-3)


def test_small_ripple_about_the_level_is_no_crossing():
    def vcp(time):
        ripple = (time > T_PEAK + 100e-9) & (time < 3e-6)
        return hump(0.06)(time) + np.where(ripple, 0.5e-3 * np.sin(2 * np.pi * time / 20e-9), 0)
    figures = ct.analyse(record(vcp=vcp))
    assert figures["crossings"] == 0
    assert figures["under_mv"] == pytest.approx(0.5, abs=0.02)


def test_undershoot_depth():
    def vcp(time):
        return hump(0.06)(time) - 0.012 * np.exp(-((time - T_PEAK - 80e-9) / 30e-9) ** 2)
    figures = ct.analyse(record(vcp=vcp))
    assert figures["under_mv"] == pytest.approx(12, abs=0.05)
    assert figures["crossings"] == 1


@pytest.mark.parametrize("push, pull, expected", [
    ((1.05e-6, 1.08e-6), (1.07e-6, 1.10e-6), 10),
    ((1.07e-6, 1.10e-6), (1.05e-6, 1.08e-6), 10),
    ((1.05e-6, 1.06e-6), (1.07e-6, 1.10e-6), 0),
    ((1.05e-6, 1.25e-6), (1.10e-6, 1.14e-6), 40),
])
def test_overlap_of_push_and_pull(push, pull, expected):
    figures = ct.analyse(record(vcp=hump(0.06), push=pulse(*push), pull=pulse(*pull)))
    assert figures["overlap_ns"] == pytest.approx(expected, abs=0.3)


def test_overlap_ignores_currents_under_the_threshold():
    figures = ct.analyse(record(push=pulse(1.05e-6, 1.2e-6, high=90e-6), pull=pulse(1.05e-6, 1.2e-6)))
    assert figures["overlap_ns"] == 0


def test_overlap_counts_both_devices_at_rest_over_the_whole_charge():
    figures = ct.analyse(record(push=lambda t: np.full_like(t, 0.2e-3), pull=lambda t: np.full_like(t, 0.15e-3)))
    assert figures["overlap_ns"] == pytest.approx((T_END - T_CHARGE) * 1e9, abs=0.3)
    assert figures["push_rest_ua"] == pytest.approx(200)
    assert figures["pull_rest_ua"] == pytest.approx(150)


@pytest.mark.parametrize("first, second", [(0.09, 0.05), (0.05, 0.09)])
def test_peak_is_the_higher_hump_in_either_order(first, second):
    def vcp(time):
        return V_SET + first * np.exp(-((time - 1.12e-6) / 10e-9) ** 2) + second * np.exp(-((time - 1.3e-6) / 10e-9) ** 2)
    figures = ct.analyse(record(vcp=vcp))
    assert figures["t_peak_ns"] == pytest.approx(120 if first > second else 300, abs=0.5)


# missing and garbled input

def test_missing_file_fails(tmp_path):
    with pytest.raises(ct.WaveformError):
        ct.read_waves(tmp_path / ct.WAVES)
    assert ct.main(["charge_transient.py", str(tmp_path)]) == 1


def test_round_trip_through_a_file(tmp_path):
    waves = record(vcp=hump(0.06), iout=falling_current(1e-3, 100e-9))
    write(tmp_path / ct.WAVES, waves)
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path)], capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["t_release_ns"]) == pytest.approx(96, abs=0.3)
    assert float(printed["i_string_ua"]) == pytest.approx(80, rel=1e-3)


def test_garbled_value_fails(tmp_path):
    write(tmp_path / ct.WAVES, record())
    lines = (tmp_path / ct.WAVES).read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    (tmp_path / ct.WAVES).write_text("\n".join(lines) + "\n")
    with pytest.raises(ct.WaveformError, match="not a number"):
        ct.read_waves(tmp_path / ct.WAVES)


def test_truncated_row_fails(tmp_path):
    write(tmp_path / ct.WAVES, record())
    text = (tmp_path / ct.WAVES).read_text().splitlines()
    text[-1] = " ".join(text[-1].split()[:4])
    (tmp_path / ct.WAVES).write_text("\n".join(text) + "\n")
    with pytest.raises(ct.WaveformError, match="columns"):
        ct.read_waves(tmp_path / ct.WAVES)


def test_missing_vector_in_header_fails(tmp_path):
    waves = record()
    data = np.column_stack([waves[name] for name in ct.COLUMNS[:-1]])
    lines = ["time v(vcp) v(en) i(vout) push"] + [" ".join(f"{value:.8e}" for value in row) for row in data]
    (tmp_path / ct.WAVES).write_text("\n".join(lines) + "\n")
    with pytest.raises(ct.WaveformError, match="header"):
        ct.read_waves(tmp_path / ct.WAVES)


@pytest.mark.parametrize("name", ["push", "pull"])
def test_zero_device_current_fails(name):
    waves = record()
    waves[name] = np.zeros_like(waves["time"])
    with pytest.raises(ct.WaveformError, match=name):
        ct.analyse(waves)


@pytest.mark.parametrize("name", ["push", "pull"])
def test_reversed_device_current_fails(name):
    waves = record(push=pulse(1.05e-6, 1.1e-6), pull=pulse(1.05e-6, 1.1e-6))
    waves[name] = -waves[name]
    with pytest.raises(ct.WaveformError, match=name):
        ct.analyse(waves)


@pytest.mark.parametrize("name", ["vcp", "iout", "push", "pull"])
def test_value_that_is_not_finite_fails(name):
    waves = record()
    waves[name][500] = np.nan
    with pytest.raises(ct.WaveformError, match="finite"):
        ct.analyse(waves)


def test_enable_that_never_rises_fails():
    waves = record()
    waves["en"] = np.zeros_like(waves["time"])
    with pytest.raises(ct.WaveformError, match="enable"):
        ct.analyse(waves)


def test_output_current_that_is_not_a_string_current_fails():
    waves = record(iout=lambda t: np.full_like(t, -80e-6))
    with pytest.raises(ct.WaveformError, match="at rest"):
        ct.analyse(waves)


def test_run_stopped_early_fails():
    waves = record()
    keep = waves["time"] < T_CHARGE + 1.5e-6
    waves = {name: values[keep] for name, values in waves.items()}
    with pytest.raises(ct.WaveformError, match="ends"):
        ct.analyse(waves)


def test_time_that_does_not_increase_fails():
    waves = record()
    waves["time"][200] = waves["time"][198]
    with pytest.raises(ct.WaveformError, match="increase"):
        ct.analyse(waves)
