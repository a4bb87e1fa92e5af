import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tester"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import tester_waveforms as waves  # noqa: E402
import window  # noqa: E402
from tref import WaveformError, analyse, read_waveform  # noqa: E402

TREF_SCRIPT = ROOT / "tester" / "tref.py"
WINDOW_SCRIPT = ROOT / "tester" / "window.py"
TOLERANCE = 1e-3


def within(measured, expected, tolerance=TOLERANCE):
    return abs(measured - expected) <= tolerance * abs(expected)


def run_script(*args):
    return subprocess.run([sys.executable, *map(str, args)], capture_output=True, text=True, timeout=60)


# known exponential

@pytest.mark.parametrize("level, tau, vref, step", [
    (0.8, 6e-6, 0.4, 2e-9),
    (0.78, 4.2e-6, 0.4, 2e-9),
    (1.0, 9e-6, 0.3, 2e-9),
    (0.8, 6e-6, 0.4, 10e-9),
])
def test_known_exponential(level, tau, vref, step):
    time, volts, starts = waves.record(level=level, tau=tau, vref=vref, step=step)
    results = analyse(time, volts, vref)

    assert len(results) == 2
    for result, start in zip(results, starts):
        assert within(result.tref, tau * math.log(level / vref))
        assert within(result.tau, tau)
        assert within(result.level, level)
        assert abs(result.t_start - start) < 2e-9


def test_noisy_record_at_digitizer_rate():
    # 0.5 mV rms at 100 MS/s gives about 7 ns rms on the crossing, so 0.5 % is some 3 sigma.
    time, volts, _ = waves.record(step=10e-9)
    volts = volts + np.random.default_rng(1).normal(0, 0.5e-3, len(volts))
    results = analyse(time, volts, 0.4)

    assert len(results) == 2
    for result in results:
        assert within(result.tref, 6e-6 * math.log(2), 5e-3)
        assert within(result.tau, 6e-6, 5e-3)


def test_wrong_answers_fail_the_tolerance():
    level, tau, vref = 0.8, 6e-6, 0.4
    time, volts, starts = waves.record(level=level, tau=tau, vref=vref, conversions=1)
    result = analyse(time, volts, vref)[0]
    expected = tau * math.log(level / vref)
    share = starts[0] - 19 * waves.CYCLE
    rising = share + 10e-9 * math.log(level / (level - vref))

    assert within(result.tref, expected)
    wrong = {
        "tau doubled": 2 * tau * math.log(level / vref),
        "tau halved": tau / 2 * math.log(level / vref),
        "sign flipped": result.t_start - result.t_cross,
        "rising edge for the falling one": result.t_cross - rising,
        "share start for the discharge start": result.t_cross - share,
    }
    for name, value in wrong.items():
        assert not within(value, expected), name


# file formats

def test_wrdata_and_two_columns_read_alike(tmp_path):
    time, volts, _ = waves.record()
    waves.write_wrdata(tmp_path / "wrdata.txt", time, volts)
    waves.write_columns(tmp_path / "plain.txt", time, volts)

    for name in ("wrdata.txt", "plain.txt"):
        read_time, read_volts = read_waveform(tmp_path / name)
        assert np.allclose(read_time, time, rtol=1e-9, atol=0)
        assert np.allclose(read_volts, volts, rtol=1e-9, atol=1e-15)


def test_command_line_prints_each_conversion(tmp_path):
    time, volts, _ = waves.record()
    waves.write_wrdata(tmp_path / "atest.txt", time, volts)
    result = run_script(TREF_SCRIPT, tmp_path / "atest.txt", "--vref", "0.4")

    assert result.returncode == 0, result.stderr
    values = [float(line.split()[4]) for line in result.stdout.splitlines()]
    assert len(values) == 2
    for value in values:
        assert within(value * 1e-6, 6e-6 * math.log(2), 1e-4)


# garbled records, each of which must fail

def garble(kind, time, volts):
    time, volts = time.copy(), volts.copy()
    middle = len(time) // 2
    if kind == "time repeats":
        time[middle] = time[middle - 1]
    elif kind == "time falls":
        time[middle], time[middle + 1] = time[middle + 1], time[middle]
    elif kind == "not a number":
        volts[middle] = np.nan
    elif kind == "ends before the crossing":
        end = np.argmax(time > waves.record()[2][1] + 1e-6)
        time, volts = time[:end], volts[:end]
    elif kind == "no plateau":
        # Each share rise runs straight into the discharge.
        time, volts = waves.record(hold=20e-9)[:2]
    elif kind == "never discharges":
        peak = np.argmax(volts)
        volts[peak:] = volts[peak]
    elif kind == "stays below vref":
        volts *= 0.45
    elif kind == "dump before the crossing":
        volts[(volts > 0.05) & (volts < 0.45)] = 0.0
    return time, volts


GARBLED = {
    "time repeats": "time does not rise",
    "time falls": "time does not rise",
    "not a number": "not a number",
    "ends before the crossing": "record ends",
    "no plateau": "no plateau",
    "never discharges": "record ends",
    "stays below vref": "never rises above Vref",
    "dump before the crossing": "not resolved",
}


@pytest.mark.parametrize("kind", GARBLED)
def test_garbled_waveform_fails(kind, tmp_path):
    time, volts = garble(kind, *waves.record()[:2])
    with pytest.raises(WaveformError, match=GARBLED[kind]):
        analyse(time, volts, 0.4)

    waves.write_wrdata(tmp_path / "atest.txt", time, volts)
    result = run_script(TREF_SCRIPT, tmp_path / "atest.txt", "--vref", "0.4")
    assert result.returncode != 0
    assert result.stderr.startswith("tref: ")


def test_truncated_line_fails(tmp_path):
    time, volts, _ = waves.record()
    waves.write_wrdata(tmp_path / "atest.txt", time, volts, cut_last=True)
    with pytest.raises(WaveformError, match="truncated"):
        read_waveform(tmp_path / "atest.txt")
    assert run_script(TREF_SCRIPT, tmp_path / "atest.txt", "--vref", "0.4").returncode != 0


@pytest.mark.parametrize("text", ["", "time v(atest)\n", " 0 0\n 1e-9 0.1\n 2e-9 x\n", " 0 0 0\n 1e-9 0 0\n"])
def test_unreadable_file_fails(text, tmp_path):
    (tmp_path / "atest.txt").write_text(text)
    with pytest.raises(WaveformError):
        read_waveform(tmp_path / "atest.txt")
    assert run_script(TREF_SCRIPT, tmp_path / "atest.txt", "--vref", "0.4").returncode != 0


def test_missing_file_fails(tmp_path):
    result = run_script(TREF_SCRIPT, tmp_path / "absent.txt", "--vref", "0.4")
    assert result.returncode != 0
    assert "absent.txt" in result.stderr


# pass window

def runs(values):
    return [window.Run(group="pin_on", corner=f"corner_{index}", count=count, tref=tref, tau=tau)
            for index, (count, tref, tau) in enumerate(values)]


CORNERS = [(410, 4.00e-6, 5.9e-6), (287, 2.80e-6, 4.2e-6), (560, 5.50e-6, 8.0e-6)]


def test_window_is_the_same_in_both_orders():
    forward, backward = runs(CORNERS), runs(CORNERS[::-1])

    assert window.count_window([run.count for run in forward], 0.01) == \
        window.count_window([run.count for run in backward], 0.01)
    assert window.tref_window(forward, 0.01) == window.tref_window(backward, 0.01)


def test_window_ends_come_from_the_extreme_runs():
    low, high = window.count_window([410, 287, 560], 0.01)
    assert (low, high) == (math.floor(287 * 0.99 - 1), math.ceil(560 * 1.01 + 1)) == (283, 567)

    low, high = window.tref_window(runs(CORNERS), 0.01)
    guard_fast = 10e-9 + 4.2e-6 * 2e-3 / 0.4
    guard_slow = 10e-9 + 8.0e-6 * 2e-3 / 0.4
    assert low == pytest.approx(2.80e-6 * 0.99 - guard_fast, rel=1e-12)
    assert high == pytest.approx(5.50e-6 * 1.01 + guard_slow, rel=1e-12)
    assert guard_slow > guard_fast


def test_mismatch_share_in_both_orders():
    nominal, *samples = runs([(410, 4.00e-6, 5.9e-6), (415, 4.02e-6, 5.9e-6), (404, 3.99e-6, 5.9e-6)])
    samples[0].corner = "tester_tt_sample_1"
    samples[1].corner = "tester_tt_sample_2"

    forward = window.mismatch_share(nominal, samples)
    backward = window.mismatch_share(nominal, samples[::-1])
    assert forward == backward
    assert forward == pytest.approx((6 / 410, 0.02 / 4.00))


def write_run(folder, count, flags=0, level=0.8, tau=6e-6):
    folder.mkdir(parents=True)
    lines = [f"count = {count}", f"flags = {flags}"] if count is not None else [f"flags = {flags}"]
    (folder / "run.log").write_text("\n".join(["Circuit: tmode", *lines, ""]))
    time, volts, _ = waves.record(level=level, tau=tau)
    waves.write_wrdata(folder / "tmode_atest.txt", time, volts)


def write_window_runs(root):
    corners = {"tester_tt": (410, 6e-6), "tester_ss": (560, 8e-6), "tester_ff": (287, 4.2e-6)}
    for name, (count, tau) in corners.items():
        write_run(root / "pin_on" / "spec" / "tmode_tester" / name, count, tau=tau)
        write_run(root / "pin_off" / "spec" / "tmode_tester" / f"{name}_atest_pin_0.0", count + 50, tau=tau)
    for name, count in [("tester_tt_sample_1", 412), ("tester_tt_sample_2", 409)]:
        write_run(root / "mismatch" / "spec" / "tmode_tester" / name, count)


def test_window_from_run_folders(tmp_path):
    write_window_runs(tmp_path)
    result = run_script(WINDOW_SCRIPT, tmp_path)

    assert result.returncode == 0, result.stderr
    text = (tmp_path / "window.txt").read_text()
    assert text.splitlines()[0].startswith("# written by tester/window.py")
    assert "count_pin_on = 283 to 567" in text
    assert "count_pin_off = 332 to 618" in text
    low, high = window.tref_window(runs([(0, 4.2e-6 * math.log(2), 4.2e-6), (0, 8e-6 * math.log(2), 8e-6)]),
                                   0.01)
    line = next(line for line in text.splitlines() if line.startswith("tref_pin_on_us = "))
    printed = line.split()
    assert float(printed[2]) == pytest.approx(low * 1e6, rel=1e-3)
    assert float(printed[4]) == pytest.approx(high * 1e6, rel=1e-3)


@pytest.mark.parametrize("fault", ["no count", "flags set", "no mismatch runs", "garbled waveform", "no nominal"])
def test_window_fails_on_a_bad_run(fault, tmp_path):
    write_window_runs(tmp_path)
    folder = tmp_path / "pin_on" / "spec" / "tmode_tester" / "tester_ss"
    if fault == "no count":
        (folder / "run.log").write_text("flags = 0\n")
    elif fault == "flags set":
        (folder / "run.log").write_text("count = 560\nflags = 1\n")
    elif fault == "no mismatch runs":
        for path in sorted((tmp_path / "mismatch").rglob("*"), reverse=True):
            path.unlink() if path.is_file() else path.rmdir()
    elif fault == "no nominal":
        (tmp_path / "pin_on" / "spec" / "tmode_tester" / "tester_tt").rename(folder.with_name("tester_typical"))
    elif fault == "garbled waveform":
        lines = (folder / "tmode_atest.txt").read_text().splitlines()
        (folder / "tmode_atest.txt").write_text("\n".join(lines[: len(lines) // 2]) + "\n")

    result = run_script(WINDOW_SCRIPT, tmp_path)
    assert result.returncode != 0
    assert result.stderr.startswith("window: ")
    assert not (tmp_path / "window.txt").exists()
