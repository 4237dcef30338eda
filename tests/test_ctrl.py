# ------------------------------------------------------------------------------
# test_ctrl.py  log reading of the control register bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))

import ctrl  # noqa: E402
from rig import BenchError  # noqa: E402

CASES = Path(__file__).parent / "cases"
FUNCTION = ("ctrl_tb", ("checks", "failures"))
RESET = ("ctrl_reset_tb", ("checks", "failures", "unknown_outputs"))


def read(name, testbench=FUNCTION):
    top, counts = testbench
    return ctrl.read_log((CASES / name).read_text(), top, counts)


# ---- logs that are read ----

def test_passing_log():
    result = read("ctrl_log_pass.txt")
    assert result["counts"] == {"checks": 192, "failures": 0}
    assert result["failed"] == []
    assert len(result["notes"]) == 2 and result["notes"][0].startswith("code 0, N 850 to 858")


def test_failures_listed():
    result = read("ctrl_log_failures.txt")
    assert result["counts"]["failures"] == 2
    assert result["failed"][1].startswith("FAIL locked within 100 us")


def test_unknown_outputs_summed():
    result = read("ctrl_reset_log_unknown.txt", RESET)
    assert result["counts"]["unknown_outputs"] == 5
    assert len(result["unknown"]) == 2 and len(result["failed"]) == 2


# ---- garbled logs, refused ----

@pytest.mark.parametrize("name, message", [
    ("ctrl_log_no_end.txt",         "did not reach its end"),
    ("ctrl_log_count_mismatch.txt", "0 failures counted, 1 FAIL lines"),
    ("ctrl_log_stray_line.txt",     "line 3 not read"),
    ("ctrl_log_repeated.txt",       "repeated count"),
    ("ctrl_log_no_failures.txt",    "no failures count"),
    ("ctrl_log_word.txt",           "line 2 not read"),
    ("ctrl_log_after_end.txt",      "after the end line"),
    ("ctrl_log_no_checks.txt",      "no check was made"),
])
def test_garbled_log_refused(name, message):
    with pytest.raises(BenchError, match=message):
        read(name)


def test_unknown_count_must_match_its_lines():
    with pytest.raises(BenchError, match="0 unknown outputs counted, 4 in the UNKNOWN lines"):
        read("ctrl_reset_log_unknown_mismatch.txt", RESET)


def test_unknown_lines_refused_where_none_are_counted():
    with pytest.raises(BenchError, match="unexpected or repeated count"):
        read("ctrl_reset_log_unknown.txt")


def test_wrong_testbench_end_line_refused():
    with pytest.raises(BenchError, match="not read"):
        read("ctrl_log_pass.txt", ("ctrl_reset_tb", ("checks", "failures")))


# ---- runs that cannot start ----

def test_missing_simulator_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(BenchError, match="iverilog not found"):
        ctrl.simulate(tmp_path, "ctrl_tb", [ctrl.RTL])


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(BenchError, match="SIGNOFF_DIR unset"):
        ctrl.main()
