import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import bench  # noqa: E402
import linearity  # noqa: E402

# near the model bench's figures at tt, with switches that settle each phase
DEFAULTS = {
    "r_dis": 150.6e3, "c_int": 40e-12, "c_test": 30e-12, "c_pad": 0.5e-12, "c_vint": 0.2e-12,
    "c_ctest": 0.1e-12, "vcp_gain": 5 / 3, "vcp_vref": 5.0, "r_charge": 50.0, "r_share": 80.0,
    "r_test": 250.0, "r_empty": 360.0, "t_shift_ns": 5.0, "t_cmp_ns": 40.0,
}


# discharge path
def test_effective_r_of_a_linear_resistor():
    volts = [0.2 + 0.01 * k for k in range(201)]
    amps = [v / 150e3 for v in volts]
    assert bench.effective_r(volts, amps, 0.4, 0.85) == pytest.approx(150e3, rel=1e-4)


def test_effective_r_weights_the_low_end():
    # R(V) = R0 (1 + V): the discharge time from V1 to V2 is R0 C (ln(V2/V1) + V2 - V1)
    volts = [0.2 + 0.001 * k for k in range(2001)]
    amps = [v / (100e3 * (1 + v)) for v in volts]
    expected = 100e3 * (math.log(1.2 / 0.4) + 0.8) / math.log(1.2 / 0.4)
    assert bench.effective_r(volts, amps, 0.4, 1.2) == pytest.approx(expected, rel=1e-4)


def test_interpolate_outside_the_sweep_fails():
    with pytest.raises(bench.BenchError):
        bench.interpolate([0.2, 0.3, 0.4], [1, 2, 3], 0.5)


# node capacitance from a ramp
def ramp(cap, leak=0.0):
    time = [k * 10e-9 for k in range(400)]
    volts = [0.3 if t < 1e-6 else min(0.3 + (t - 1e-6) * 1e6, 2.2) for t in time]
    slope = [0.0] + [(v2 - v1) / (t2 - t1) for v1, v2, t1, t2 in zip(volts, volts[1:], time, time[1:])]
    amps = [cap(v) * s + leak for v, s in zip(volts, slope)]
    return time, volts, amps


def test_mean_cap_of_a_fixed_capacitor():
    volts, charge = bench.ramp_charge(*ramp(lambda v: 0.47e-12))
    assert bench.mean_cap(volts, charge, 0.85, 2.0) == pytest.approx(0.47e-12, rel=1e-3)


def test_mean_cap_of_a_junction_is_its_charge_over_the_swing():
    # C(V) = C0 / (1 + V): the charge from V1 to V2 is C0 ln((1 + V2) / (1 + V1))
    volts, charge = bench.ramp_charge(*ramp(lambda v: 1e-12 / (1 + v)))
    expected = 1e-12 * math.log(3.0 / 1.85) / (2.0 - 0.85)
    assert bench.mean_cap(volts, charge, 0.85, 2.0) == pytest.approx(expected, rel=1e-2)
    assert bench.mean_cap(volts, charge, 0.4, 0.85) > bench.mean_cap(volts, charge, 0.85, 2.0)


# files
def test_read_columns_keeps_the_values(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0  1.0  0.0  5.0\n 1e-9  2.0  1e-9  6.0\n")
    assert bench.read_columns(path) == [[0.0, 1e-9], [1.0, 2.0], [5.0, 6.0]]


def test_read_columns_fails_on_a_garbled_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0  1.0  0.0\n")
    with pytest.raises(bench.BenchError):
        bench.read_columns(path)
    path.write_text(" 0.0  1.0  x  5.0\n")
    with pytest.raises(ValueError):
        bench.read_columns(path)


def test_read_params_fails_on_a_missing_parameter(tmp_path):
    path = tmp_path / "params.txt"
    path.write_text("".join(f"{name} = {value}\n" for name, value in DEFAULTS.items() if name != "c_vint"))
    with pytest.raises(bench.BenchError, match="c_vint"):
        bench.read_params(path)
    path.write_text("".join(f"{name} = {value}\n" for name, value in DEFAULTS.items()))
    assert bench.read_params(path) == pytest.approx(DEFAULTS)


# equations
def test_tref_equation_at_the_nominal_point():
    nominal = {**DEFAULTS, "r_dis": 150e3, "c_pad": 0.0, "c_vint": 0.0}
    assert bench.tref_equation(nominal, 70e-12) == pytest.approx(150e3 * 40e-12 * math.log(5 * 70 / 110))
    assert bench.tref_equation(nominal, 70e-12) == pytest.approx(6.94e-6, rel=1e-3)


def test_count_equation_adds_both_delays():
    nominal = {**DEFAULTS, "t_shift_ns": 0.0, "t_cmp_ns": 0.0}
    delayed = {**DEFAULTS, "t_shift_ns": 20.0, "t_cmp_ns": 30.0}
    assert bench.count_equation(delayed, 30e-12) - bench.count_equation(nominal, 30e-12) == pytest.approx(5.0)


# linearity summary
def test_slope_of_a_line():
    assert linearity.slope([(20, 300), (21, 317), (22, 334)]) == pytest.approx(17.0)


@pytest.mark.parametrize("deviations", [(-0.2, 0.9), (0.9, -0.2), (-0.9, 0.2), (0.2, -0.9)])
def test_summary_picks_the_largest_deviation_in_either_order(deviations):
    rows = []
    for corner in linearity.CORNERS:
        for cext in range(20, 71):
            deviation = deviations[cext % 2] if cext in (40, 41) else 0.0
            rows.append({"corner": corner, "cext_pf": cext, "count": 500, "count_eq": 500 - deviation})
    worst = max(deviations, key=abs)
    for line in linearity.summary(rows).split("\n")[1:]:
        assert float(line.split()[-1]) == pytest.approx(worst)


# model with ps_core
def test_model_follows_its_equation(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    rows = bench.run_model(DEFAULTS, tmp_path, 20, 70, 25)
    assert [row["cext_pf"] for row in rows] == [20, 45, 70]
    for row in rows:
        equation = bench.count_equation(DEFAULTS, row["cext_pf"] * 1e-12)
        assert math.floor(equation) - 1 <= row["count"] <= math.floor(equation)
        assert row["tref_us"] == pytest.approx(bench.tref_equation(DEFAULTS, row["cext_pf"] * 1e-12) * 1e6, rel=2e-3)
    assert rows[0]["count"] < rows[1]["count"] < rows[2]["count"]
