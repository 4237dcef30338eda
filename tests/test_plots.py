# ------------------------------------------------------------------------------
# test_plots.py  datasheet plots from run folders, and their refusals
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CELLS = "\n".join([
    "* The cells of bench trim",
    "* guntra_bias, extracted by Magic",
    ".subckt guntra_bias IBIAS VBN VBNC VBPC VDD VSS",
    ".ends",
    "* guntra_lf",
    ".subckt guntra_lf VTUNE ATEST VSS",
    ".ends",
])


def plot(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / script), *map(str, arguments)],
                          capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Trim
# ------------------------------------------------------------------------------
def trim_run(root, corner, offset):
    folder = root / "spec/trim" / f"{corner}_temp_27_vdd_1.8"
    folder.mkdir(parents=True)
    volts = [0.30 + offset + 0.01 * code for code in range(16)]
    (folder / "cells.spice").write_text(CELLS)
    (folder / "trim_readings.log").write_text("".join(f"atest {code} = {value:.6f}\n"
                                                      for code, value in enumerate(volts)))
    code = int(np.argmin([abs(8 * value - 2.88) for value in volts]))
    (folder / "command.log").write_text("\n".join([
        "trim: ATEST " + " ".join(f"{value:.4f}" for value in volts),
        "trim: Icp 10.000 uA, R 288.00 kOhm",
        f"code = {code}",
        "err_pct = 0.1",
    ]) + "\n")
    return folder


@pytest.fixture
def trim_root(tmp_path):
    root = tmp_path / "guntra"
    for corner, offset in (("tt", 0.0), ("slow_cold", 0.03), ("fast_hot", -0.03)):
        trim_run(root, corner, offset)
    return root


def test_trim_plot_from_root(trim_root, tmp_path):
    png = tmp_path / "trim.png"
    result = plot("plot_trim.py", trim_root, png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:4] == b"\x89PNG"
    assert png.stat().st_size < 80_000


def test_trim_plot_from_run_folders(trim_root, tmp_path):
    png = tmp_path / "trim.png"
    folders = sorted((trim_root / "spec/trim").iterdir())
    result = plot("plot_trim.py", *folders, png)
    assert result.returncode == 0, result.stderr


def test_trim_plot_refuses_a_missing_log(trim_root, tmp_path):
    (trim_root / "spec/trim/slow_cold_temp_27_vdd_1.8/trim_readings.log").unlink()
    png = tmp_path / "trim.png"
    result = plot("plot_trim.py", trim_root, png)
    assert result.returncode != 0
    assert "trim_readings.log: missing" in result.stderr
    assert not png.exists()


def test_trim_plot_refuses_a_missing_corner(trim_root, tmp_path):
    folder = trim_root / "spec/trim/fast_hot_temp_27_vdd_1.8"
    folder.rename(folder.with_name("fast_hot_temp_85_vdd_1.98"))
    result = plot("plot_trim.py", trim_root, tmp_path / "trim.png")
    assert result.returncode != 0
    assert "no run of bench trim at fast_hot" in result.stderr


def test_trim_plot_refuses_an_unparsed_reading(trim_root, tmp_path):
    log = trim_root / "spec/trim/tt_temp_27_vdd_1.8/trim_readings.log"
    log.write_text(log.read_text().replace("atest 4 = ", "atest 4 = x"))
    result = plot("plot_trim.py", trim_root, tmp_path / "trim.png")
    assert result.returncode != 0
    assert "unparsed value" in result.stderr


# ------------------------------------------------------------------------------
# UP and DOWN sweeps
# ------------------------------------------------------------------------------
def updn_run(root, corner, printed):
    folder = root / "spec/updn" / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS)
    vtune = np.linspace(0.4, 1.2, 17)
    for code, current in ((0, 7.8e-6), (8, 10.3e-6), (15, 12.5e-6)):
        up = current * (1 + 0.001 * (vtune - 0.8))
        down = np.full_like(vtune, current)
        rows = np.column_stack([vtune, up, vtune, -down])
        np.savetxt(folder / f"updn_code{code}.txt", rows, fmt="%.10e")
    (folder / "run.log").write_text(f"mismatch_pct = {printed}\niup_ua = 10.3\nidn_ua = 10.3\n")
    return folder


def test_updn_plot_refuses_sweeps_that_are_not_the_printed_run(tmp_path):
    root = tmp_path / "guntra"
    updn_run(root, "tt", 0.04)
    result = plot("plot_updn.py", root, tmp_path / "updn.png", "--corners", "tt")
    assert result.returncode == 0, result.stderr
    (root / "spec/updn/tt/run.log").write_text("mismatch_pct = 0.5\niup_ua = 10.3\nidn_ua = 10.3\n")
    result = plot("plot_updn.py", root, tmp_path / "other.png", "--corners", "tt")
    assert result.returncode != 0
    assert "the run printed 0.5 %" in result.stderr
    assert not (tmp_path / "other.png").exists()


def test_updn_plot_refuses_a_folder_of_another_bench(tmp_path):
    folder = updn_run(tmp_path / "guntra", "tt", 0.04)
    renamed = folder.parent.with_name("cpgain") / "tt"
    renamed.parent.mkdir()
    folder.rename(renamed)
    result = plot("plot_updn.py", renamed, tmp_path / "updn.png", "--corners", "tt")
    assert result.returncode != 0
    assert "not a run folder spec/updn/NAME" in result.stderr
