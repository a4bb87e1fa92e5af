import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import convert  # noqa: E402

# signoff's output of a convert run at 20 pF, typical
RUN = (ROOT / "tests" / "cases" / "convert_20p.log").read_text()


def test_result_line_is_read():
    value = convert.parse_result(RUN)
    assert value["count"] == 319
    assert value["tref_us"] == pytest.approx(3.1578)
    assert value["vshare_v"] == pytest.approx(0.66757)
    assert value["delay_ns"] == pytest.approx(39.922)


@pytest.mark.parametrize("garbled", [
    RUN.replace("convert tt", "conv tt"),
    RUN.replace(", tref_us=3.1578", ""),
    RUN.replace("count=319", "count=nan?"),
    "",
])
def test_garbled_result_fails(garbled):
    with pytest.raises(ValueError):
        convert.parse_result(garbled)


def test_capacitance():
    assert convert.capacitance("47p") == pytest.approx(47e-12)
    assert convert.capacitance("0.07n") == pytest.approx(70e-12)
    with pytest.raises(ValueError):
        convert.capacitance("47 pF")


def test_nominal_tref_and_run_length():
    # 6.0 us x ln(5 x 70/110) at 70 pF
    assert convert.tref_nominal(70e-12) == pytest.approx(6.9450e-6, rel=1e-4)
    assert convert.expected_end_us(70e-12) > convert.expected_end_us(20e-12)


def test_progress_share():
    line = convert.progress("4.5 us simulated, conversion 1 of 2, discharge", 88.0, 9.0)
    assert "( 50 %)" in line and line.endswith("conversion 1 of 2, discharge")
    assert "(100 %)" in convert.progress("9.9 us simulated, conversion 2 of 2, done", 1.0, 9.0)


def test_cells_split_by_layout():
    drawn, schematic = convert.netlist_cells(ROOT / "signoff" / "pocketsense.toml")
    assert "ps_comp" in drawn and "ps_ota" in schematic
    assert not set(drawn) & set(schematic)
