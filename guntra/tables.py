#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# tables.py  gm/ID and gate-delay tables from ngspice
# ------------------------------------------------------------------------------
"""Writes sizing/gmid_<device>.csv and sizing/delay.csv for the three corners."""

import argparse
import os
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------
CORNERS = {
    "tt":        ("tt", 1.80,  27, "nom"),
    "slow_cold": ("ss", 1.62, -40, "high"),
    "fast_hot":  ("ff", 1.98,  85, "low"),
}

LENGTHS = [0.15, 0.5, 1.0, 2.0, 4.0, 8.0]
WIDTH = 10.0
GMID_GRID = np.arange(4.0, 24.5, 1.0)
DELAY_LENGTHS = [0.15, 0.5, 1.0, 2.0]


def header(corner):
    process, vdd, temp, rescap = CORNERS[corner]
    continuous = MODELS / "continuous"
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {continuous}/parameters_fet_{process}.spice",
        f".include {continuous}/parameters_res_{rescap}.spice",
        f".include {continuous}/parameters_cap_{rescap}.spice",
    ]
    for part in ("global", "fet"):
        lines.append(f".include {continuous}/models_{part}.spice")
    lines += [
        f".include {MODELS}/corners/{process}.spice",
        f".temp {temp}",
        f".param vdd={vdd}",
    ]
    return "\n".join(lines), vdd


def run_ngspice(deck, workdir):
    path = Path(workdir) / "deck.spice"
    path.write_text(deck)
    (Path(workdir) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=workdir,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    if result.returncode != 0 or "error" in log.lower().replace("errors=0", ""):
        sys.exit(f"ngspice failed:\n{log[-3000:]}")
    return log


def read_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] < 2 * count:
        sys.exit(f"unexpected wrdata shape in {path}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


# ------------------------------------------------------------------------------
# gm/ID sweep
# ------------------------------------------------------------------------------
def gmid_rows(device, corner, workdir):
    text, vdd = header(corner)
    polarity = 1 if device == "nfet_01v8" else -1
    vds = polarity * vdd / 2
    diffusion = 0.29
    rows = []
    for length in LENGTHS:
        probe = f"@m.xm1.msky130_fd_pr__{device}"
        deck = f"""* {device} gm/ID sweep at {corner}
{text}
xm1 d g 0 0 sky130_fd_pr__{device} w={WIDTH} l={length} ad={WIDTH*diffusion} as={WIDTH*diffusion} pd={2*(WIDTH+diffusion)} ps={2*(WIDTH+diffusion)}
vd d 0 {vds}
vg g 0 0
.control
save {probe}[id] {probe}[gm] {probe}[gds] {probe}[vth] {probe}[vdsat] {probe}[cgg]
dc vg 0 {polarity * vdd} {polarity * 0.005}
wrdata sweep.txt {probe}[id] {probe}[gm] {probe}[gds] {probe}[vth] {probe}[vdsat] {probe}[cgg]
.endc
.end
"""
        run_ngspice(deck, workdir)
        vgs, (current, gm, gds, vth, vdsat, cgg) = read_columns(Path(workdir) / "sweep.txt", 6)
        current = np.abs(current)
        valid = current > 1e-12
        gm_id = np.where(valid, np.abs(gm) / np.maximum(current, 1e-30), 0)

        # strong to weak inversion: gm/ID rises as Vgs falls
        order = np.argsort(gm_id[valid])
        grid_gmid = gm_id[valid][order]
        for target in GMID_GRID:
            if target > grid_gmid.max() or target < grid_gmid.min():
                continue
            pick = lambda values: float(np.interp(target, grid_gmid, values[valid][order]))
            rows.append((corner, length, target, abs(pick(vgs)),
                         pick(current) / WIDTH * 1e6,
                         pick(np.abs(gm)) / max(pick(np.abs(gds)), 1e-30),
                         abs(pick(vth)), abs(pick(vdsat)),
                         pick(np.abs(gm)) / (2 * np.pi * max(pick(np.abs(cgg)), 1e-30)) / 1e9))
    return rows


# ------------------------------------------------------------------------------
# Gate delay: fanout-of-4 inverter chain
# ------------------------------------------------------------------------------
def delay_rows(corner, workdir):
    text, vdd = header(corner)
    rows = []
    for length in DELAY_LENGTHS:
        wn, wp = 0.65, 1.3
        stages = []
        for stage in range(4):
            scale = 4 ** min(stage, 2)
            for k in range(scale):
                n_w, p_w = wn * 1, wp * 1
                stages.append(
                    f"xn{stage}_{k} n{stage+1} n{stage} 0 0 sky130_fd_pr__nfet_01v8 w={n_w} l={length} "
                    f"ad={n_w*0.29} as={n_w*0.29} pd={2*(n_w+0.29)} ps={2*(n_w+0.29)}\n"
                    f"xp{stage}_{k} n{stage+1} n{stage} vd vd sky130_fd_pr__pfet_01v8 w={p_w} l={length} "
                    f"ad={p_w*0.29} as={p_w*0.29} pd={2*(p_w+0.29)} ps={2*(p_w+0.29)}")
        period = 40e-9 * length / 0.15
        deck = f"""* fanout-of-4 delay at {corner}
{text}
{chr(10).join(stages)}
vd vd 0 {vdd}
vin n0 0 pulse(0 {vdd} 1n 50p 50p {period/2} {period})
.control
tran {period/400} {period + 1e-9}
meas tran tphl trig v(n1) val={vdd/2} rise=1 targ v(n2) val={vdd/2} fall=1
meas tran tplh trig v(n1) val={vdd/2} fall=1 targ v(n2) val={vdd/2} rise=1
echo "delays $&tphl $&tplh" > delays.txt
.endc
.end
"""
        run_ngspice(deck, workdir)
        fields = (Path(workdir) / "delays.txt").read_text().split()
        rows.append((corner, length, wn, wp, float(fields[1]) * 1e12, float(fields[2]) * 1e12))
    return rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default=str(ROOT / "sizing"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    generated = "# generated by guntra/tables.py from ngspice runs; do not edit"

    with tempfile.TemporaryDirectory() as workdir:
        for device in ("nfet_01v8", "pfet_01v8"):
            lines = [generated,
                     "corner,l_um,gm_id,vgs_v,id_per_w_ua,gm_gds,vth_v,vdsat_v,ft_ghz"]
            for corner in CORNERS:
                for row in gmid_rows(device, corner, workdir):
                    lines.append(f"{row[0]},{row[1]:g},{row[2]:g},{row[3]:.4f},{row[4]:.5g},"
                                 f"{row[5]:.4g},{row[6]:.4f},{row[7]:.4f},{row[8]:.4g}")
            (out / f"gmid_{device}.csv").write_text("\n".join(lines) + "\n")

        lines = [generated, "corner,l_um,wn_um,wp_um,tphl_ps,tplh_ps"]
        for corner in CORNERS:
            for row in delay_rows(corner, workdir):
                lines.append(f"{row[0]},{row[1]:g},{row[2]:g},{row[3]:g},{row[4]:.1f},{row[5]:.1f}")
        (out / "delay.csv").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
