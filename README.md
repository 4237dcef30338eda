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
and the DOWN current passes a static cascode and is steered by two switches above it, whose
gates rise only to a rail that keeps them in saturation. The UP output cascode's gate kick
is returned by a 2.8 fF MIM from the dump cascode's gate, which swings the other way
between the same rails at the same moment. The UP dump returns through a diode that holds
it near the locked VTUNE, so the cascodes' DIBL leaves their common source still as the
current steers, and a MIM from the DOWN sink's drain to VDD balances that source's wiring
to VSS-side nets when the supply steps. The bias lines are held to their own rails in
the drawing: each has its wiring to nets of the other rail within a small fraction of its
decoupling, and VBNC, the cascode gate line of all three drawn blocks, has 7.3 pF of MIM
under its buses.

## 1. Results

The pump (`guntra_cp`), the trim bank (`guntra_trim`) and the bias (`guntra_bias`) are
drawn by `layout/guntra_layout.py`, and every bench of `signoff/guntra.toml` simulates
their Magic extractions; the PFD, the filter and the kit buffers on REF and FB are
schematics. Each drawn block also passes DRC, LVS and its own rows in its own
configuration (`signoff/guntra_cp.toml`, `guntra_trim.toml`, `guntra_bias.toml`). The
figures below are from the spec stage of `signoff run signoff/guntra.toml -j 8` in `.ci/run`
on a clean clone of commit d3d0642, whose circuits and drawing are those of this commit; the
register's rows (`ctrl_bench`, `ctrl_reset` and the three flow rows) are from
`signoff sim signoff/guntra.toml ctrl` and `flow` on commit 9fb58e3, whose register is this
commit's. "Extracted"
means the drawn blocks extracted and the others as schematics. "Model" means the loop model
of the model bench, whose parameters come from block runs on those netlists at the same
corner. The datasheet, `doc/datasheet.rst`, gives every row with its conditions and curves.

| Row | Figure | Limit | Corners | Result | Netlist | Status |
|---|---|---|---|---|---|---|
| updn_mismatch | UP/DOWN mismatch, VTUNE 0.4 to 1.2 V | 2 % max | tt, slow_cold, fast_hot | 0.41 % (fast_hot) | extracted | met |
| updn_mismatch_mc | same, 10 fixed seeds | 2 % max | tt | 1.47 % (sample 1) | extracted | met |
| cp_gain | pump slope against Icp/2pi, 2 to 200 ns | 10 % max | all three | 3.74 % (fast_hot) | extracted | met |
| cp_charge | UP minus DOWN charge per 2 ns pulse, codes 0, 7, 15, OUT 0.4, 0.8, 1.2 V | 4 fC max | all three | 2.96 fC (slow_cold, code 15, OUT 1.2 V) | extracted | met |
| cp_leak | OUT leakage, both sources off, same points | 100 pA max | all three | 2.55 pA (fast_hot) | extracted | met |
| cp_excursion | largest running charge during the pair, same points | 2.5 fC max | all three | 4.87 fC (slow_cold, code 15, OUT 1.2 V; 15 of 27 points over) | extracted | pending |
| cp_supply_step | pair's charge moved by a 100 mV supply step | 0.5 fC max | all three | 0.12 / 0.25 / 0.29 fC (tt / slow_cold / fast_hot) | extracted | met |
| trim_process | Icp times R after trim, 27 C, 1.8 V | 5 % max | all three | 1.83 % (slow_cold) | extracted | met |
| trim_mismatch | same, 10 fixed seeds | 5 % max | tt | 0.72 % (sample 2) | extracted | met |
| trim_drift | trimmed code over -40/85 C and 1.62/1.98 V | 15 % max | all three | 4.77 % (slow_cold, -40 C, 1.62 V) | extracted | met |
| pretrim_spread | Icp times R at code 7 | printed | all three | -10.3 to +8.8 % | extracted | stretch |
| lock_tt | settling, N 850 to 858, 10 ppm | 100 us max | tt | 63.75 us | extracted | met |
| lock | same | 100 us max | all three | 63.75 / 78.25 / 48.25 us (tt / slow_cold / fast_hot) | extracted | met |
| supply_ripple | VTUNE with 100 mV supply ripple | 3 mV max | all three | 1.82 / 2.31 / 1.78 mV (tt / slow_cold / fast_hot) | extracted | met |
| supply_quiet | locked VTUNE without ripple | 1.5 mV max | all three | 1.21 / 1.37 / 1.16 mV | extracted | met |
| supply_spur | reference spur from the quiet locked VTUNE | -70 dBc | all three | -79.4 / -70.3 / -79.2 dBc | extracted | stretch, met |
| power | locked, VDD and IBIAS | 220 uW max | tt | 105.3 uW | extracted | met |
| pfd_reset | PFD reset pulse | 1.5 to 5 ns | all three | 2.30 to 3.93 ns | schematic (PFD) | met |
| pfd_skew | UP/DN and complement skew | 100 ps max | all three | 5.6 ps (fast_hot) | schematic (PFD) | met |
| pm | phase margin after trim, N 714 to 858 | 40 deg min | all three | 56.15 deg (slow_cold, N 714) | model | met |
| model_lock_tt | model's settling, N 850 to 858 | printed | tt | 63.75 us | model | stretch |
| phase_noise | filter and pump at 1 MHz, estimate from .noise | -115 dBc/Hz | all three | -116.2 dBc/Hz (fast_hot) | model | stretch, met |
| ref_spur | reference spur | -70 dBc | all three | -71.5 dBc (slow_cold) | model | stretch, met |
| ctrl_bench | control register bench around the loop model | 0 failures | one run | 0 | RTL, Icarus | met |
| ctrl_reset | unknown register outputs after reset | 0 | one run | 0 | RTL, Icarus | met |
| flow_setup | setup slack, slow and fast Liberty, 5 % derate | 0 ns min | one run | 24.38 ns | routed | met |
| flow_hold | hold slack, same | 0 ns min | one run | 0.252 ns | routed | met |
| flow_violations | routing, DRC and antenna | 0 | one run | 0 | routed | met |

The model agrees with the transistors on the main figure, so the agreement goal (within
15 %) is met. For the step of the lock row, in the run above, the ten-cycle FB frequency of
the lock bench on the transistors (the pump, trim bank and bias extracted) and of the model
stay within 2.8 ppm of each other over the 100 us after the step, on an excursion of
4,855 ppm (5.4 and 2.5 ppm at slow_cold and fast_hot). Their 10 ppm crossings, interpolated
between windows, are 64.16 us on the transistors and 64.04 us on the model at tt, 0.12 us
apart, and 0.21 and 0.04 us apart at
slow_cold and fast_hot (`tools/agreement.py`). The settling rows read both at the
extractor's 0.5 us window grid: 63.75 and 78.25 us at tt and slow_cold on the model as on
the transistors, and at fast_hot 48.75 us on the model and 48.25 us on the transistors,
whose interpolated crossings (48.78 and 48.74 us) fall either side of a window's end. `make sweep` runs the model over N from 714 to 858 and writes `doc/model_sweep.csv`
(commit a6a8229): a step of eight settles in 63.75 to 80.25 us over the corners, and the
phase margin stays between 56.2 and 57.9 deg.

The supply rows were lost in the drawing: VBNC, the cascode gate line of all three drawn
blocks, had 38.5 fF of wiring to nets that follow VDD against 0.87 pF of decoupling, and
the trim bank carried about 1 mV of the 2 mV excess (doc/supply_partition.rst, the blocks of
commit 33fdb24). VBNC now runs past a VSS bus with only VSS-side buses beside it and has
7.3 pF of MIM under its buses, and the pump's UP gate kick is returned by a MIM from the dump
gate. With the dump at VSS, the UP cascodes' DIBL moved their common source node a by 4 mV
at each UP edge at slow_cold, and its 0.2 pF took that charge from OUT; the dump now returns
through a diode near the locked VTUNE (doc/failures.rst 1.11). Node a's wiring to VSS-side
nets, which a supply step inside a pulse turned into charge on OUT, is balanced by a 9.5 fF
MIM from the DOWN sink's drain to VDD (1.10). On the extraction `supply_ripple` reads 1.82,
2.31 and 1.78 mV at tt, slow_cold and fast_hot, from 3.84, 4.03 and 3.84 mV before the
repair, and `supply_quiet` 1.21, 1.37 and 1.16 mV: both are met at every corner.
`signoff/pending` keeps the 2 mV aimed for the ripple at slow_cold and the block row
`cp_excursion`. Run once outside CI at slow_cold on the blocks of commit 5c95989, the supply
bench moved by at most 0.023 mV at reltol 1e-5 or with its ripple shifted by 0.5 ns
(doc/supply_checks.rst; not run again on this pump). The plot below is the locked VTUNE
over one quiet reference cycle at slow_cold, with the pump of commit b17ef97 and with that
of commit 8e0c41a, this pump, each extracted, from `signoff sim signoff/guntra.toml supply`; each trace names its
run.

![locked VTUNE over one reference cycle](doc/plots/vtune_cycle.png)

The supply bench prints the reference spur on the transistors, from its quiet locked
VTUNE: -79.4, -70.3 and -79.2 dBc at tt, slow_cold and fast_hot, within the stretch limit
of -70 dBc. The model's spur row, taken from each pulse's charge at its end, reads -77.6,
-71.5 and -79.0 dBc. Everything not met is listed with its reason in `signoff/pending`,
which CI prints. The crossing corners of the specification's ranges were run again by
`make crossings`, outside CI, with the pump of this commit extracted (doc/crossings.rst,
commit 8f80652): 91 of 92 figures met their rows, and `cp_charge` at code 0, OUT 0.4 V,
slow transistors with low R and C read 4.52 fC against 4 fC, a code that trim does not
pick there. It is listed.

The lock plot below is from the lock bench at tt of the same run, drawn by `make docplots`
(the pump, trim bank and bias extracted). VTUNE moves from 0.72 V to
0.88 V and the divided-clock frequency, averaged over ten reference cycles, is inside 10 ppm
from 63.75 us after the step.

![lock at tt](doc/plots/lock_tt.png)

The drawn blocks, from `tools/plot_layout.py` on the GDS that `make gds` writes: the pump,
the trim bank and the bias.

![pump layout](doc/plots/layout_guntra_cp.png)

![trim bank layout](doc/plots/layout_guntra_trim.png)

![bias layout](doc/plots/layout_guntra_bias.png)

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

TRIM and TEST come from `guntra_ctrl`, a five-bit register loaded over a three-wire serial
port (SCK, SDI, CSB) that resets to code 7 with TEST low. Its frame is given in section 6
of the datasheet.

## 3. Use

The project needs `signoff`, the sign-off command of this design environment, with
ngspice 45, Icarus Verilog 13, OpenROAD and Yosys, GNU make and Python 3.11 on the path,
OpenROAD-flow-scripts in `$FLOW_HOME` and the SKY130 kit in `$PDK_ROOT`. The last line that `signoff run`
prints is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every failing item is listed in `signoff/pending`.

Two commands do all the work on a fresh clone:

| Command | What it does |
|---|---|
| `make lock` | installs the Python packages, draws the three blocks into `build/gds/` (`make gds`), runs the closed-loop lock at tt (a few minutes on one core), prints the settling time and writes `build/plots/lock_tt.png` |
| `make check` | installs the Python packages, checks that the sizing tables are current, runs pytest, draws the three blocks (`make gds`), runs `signoff run` on every configuration in `signoff/` and fails if any fails, draws the datasheet curves from those runs into `build/plots/` (`make plots`), and prints `signoff/pending` |

Neither command changes a committed file. `.ci/run` runs `make lock` and then `make check`
on the clean clone, and fails if either fails or if `git status --porcelain` then lists a
file. Other targets are `make tables` (the gm/ID and gate-delay
tables under `sizing/`, made by `guntra/tables.py`), `make test` (pytest alone), `make gds`,
`make crossings` (the crossing corners, outside CI, into `doc/crossings.rst`), `make sweep`
(the loop model over N from 714 to 858 at the three corners, outside CI, into
`doc/model_sweep.csv`), `make flow` (the control register through the OpenROAD flow into
`build/flow`), `make plots` (the datasheet curves under `build/plots/`, drawn from the run
folders that `make signoff` leaves in `build/signoff/guntra/`), `make docplots` (the same
curves from the same folders into `doc/plots/`, to be committed), and three records made
outside CI: `make partition` (each drawn block's share of the supply ripple, into
`doc/supply_partition.rst`), `make settling` (the bias lines' C/gm and the exit from TEST,
into `doc/bias_settling.rst`) and `make supply-checks` (the supply bench at reltol 1e-5 and
with its ripple shifted by 0.5 ns, into `doc/supply_checks.rst`).

## 4. Contents

The repository is laid out as follows.

| Path | Contents |
|---|---|
| `ip/` | the five blocks and the top level |
| `rtl/` | `guntra_ctrl.sv`, the serial TRIM and TEST register |
| `model/` | `guntra_loop.sv`, the real-number loop model |
| `flow/` | `run.sh` and the configuration, constraints and timer settings of the OpenROAD flow |
| `bench/` | testbench decks and the command benches (`lock.py`, `supply.py`, `power.py`, `trimming.py`, `model.py`, `ctrl.py`, `flow.py`, shared `rig.py`), their SystemVerilog testbenches, the phase-domain VCO and divider `vcodiv.spice` |
| `guntra/` | product code: trim procedure, settling and phase extractors, linear loop and filter fit, reference spur, rail coupling of an extraction (`coupling.py`), sizing tables |
| `sizing/` | generated gm/ID and gate-delay tables |
| `layout/` | `guntra_layout.py`, the gdstk script that draws the pump, trim bank and bias |
| `tools/` | plots, the model sweep, the model's lock step against the transistors' (`agreement.py`), the crossing-corner runner with its corners (`crossings.py`, `crossings.toml`), and the runners of the supply partition, the bias settling and the supply bench checks |
| `signoff/` | sign-off configurations (the macro and each drawn block), the locked limits, the pending list |
| `tests/` | pytest tests, with their inputs in `tests/cases/` and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failures, crossing record, supply partition, bias settling, supply checks, model sweep, plots |

## 5. Benches

Closed-loop benches first run the production trim at 27 C and 1.8 V on their own process,
resistor and capacitor corner, then simulate at the corner's supply and temperature with
that code. REF and FB reach the macro through `sky130_fd_sc_hd__buf_2` from sources with
0.2 ns edges and 50 Ohm, and VTUNE carries the VCO port's 0.5 pF. The closed-loop benches
start locked, from a warm state: a six-cycle run from the idle PFD gives every node of the
macro, its bias lines among them, the state it has after a few microseconds of pulses; the
VCO phase is then preset to the loop's static offset from two short runs from that state,
and warm runs at that preset go on in three-cycle pieces until the net charge per cycle
changes by less than 0.005 fC, which settles the filter's ripple and refines the preset
(doc/failures.rst 4.7). The lock and supply benches fail unless the ten-cycle FB frequency
before the step or the ripple is within 1 ppm. The benches' IBIAS source carries the 20 fF
to VDD of a real current source's drain. They simulate the extraction with its parallel fingers and its
identical trim legs merged into instances with m (4.6, 4.8). The trim bench
reads ATEST at every code in TEST mode, picks the code with `guntra/trim.py`, then measures
static UP and DOWN through the PFD and R at 1 MHz. Its runs share one netlist, so a
mismatch sample draws the same devices in each. The supply
ripple runs at 20.04 ns, so its edges slide 1 ns later each reference cycle and cross the
whole pump pulse within 20 cycles. The supply bench also prints `spur_dbc`, the 2 MHz
component of its quiet locked VTUNE over the ten quiet cycles, detrended, as a reference
spur on the transistors. The pump's block decks run `cp_charge` at codes 0, 7 and 15 with
OUT at 0.4, 0.8 and 1.2 V, printing the charge's largest excursion during the pulse pair and
the DOWN stack's headroom at 0.4 V, and `cp_supply_step` puts a 100 mV supply step before,
inside and after a pulse pair, with the bias, trim bank and pump on the stepped supply, and
prints the change in the pair's charge with the step's own coupling into OUT taken out.

The model bench trims as production does, then runs the blocks at the corner: static UP
and DOWN current at every code, the UP minus DOWN charge and width of the reset pulse with
REF and FB in phase, OUT leakage, and the admittance at VTUNE, from which R, C1 and C2 are
fitted (`guntra/loop.py`). From these it computes the linear loop's phase margin over N
from 714 to 858 with the PFD's half-period sampling delay, runs the real-number model in
Icarus for the lock step and the locked ripple, and runs `.noise` twice, with the pump's
sources on their dumps and held on into OUT. The phase-noise figure weights the second
run's excess by the reset-pulse duty and is an estimate from `.noise`. The bench fails
unless the first run reads the filter resistor's own thermal noise within 10 %. The ctrl
bench runs, in Icarus, a self-checking testbench of `guntra_ctrl` driving the loop model
(writes, read-back, malformed frames, lock and test mode) and a reset test with every
combination of known and unknown inputs. The flow bench runs `flow/run.sh` and reads the
slack of each Liberty corner and the violation counts from the flow's own reports.

## 6. Notes on CI time

The lock transient is the longest run, and its cost is stated by the counts that the lock
bench prints, because its CPU time moves with the machine's load. In the `.ci/run` below it
took 528,464 / 585,709 / 504,311 Newton iterations at 160,842 / 177,001 / 154,371 time
points (tt / slow_cold / fast_hot), within the plan's 0.5 to 0.6 million iterations at 0.15
to 0.18 million points (537,882 iterations at tt before the supply repair). The
closed-loop benches merge the extraction's parallel fingers and its identical trim legs
for this (doc/failures.rst 4.6 and 4.8); over 10 us the two merges moved the FB edges by at
most 0.1 ps and 0.05 ps. `.ci/run` runs one more lock at tt in `make lock`. `.ci/run` on a clean clone of
commit da6d1ed, with an empty HOME and nothing else running, took about 18 minutes on 8
cores and exited 0: SIGNOFF OPEN for `signoff/guntra.toml`
(only `cp_excursion`, in `signoff/pending`, open; its four planted faults caught; the
register's rows read as in the table), SIGNOFF PASS for the three drawn blocks with the trim
layout fault caught, pytest 281 passed with 7 listed misses, and the clone unchanged. The
commit after it changes only the README.
