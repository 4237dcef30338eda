# ------------------------------------------------------------------------------
# test_agreement.py  model against transistors on synthetic lock runs
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

from test_measure import T0, edges_of, pulse_phase

ROOT = Path(__file__).resolve().parent.parent

# same step, tails of 40 and 50 ppm over 3 us: the tails cross 10 ppm at
# 16.75 and 17.0 us, and differ by 6 ppm in a window that holds all of them
STEP = (T0, 10e-6, -5000.0)
TAILS = {"lock": (T0 + 10e-6, 3e-6, -40.0), "model": (T0 + 10e-6, 3e-6, -50.0)}


def run_folder(root, name, pulses, header=True):
    folder = root / name
    folder.mkdir()
    edges = edges_of(pulse_phase(pulses))
    lines = [f"# FB rising edges, s; step at {T0:.9g} s"] if header else []
    (folder / "lock_edges.txt").write_text("\n".join(lines + [f"{edge:.15e}" for edge in edges]) + "\n")
    return folder


def agreement(*folders):
    return subprocess.run([sys.executable, str(ROOT / "tools/agreement.py"), *map(str, folders)],
                          capture_output=True, text=True)


def figure(output, label):
    return float(re.search(rf"{label}\s+([-+0-9.]+)", output).group(1))


@pytest.fixture
def runs(tmp_path):
    return {name: run_folder(tmp_path, name, [STEP, tail]) for name, tail in TAILS.items()}


@pytest.mark.parametrize("order, sign", [(("model", "lock"), 1.0), (("lock", "model"), -1.0)])
def test_agreement_known(runs, order, sign):
    # the first folder is taken as the transistors', the second as the model's
    result = agreement(runs[order[0]], runs[order[1]])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "largest difference") == pytest.approx(sign * 6.0, abs=0.05)
    assert figure(result.stdout, "crossings differ by") == pytest.approx(sign * -0.25, abs=0.002)
    assert figure(result.stdout, "excursion on the transistors") == pytest.approx(5000.0, rel=0.01)


def test_agreement_same_run(runs):
    result = agreement(runs["lock"], runs["lock"])
    assert result.returncode == 0, result.stderr
    assert figure(result.stdout, "largest difference") == 0.0
    assert figure(result.stdout, "crossings differ by") == 0.0


def test_agreement_refuses(runs, tmp_path):
    headless = run_folder(tmp_path, "headless", [STEP], header=False)
    short = run_folder(tmp_path, "short", [STEP])
    lines = (short / "lock_edges.txt").read_text().splitlines()
    (short / "lock_edges.txt").write_text("\n".join(lines[:150]) + "\n")
    garbled = run_folder(tmp_path, "garbled", [STEP])
    (garbled / "lock_edges.txt").write_text(
        (garbled / "lock_edges.txt").read_text().replace("e-05\n", "e-05 x\n", 1))
    for folders in ([runs["lock"], tmp_path / "missing"], [headless, runs["model"]],
                    [runs["lock"], short], [garbled, runs["model"]], [runs["lock"]]):
        result = agreement(*folders)
        assert result.returncode != 0, folders
