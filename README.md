# Guntra

Guntra is the phase-frequency detector, charge pump and loop filter hard macro of an
integer-N UHF receive synthesizer, on SKY130 (`nfet_01v8`, `pfet_01v8`, `res_high_po`,
`cap_mim_m3_1`). It compares a 2 MHz reference with the divided VCO clock and drives the
VCO's tuning voltage. The whole type-2, third-order filter is on chip: the pump runs at
10 uA, so the resistor is 288 kOhm and the capacitors are 47 pF and 2.5 pF. Production trim
of the pump current holds Icp times R, and with it the 50 kHz loop bandwidth at N = 858.

```
 IBIAS 10uA ─►┌───────────┐ VBN,VBNC ┌───────────┐ ITRIM 7.8..12.5uA
              │guntra_bias├─────────►│guntra_trim├──────────────┐
              └─────┬─────┘          └─────▲─────┘              │
                    │VBPC,VBNC         TRIM[3:0]                ▼
 REF ─►┌──────────┐ │  UP,UPB,DN,DNB                     ┌───────────┐ VTUNE ┌───────────┐
 FB  ─►│guntra_pfd├─┼───────────────────────────────────►│ guntra_cp ├──────►│ guntra_lf ├─► VTUNE
       │ 9 NAND   │ └───────────────────────────────────►│  current- │ ATEST │ R C1 C2   │
       │ + reset  │                           TEST ─────►│  steered  ├──────►│ R/8 repl. ├─► ATEST
       └──────────┘                                      └───────────┘       └───────────┘
```

Each block is one hand-written SPICE subcircuit under `ip/`, and `ip/guntra.spice` joins
them. The pump keeps its mirror devices conducting all the time and steers their current
between output and dump paths, so no current-source node floats or swings when a pulse
starts or ends. The UP current is steered by the gates of its output and dump cascodes,
and the DOWN current passes a static cascode and is steered by full-swing switches above
it.

## 1. Results

The table below holds the specification's rows and the project's own block rows. Every
figure comes from the schematic (transistor netlists with estimated wire loads), none yet
from an extracted layout or the model. All were made by `signoff run signoff/guntra.toml`
(the run of `make check`); a row over several corners gives its worst value and corner.

| Row | Figure | Limit | Corners | Result | Status |
|---|---|---|---|---|---|
| updn_mismatch | UP/DOWN mismatch, VTUNE 0.4 to 1.2 V | 2 % max | tt, slow_cold, fast_hot | 0.20 % (fast_hot) | met |
| updn_mismatch_mc | same, 10 fixed seeds | 2 % max | tt | 0.86 % (seed 9) | met |
| cp_gain | pump slope against Icp/2pi, 2 to 200 ns | 10 % max | all three | 1.07 % (fast_hot) | met |
| trim_process | Icp times R after trim, 27 C, 1.8 V | 5 % max | all three | 1.41 % (slow_cold) | met |
| trim_mismatch | same, 10 fixed seeds | 5 % max | tt | 0.97 % (seed 4) | met |
| trim_drift | trimmed code over -40/85 C and 1.62/1.98 V | 15 % max | all three | 4.94 % (slow_cold, 85 C, 1.98 V) | met |
| pretrim_spread | Icp times R at code 7 | printed | all three | -9.7 to +8.4 % | stretch |
| lock_tt | settling, N 850 to 858, 10 ppm | 100 us max | tt | 64.3 us | met |
| lock | same | 100 us max | all three | 48.8 / 64.3 / 78.3 us (fast_hot / tt / slow_cold) | met |
| supply_ripple | VTUNE with 100 mV supply ripple | 3 mV max | all three | 2.90 / 2.58 / 3.38 mV (tt / slow_cold / fast_hot) | pending |
| power | locked, VDD and IBIAS | 220 uW max | tt | 100.4 uW | met |
| pfd_reset | PFD reset pulse | 1.5 to 5 ns | all three | 2.30 to 3.93 ns | met |
| pfd_skew | UP/DN and complement skew | 100 ps max | all three | 5.6 ps (fast_hot) | met |
| cp_charge | UP minus DOWN charge per 2 ns pulse | 4 fC max | all three | 2.72 fC (slow_cold) | met |
| cp_leak | OUT leakage, both sources off | 100 pA max | all three | 5.7 pA (fast_hot) | met |
| supply_quiet | locked VTUNE without ripple | 1.5 mV max | all three | 2.40 mV (fast_hot) | pending |

The rows pm, model_lock_tt, phase_noise, ref_spur and the agreement goal need the loop
model, and ctrl_bench, ctrl_reset and the flow rows need the control logic. Neither is
built yet. Everything not met or not built is listed with its reason in `signoff/pending`,
which CI prints.

The lock plot below is from `make lock` (schematic, tt). VTUNE moves from 0.72 V to 0.88 V
and the divided-clock frequency, averaged over ten reference cycles, is inside 10 ppm from
64.3 us after the step.

![lock at tt](doc/plots/lock_tt.png)

## 2. Pins

The macro's pins are listed below. One supply feeds every block.

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| REF | input | 2 MHz reference, rising edge active |
| FB | input | divided VCO clock, rising edge active |
| IBIAS | input | 10 uA reference current into the pin |
| TRIM3 to TRIM0 | input | static trim code, 7 at nominal |
| TEST | input | 1 steers the UP current into the replica and holds DOWN off |
| VTUNE | output | tuning voltage, 0.4 to 1.2 V in use |
| ATEST | output | replica drop, Icp times R/8 (0.36 V at nominal) |

## 3. Use

The project needs `signoff`, the sign-off command of this design environment, with
ngspice 45, GNU make and Python 3.11 on the path. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

Two commands do all the work on a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, runs the closed-loop lock at tt, prints the settling time and writes `doc/plots/lock_tt.png` |
| `make check` | installs the Python packages, checks that the sizing tables are current, runs pytest, runs `signoff run signoff/guntra.toml` and prints `signoff/pending` |

`.ci/run` calls `make check`. Other targets are `make tables` (the gm/ID and gate-delay
tables under `sizing/`, made by `guntra/tables.py`) and `make test` (pytest alone).

## 4. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `ip/` | the five blocks and the top level |
| `bench/` | testbench decks and the command benches (`lock.py`, `supply.py`, `power.py`, `trimming.py`, shared `rig.py`), the phase-domain VCO and divider `vcodiv.spice` |
| `guntra/` | product code: trim procedure, settling and phase extractors, sizing tables |
| `sizing/` | generated gm/ID and gate-delay tables |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` |
| `doc/` | design review, design failures, plots |

## 5. Benches

Closed-loop benches first run the production trim at 27 C and 1.8 V on their own process,
resistor and capacitor corner, then simulate at the corner's supply and temperature with
that code. REF and FB reach the macro through `sky130_fd_sc_hd__buf_2` from sources with
0.2 ns edges and 50 Ohm, and VTUNE carries the VCO port's 0.5 pF. The lock bench starts
locked: VTUNE, the C1 node and the PFD state are preset, and the VCO phase is preset to
the loop's static offset, found from three short runs at the same corner. The trim bench
reads ATEST at every code in TEST mode, picks the code with `guntra/trim.py`, then measures
static UP and DOWN through the PFD and R at 1 MHz. Its runs share one netlist, so a
mismatch sample draws the same devices in each. The supply
ripple runs at 20.04 ns, so its edges slide 1 ns later each reference cycle and cross the
whole pump pulse within 20 cycles.

## 6. Notes on CI time

The lock transient is the longest run. On one thread it took 432 s at tt, 478 s at
slow_cold and 418 s at fast_hot (the run of `make check`, schematic), inside the budget of
8 minutes a corner. Trim and the three short preset runs add about a minute to each. The
whole `signoff run` took 10 minutes on 8 cores.
