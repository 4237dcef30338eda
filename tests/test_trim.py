# ------------------------------------------------------------------------------
# test_trim.py  trim code selection and refusals
# ------------------------------------------------------------------------------

import math
import subprocess
import sys
from pathlib import Path

import pytest

from guntra import trim
from guntra.trim import TrimError, error_pct, pick_code, pretrim_error_pct

CASES = Path(__file__).parent / "cases"
ROOT  = Path(__file__).parent.parent


def linear(offset, slope=0.01):
    return {code: offset + slope * code for code in range(16)}


# -- pick_code -------------------------------------------------------------------

def test_constants():
    assert (trim.P0, trim.REPLICA_RATIO, trim.NOMINAL_CODE) == (2.88, 8, 7)
    assert (trim.ATEST_MIN, trim.ATEST_MAX, list(trim.CODES)) == (0.2, 0.6, list(range(16)))


def test_pick_exact():
    code, icp_r = pick_code(linear(0.27))
    assert code == 9
    assert icp_r == pytest.approx(2.88, abs=1e-12)


@pytest.mark.parametrize("offset, expected_code, expected_icp_r", [
    (0.2635, 10, 8 * 0.3635),
    (0.2665, 9, 8 * 0.3565),
])
def test_pick_nearest(offset, expected_code, expected_icp_r):
    code, icp_r = pick_code(linear(offset))
    assert code == expected_code
    assert icp_r == pytest.approx(expected_icp_r, abs=1e-12)


@pytest.mark.parametrize("p0, expected_code", [(2.88, 9), (2.96, 10)])
def test_pick_tie_goes_low(p0, expected_code):
    assert pick_code(linear(0.265), p0)[0] == expected_code


def test_pick_curved():
    readings = {code: 0.30 + 0.012 * code - 0.0002 * code * code for code in range(16)}
    code, icp_r = pick_code(readings, 8 * 0.4130)
    assert code == 12
    assert icp_r == pytest.approx(8 * 0.4152, abs=1e-12)


def test_pick_range_ends():
    readings = linear(0.27)
    assert pick_code(readings, 8 * readings[0])[0] == 0
    assert pick_code(readings, 8 * readings[15])[0] == 15
    with pytest.raises(TrimError, match="outside the trim range"):
        pick_code(readings, 8 * readings[0] - 0.001)
    with pytest.raises(TrimError, match="outside the trim range"):
        pick_code(readings, 8 * readings[15] + 0.001)


def test_refuses_open_test_path():
    with pytest.raises(TrimError, match="outside"):
        pick_code({code: 0.0 for code in range(16)})


@pytest.mark.parametrize("first, second", [(4, 5), (14, 15), (0, 1)])
def test_refuses_non_monotonic(first, second):
    readings = linear(0.27)
    readings[first], readings[second] = readings[second], readings[first]
    with pytest.raises(TrimError, match="does not rise"):
        pick_code(readings)


def test_refuses_flat_step():
    readings = linear(0.27)
    readings[8] = readings[7]
    with pytest.raises(TrimError, match="does not rise"):
        pick_code(readings)


@pytest.mark.parametrize("code, volts", [(0, 0.19), (15, 0.61), (7, -0.36), (3, 3.6)])
def test_refuses_out_of_range(code, volts):
    readings = linear(0.27)
    readings[code] = volts
    with pytest.raises(TrimError, match="outside 0.2 to 0.6"):
        pick_code(readings)


def test_accepts_range_limits():
    readings = {code: 0.2 + (0.4 / 15) * code for code in range(16)}
    readings[15] = 0.6
    assert pick_code(readings)[0] == 6


@pytest.mark.parametrize("change", ["missing", "extra", "string code", "negative code"])
def test_refuses_code_set(change):
    readings = linear(0.27)
    if change == "missing":
        del readings[12]
    elif change == "extra":
        readings[16] = 0.45
    elif change == "string code":
        readings["7"] = readings.pop(7)
    else:
        readings[-1] = 0.25
    with pytest.raises(TrimError, match="code"):
        pick_code(readings)


@pytest.mark.parametrize("volts", [math.nan, math.inf, "0.33", None, True])
def test_refuses_garbled_reading(volts):
    readings = linear(0.27)
    readings[7] = volts
    with pytest.raises(TrimError):
        pick_code(readings)


@pytest.mark.parametrize("readings", [None, 0.36, [0.3] * 16, {}, set(range(16))])
def test_refuses_not_a_mapping(readings):
    with pytest.raises(TrimError):
        pick_code(readings)


@pytest.mark.parametrize("p0", [math.nan, "2.88", None])
def test_refuses_garbled_p0(p0):
    with pytest.raises(TrimError):
        pick_code(linear(0.27), p0)


# -- Errors in percent -----------------------------------------------------------

@pytest.mark.parametrize("offset, expected", [
    (0.2635, 100 * (8 * 0.3335 - 2.88) / 2.88),
    (0.3165, 100 * (8 * 0.3865 - 2.88) / 2.88),
])
def test_pretrim_error(offset, expected):
    assert pretrim_error_pct(linear(offset)) == pytest.approx(expected, abs=1e-9)
    assert abs(expected) == pytest.approx(7.3611, abs=1e-4)


def test_pretrim_refuses_open_test_path():
    with pytest.raises(TrimError):
        pretrim_error_pct({code: 0.0 for code in range(16)})


def test_error_pct():
    assert error_pct(3.168) == pytest.approx(10.0, abs=1e-12)
    assert error_pct(2.592) == pytest.approx(-10.0, abs=1e-12)
    assert error_pct(1.1, nominal=1.0) == pytest.approx(10.0, abs=1e-12)
    assert error_pct(1.0, nominal=1.1) == pytest.approx(-100 / 11, abs=1e-12)


@pytest.mark.parametrize("value, nominal", [
    (math.nan, 2.88), (2.9, 0.0), (None, 2.88), (2.9, math.inf)])
def test_error_pct_refuses(value, nominal):
    with pytest.raises(TrimError):
        error_pct(value, nominal)


# -- Command line ----------------------------------------------------------------

def test_main_reports(capsys):
    assert trim.main([str(CASES / "trim_linear.txt")]) == 0
    assert capsys.readouterr().out == "code = 10\nicp_r = 2.9080\n"


@pytest.mark.parametrize("name, message", [
    ("trim_open.txt", "outside"),
    ("trim_duplicate.txt", "twice"),
    ("trim_comma.txt", "expected 'code atest_volts'"),
    ("no_such_file.txt", "No such file"),
    ("wrdata_two_vectors.txt", "expected 'code atest_volts'"),
    ("wrdata_empty.txt", "missing"),
])
def test_main_refuses(capsys, name, message):
    assert trim.main([str(CASES / name)]) != 0
    captured = capsys.readouterr()
    assert captured.out == ""
    assert message in captured.err


def test_main_usage(capsys):
    assert trim.main([]) != 0
    assert "usage" in capsys.readouterr().err


def test_module_entry():
    good = subprocess.run([sys.executable, "-m", "guntra.trim", str(CASES / "trim_linear.txt")],
                          cwd=ROOT, capture_output=True, text=True)
    assert (good.returncode, good.stdout) == (0, "code = 10\nicp_r = 2.9080\n")
    bad = subprocess.run([sys.executable, "-m", "guntra.trim", str(CASES / "trim_open.txt")],
                         cwd=ROOT, capture_output=True, text=True)
    assert bad.returncode != 0 and bad.stdout == "" and "outside" in bad.stderr
