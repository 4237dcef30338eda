#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transistor_spur.py  reference spur of the supply bench's quiet VTUNE
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from guntra import loop, measure  # noqa: E402

PERIOD = 500e-9
T_ALIGN = 20e-9
KV = 100e6
CYCLES = 10

# the supply bench's ten quiet cycles, from 50 ns before the third REF edge
QUIET_START = T_ALIGN + 1.9 * PERIOD


def spur_dbc(folder):
    """The supply bench's spur_dbc, from its loop.txt: VTUNE, VDD and FB, or
    VTUNE and VDD in a run from before FB was kept."""
    try:
        data = measure.read_wrdata(folder / "loop.txt", 6)
    except measure.MeasureError:
        data = measure.read_wrdata(folder / "loop.txt", 4)
    return loop.reference_spur(data[:, 0], data[:, 1], QUIET_START, CYCLES, 1 / PERIOD, KV)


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
