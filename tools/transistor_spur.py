#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transistor_spur.py  reference spur of the supply bench's quiet VTUNE
# ------------------------------------------------------------------------------

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guntra import loop, measure  # noqa: E402

PERIOD = 500e-9
T_ALIGN = 20e-9
KV = 100e6
CYCLES = 8
PER_CYCLE = 4000

# the supply bench's quiet window starts 1.9 periods after the first REF edge
QUIET_START = T_ALIGN + 1.9 * PERIOD


def spur_dbc(folder):
    data = measure.read_wrdata(folder / "loop.txt", 4)
    time = QUIET_START + np.arange(CYCLES * PER_CYCLE) * (PERIOD / PER_CYCLE)
    if time[-1] > data[-1, 0]:
        raise measure.MeasureError(f"{folder}: the run ends before {CYCLES} quiet cycles")
    amplitude = loop.fundamental(time, np.interp(time, data[:, 0], data[:, 1]), 1 / PERIOD)
    return amplitude, 20 * math.log10(KV * amplitude * PERIOD / 2)


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: transistor_spur.py SUPPLY_RUN_FOLDER...")
    for name in sys.argv[1:]:
        try:
            amplitude, spur = spur_dbc(Path(name))
        except (measure.MeasureError, loop.LoopError) as error:
            sys.exit(f"transistor_spur.py: {error}")
        print(f"{name}: {amplitude * 1e6:.2f} uV at 2 MHz, spur {spur:.1f} dBc")


if __name__ == "__main__":
    main()
