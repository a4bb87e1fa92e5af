import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "check_rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts  # noqa: E402

LINE = re.compile(r"^\S+ \S+ (LU\.b|wide-space) (pass|FAIL|ERROR)", re.M)
LU_B = re.compile(r"^  LU\.b \(([-\d.]+), ([-\d.]+); ([-\d.]+), ([-\d.]+)\) N\+ ([\d.]+) um", re.M)
SPACE = re.compile(r"^  (\S+) (\S+) \(.*\) space ([\d.]+) um < ([\d.]+) um, run ([\d.]+) um", re.M)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rules")
    subprocess.run([sys.executable, str(ROOT / "tests" / "cases" / "rule_layouts.py"), str(folder)],
                   check=True)
    return folder


def check(*paths):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)],
                            capture_output=True, text=True, timeout=60)
    return result.returncode, result.stdout + result.stderr


def states(log):
    return dict(LINE.findall(log))


def test_lu_b_pass(layouts):
    code, log = check(layouts / "lu_b_pass.gds")
    assert code == 0, log
    assert states(log) == {"LU.b": "pass", "wide-space": "pass"}, log
    worst = float(re.search(r"farthest N\+ ([\d.]+) um", log).group(1))
    assert worst == pytest.approx(19.5, abs=0.02), log


def test_lu_b_fail(layouts):
    code, log = check(layouts / "lu_b_fail.gds")
    assert code == 1, log
    assert states(log) == {"LU.b": "FAIL", "wide-space": "pass"}, log
    found = sorted((float(x1), float(x2), float(distance))
                   for x1, _, x2, _, distance in LU_B.findall(log))
    assert len(found) == 2, log
    assert found[0] == pytest.approx((22.0, 22.5, 20.5), abs=0.02), log
    assert found[1] == pytest.approx((30.0, 31.0, 41.012), abs=0.02), log


def test_space_pass(layouts):
    code, log = check(layouts / "space_pass.gds")
    assert code == 0, log
    assert states(log) == {"LU.b": "pass", "wide-space": "pass"}, log


def test_space_fail(layouts):
    code, log = check(layouts / "space_fail.gds")
    assert code == 1, log
    assert states(log) == {"LU.b": "pass", "wide-space": "FAIL"}, log
    found = sorted((rule, metal, float(space), float(limit), float(run))
                   for rule, metal, space, limit, run in SPACE.findall(log))
    expected = sorted((rule, metal, space, 5.0 if rule == "TM2.bR" else
                       0.6 if rule.endswith(".f") else 0.22 if metal == "Metal1" else 0.24, run)
                      for rule, metal, _, space, run in rule_layouts.SPACE_FAILS)
    assert len(found) == len(expected), log
    for got, want in zip(found, expected):
        assert got[:2] == want[:2], log
        assert got[2:] == pytest.approx(want[2:], abs=0.002), log


def test_one_failing_file_fails_the_run(layouts):
    code, log = check(layouts / "lu_b_pass.gds", layouts / "space_fail.gds")
    assert code != 0, log


def test_missing_file(tmp_path):
    code, log = check(tmp_path / "absent.gds")
    assert code != 0, log
    assert "ERROR" in log and "not found" in log, log


def test_garbled_file(tmp_path, layouts):
    garbled = tmp_path / "garbled.gds"
    data = bytearray((layouts / "lu_b_fail.gds").read_bytes())
    data[0:40] = b"\x5a" * 40
    garbled.write_bytes(bytes(data))
    code, log = check(garbled)
    assert code != 0, log
    assert "ERROR" in log, log


def test_empty_file(tmp_path):
    empty = tmp_path / "empty.gds"
    empty.write_bytes(b"")
    code, log = check(empty)
    assert code != 0, log
    assert "ERROR" in log, log


def test_no_arguments():
    code, _ = check()
    assert code != 0


def test_drawn_core(tmp_path):
    sys.path.insert(0, str(ROOT / "layout"))
    import draw_core

    draw_core.OUT = str(tmp_path)
    draw_core.main([])
    files = sorted(tmp_path.glob("*.gds"))
    assert len(files) == len(draw_core.CELLS) == 7
    code, log = check(*files)
    assert code == 0, log
    assert log.count(" pass: ") == 14, log
