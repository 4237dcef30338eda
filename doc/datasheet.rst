==============================
Guntra datasheet
==============================

1. Description
==============

Guntra is the phase-frequency detector, charge pump and loop filter hard
macro of an integer-N UHF receive synthesizer on SKY130. It compares a
2 MHz reference with the divided VCO clock and drives the VCO's tuning
voltage. The type-2, third-order loop filter is integrated whole, because
the pump runs at 10 uA and the filter can then use a 288 kOhm resistor
with 47 pF and 2.5 pF capacitors. Production trim of the pump current holds
Icp times R, and with it the 50 kHz loop bandwidth at N = 858, against the
spread of the poly resistor and the mirrors. The trim code and the test
mode are held by a small serial register, ``guntra_ctrl``.

The signal path is shown below. Every analog block is a hand-written SPICE
subcircuit under ``ip/``, on ``nfet_01v8``, ``pfet_01v8``, ``res_high_po``
and ``cap_mim_m3_1``.

.. code-block:: text

    IBIAS 10uA ─►┌───────────┐ VBN,VBNC ┌───────────┐ ITRIM 7.8..12.5uA
                 │guntra_bias├─────────►│guntra_trim├──────────────┐
                 └─────┬─────┘          └─────▲─────┘              │
                       │VBPC,VBNC         TRIM[3:0]                ▼
    REF ─►┌──────────┐ │  UP,UPB,DN,DNB       ▲           ┌───────────┐ VTUNE ┌───────────┐
    FB  ─►│guntra_pfd├─┼──────────────────────┼──────────►│ guntra_cp ├──────►│ guntra_lf ├─► VTUNE
          │ 9 NAND   │ └──────────────────────┼──────────►│  current- │ ATEST │ R C1 C2   │
          │ + reset  │               TEST ────┼──────────►│  steered  ├──────►│ R/8 repl. ├─► ATEST
          └──────────┘                    ┌───┴───────┐   └───────────┘       └───────────┘
                             SCK,SDI,CSB ►│guntra_ctrl│
                                          └───────────┘

The PFD is a nine-NAND tri-state detector with a reset delay, acting on
rising edges. The pump's mirror devices conduct all the time, and each
source's current is steered at its cascode between OUT and a dump, so no
current-source node floats or swings at a pulse edge. In test mode a third
UP cascode carries the UP current into a replica of one eighth of the
filter resistor, so ATEST reads Icp times R/8 and nothing sits in series
with OUT.

2. Pins
=======

The macro's pins are listed below. One supply feeds every block, and
baseband logic shares it.

=============  =========  ===================================================
Pin            Direction  Function
=============  =========  ===================================================
VDD, VSS       supply     1.62 to 1.98 V
REF            input      2 MHz reference, CMOS, rising edge active
FB             input      divided VCO clock, CMOS, rising edge active
IBIAS          input      10 uA reference current into the pin
TRIM3..TRIM0   input      trim code, 7 at nominal, from ``guntra_ctrl``
TEST           input      1 holds UP on into the replica and DOWN off
VTUNE          output     tuning voltage, 0.4 to 1.2 V in use
ATEST          output     replica drop, Icp times R/8 (0.36 V at nominal)
=============  =========  ===================================================

The control register has the pins below. It is synthesised logic on
``sky130_fd_sc_hd`` and drives TRIM and TEST.

=============  =========  ===================================================
Pin            Direction  Function
=============  =========  ===================================================
rst_n          input      asynchronous reset, active low: code 7, TEST 0
SCK            input      serial clock, data sampled on the rising edge
SDI            input      serial data, most significant bit first
CSB            input      frame select, active low; the register loads on
                          its rising edge
trim[3:0]      output     to TRIM3..TRIM0
test           output     to TEST
=============  =========  ===================================================

3. Electrical characteristics
=============================

The conditions are the three sign-off corners below. Closed-loop figures and
the model's figures are taken after production trim at 27 C and 1.8 V on
the corner's own process, resistor and capacitor corner, as production
trims the part, and then at the corner's supply and temperature.

==========  ===========  =======  ========  ==========
Corner      Transistors  VDD (V)  Temp (C)  R and MIM
==========  ===========  =======  ========  ==========
tt          tt           1.80     27        nominal
slow_cold   ss           1.62     -40       high
fast_hot    ff           1.98     85        low
==========  ===========  =======  ========  ==========

The table below gives every row of the specification and the plan's block
budgets, with the worst figure over the corners that the row covers. The
figures are from the spec stage of ``signoff run signoff/guntra.toml -j 8``
in ``.ci/run`` on a clean clone of commit d3d0642. "Extracted" means that the pump, the trim bank and the bias are
their Magic extractions and the PFD, the filter and the kit buffers on REF
and FB are schematics. "Model" means the loop model of the model bench,
whose parameters come from block runs on those same netlists at the same
corner. "RTL" is the register's SystemVerilog in Icarus, and "flow" its
routed netlist. The register's rows (``ctrl_bench``, ``ctrl_reset`` and the
three flow rows) are from ``signoff sim signoff/guntra.toml ctrl`` and
``flow`` on commit 9fb58e3, whose register is the one described here.

=================  ====================================================  ============  ===================  ==================  ==========  ======
Row                Parameter                                             Limit         Worst figure         Corner              Source      Status
=================  ====================================================  ============  ===================  ==================  ==========  ======
updn_mismatch      UP/DOWN mismatch, VTUNE 0.4 to 1.2 V, codes 0, 8, 15  2 % max       0.41 %               fast_hot            extracted   met
updn_mismatch_mc   same, 10 fixed mismatch seeds                         2 % max       1.47 %               tt, seed 1          extracted   met
cp_gain            pump slope against Icp/2pi, errors 2 to 200 ns        10 % max      3.74 %               fast_hot            extracted   met
trim_process       Icp times R after trim at 27 C and 1.8 V              5 % max       1.83 %               slow_cold           extracted   met
trim_mismatch      same, 10 fixed mismatch seeds                         5 % max       0.72 %               tt, seed 2          extracted   met
trim_drift         trimmed code over -40 to 85 C and 1.62 to 1.98 V      15 % max      4.77 %               slow_cold, -40 C    extracted   met
pretrim_spread     Icp times R at code 7, untrimmed                      printed       -10.3 to +8.8 %      all three           extracted   stretch
lock_tt            settling after N 850 to 858, 10 ppm                   100 us max    63.75 us             tt                  extracted   met
lock               same, every corner                                    100 us max    78.25 us             slow_cold           extracted   met
supply_ripple      locked VTUNE, 100 mV ripple at 50 MHz on VDD          3 mV max      2.31 mV              slow_cold           extracted   met
supply_quiet       locked VTUNE without ripple (plan budget)             1.5 mV max    1.37 mV              slow_cold           extracted   met
power              locked, VDD and IBIAS                                 220 uW max    105.3 uW             tt                  extracted   met
pm                 phase margin after trim, N 714 to 858                 40 deg min    56.15 deg            slow_cold, N 714    model       met
model_lock_tt      model's settling for the step of lock                 printed       63.75 us             tt                  model       stretch
phase_noise        filter and pump phase noise at 1 MHz, estimate        -115 dBc/Hz   -116.2 dBc/Hz        fast_hot            model       met
ref_spur           reference spur                                        -70 dBc       -71.5 dBc            slow_cold           model       met
supply_spur        reference spur from the quiet locked VTUNE            -70 dBc       -70.3 dBc            slow_cold           extracted   met
pfd_reset          coincident UP and DOWN pulse (plan budget)            1.5 to 5 ns   2.30 to 3.93 ns      all three           schematic   met
pfd_skew           UP/DOWN and complement skew (plan budget)             100 ps max    5.6 ps               fast_hot            schematic   met
cp_charge          UP minus DOWN charge per pulse pair, codes 0, 7, 15   4 fC max      2.96 fC              slow_cold, 1.2 V    extracted   met
cp_excursion       largest running charge during the pair (plan budget)  2.5 fC max    4.87 fC              slow_cold, 1.2 V    extracted   missed
cp_supply_step     pair charge moved by a 100 mV supply step             0.5 fC max    0.29 fC              fast_hot            extracted   met
cp_leak            OUT leakage, both sources on their dumps              100 pA max    2.55 pA              fast_hot, 0.4 V     extracted   met
ctrl_bench         control register bench around the loop model          0 failures    0                    RTL                 RTL         met
ctrl_reset         unknown register outputs after reset                  0             0                    RTL                 RTL         met
flow_setup         setup slack of the routed register, 5 % derate        0 ns min      24.38 ns             slow Liberty        flow        met
flow_hold          hold slack of the routed register, 5 % derate         0 ns min      0.252 ns             fast Liberty        flow        met
flow_violations    routing, DRC and antenna violations                   0             0                    routed block        flow        met
=================  ====================================================  ============  ===================  ==================  ==========  ======

The goal of the sign-off that the model's lock time agree with the
transistors' within 15 % at tt is met. The settling rows read the end of the
last ten-cycle window outside 10 ppm, and the windows end every 0.5 us, so
the model and the transistors both read 63.75 and 78.25 us at tt and
slow_cold; at fast_hot the model reads 48.75 us and the transistors
48.25 us, their interpolated crossings (48.78 and 48.74 us) falling either
side of a window's end. At a finer resolution,
``signoff sim signoff/guntra.toml lock model --corner tt`` of commit 327bbde
gives the 10 ppm crossing, interpolated between windows (``settle_interp_us``
and ``lock_interp_us``), at 64.053 us on the transistors, with the pump, trim
bank and bias extracted, and at 64.044 us on the model, 0.01 us apart. Over
the 100 us after the step the ten-cycle FB frequencies of the two differ by
at most 3.2 ppm, on an excursion of 4,850 ppm (``tools/agreement.py``).

The stretch rows gate nothing. The one missed row, the plan's budget
``cp_excursion``, is listed in ``signoff/pending`` with its reason and stays
open.

The loop values below were measured by the same run's model bench, block runs at each
corner. C2 is everything at VTUNE without the VCO port: the filter's shunt
capacitor, the pump's output and the wiring. The VCO port adds 0.5 pF. The
currents and the charge per reset pulse are at VTUNE 0.8 V, the charge with
REF and FB rising together.

==========  ====  =========  ==========  ========  ========  =========  ========  ===========  ==========
Corner      Code  Icp (uA)   UP-DOWN     R (kOhm)  C1 (pF)   C2 (pF)    Pulse     Charge per   Crossover
                             (% of Icp)                                 (ns)      pulse (fC)   N 858 (kHz)
==========  ====  =========  ==========  ========  ========  =========  ========  ===========  ==========
tt          7     10.008     -0.044      288.2     46.99     2.555      2.81      -1.62        49.95
slow_cold   3     8.741      -0.064      313.8     52.72     2.868      3.91      -2.25        46.86
fast_hot    12    11.580     +0.022      258.0     41.55     2.259      2.29      -1.56        52.71
==========  ====  =========  ==========  ========  ========  =========  ========  ===========  ==========

Over N from 714 to 858 the phase margin stays between 56.2 and 57.9 deg at
every corner, and a step of eight in N settles in 63.75 to 66.25 us at tt,
78.25 to 80.25 us at slow_cold and 48.75 to 52.25 us at fast_hot, each
sub-band chosen so that the step runs from 0.72 to 0.88 V. These are from
``make sweep`` of commit a6a8229 on the model (``doc/model_sweep.csv``).

4. Typical curves
=================

The curves below are drawn by ``make docplots`` from the run folders of the
same ``signoff run`` (commit d3d0642), and each names its run. The lock step
at tt is on the transistors, with the pump, trim bank and bias extracted.
VTUNE moves from 0.72 V to 0.88 V, and the divided clock,
averaged over ten reference cycles, is inside 10 ppm from the settling time
marked.

.. image:: plots/lock_tt.png

ATEST against the trim code at the three corners, read in TEST mode at
27 C and 1.8 V by the trim bench, with the code that the trim procedure
picks.

.. image:: plots/trim_atest.png

Static UP and DOWN current against VTUNE at codes 0, 8 and 15, from the
``updn`` bench.

.. image:: plots/updn_current.png

Pump gain against phase error, the slope of the average pump current
normalised to Icp/2pi, from the ``cpgain`` bench.

.. image:: plots/cpgain.png

The linear loop's open-loop gain and phase at N = 714 and 858 after trim,
with the PFD's half-period sampling delay, at slow_cold, where R times C1
is highest.

.. image:: plots/open_loop.png

The phase-noise estimate at the three corners, with the VTUNE noise
densities at tt.

.. image:: plots/phase_noise.png

5. Trim procedure
=================

The part is trimmed once, at 27 C and 1.8 V. With TEST at 1, ATEST is read
at each of the 16 codes. Eight times each reading is Icp times R, because
the replica is one unit of the eight that make R. The procedure
(``guntra/trim.py``) picks the code whose Icp times R is nearest the
nominal P0 = 2.88 V, and ties go to the lower code. It refuses the readings
if any lies outside 0.2 to 0.6 V (a missing IBIAS or an open TEST path
reads near 0 V), if they do not rise with the code, or if P0 lies outside
the range of codes 0 to 15. Each code step is IBIAS/32, 3.1 % of Icp at
code 7, and the range corrects an Icp times R error from -20 % to +28 %.

The code found is then written over the serial port with TEST at 0. The
trim holds Icp times R, not R times C1, so the zero and the settling time
move with the MIM corner.

6. Serial register
==================

A frame is CSB low, five bits on SDI sampled at SCK's rising edges with the
most significant bit first, and CSB high. The register loads at CSB's
rising edge if and only if exactly five bits were clocked. A frame of any
other length, or one cut short by CSB, leaves the register as it was. SCK
edges while CSB is high shift nothing.

======  =========  ==============================================
Bit     Field      Function
======  =========  ==============================================
4       TEST       1: UP into the replica, DOWN off
3..0    TRIM[3:0]  trim code, Icp = IBIAS (25 + code) / 32
======  =========  ==============================================

The register is timed by the kit's stock OpenROAD flow for sky130hd
(``flow/run.sh``) at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C,
1.95 V) Liberty corners with a 5 % derate, for a 10 MHz SCK, SDI changed
within 10 ns after SCK falls, and CSB rising and falling half a bit from the
nearest SCK rise. The routed block has 24.4 ns of setup slack (the 25 ns
bound on the release of rst_n) and 0.25 ns of hold slack, and no routing,
DRC or antenna violation (``signoff sim signoff/guntra.toml flow`` on
commit 9fb58e3). The frame start
is marked by a flop clocked on CSB's fall, and the first SCK edge of a frame
restarts the bit count, so no edge both clears and reads the count.

7. Layout
=========

The pump, the trim bank and the bias are drawn by ``layout/guntra_layout.py``
with gdstk and pass Magic DRC and netgen LVS in their own configurations.
The PFD and the filter are schematics. The areas below are the bounding
boxes of the drawn cells in the GDS that ``make gds`` writes.

===========  ==========  ===========  ==========
Block        Width (um)  Height (um)  Area (um2)
===========  ==========  ===========  ==========
guntra_cp    99.1        132.2        13,102
guntra_trim  128.1       18.7         2,388
guntra_bias  166.7       19.6         3,258
===========  ==========  ===========  ==========

The filter's capacitors are about 23,200 um2 of MIM for C1 and 1,240 um2 for
C2, and its nine resistor units about 470 um2 of poly, from the schematic's
device sizes. They are not drawn.

The UP mirror devices (reference, copy and source) are split into equal
fingers in two rows, common-centroid, with a dummy finger at each row end,
in one n-well with its n-tap ring on VDD. The two DOWN mirror devices are
one common-centroid row with end dummies in a p-tap ring. The trim legs are
one row of identical leg cells, the switched groups spread symmetrically
about its centre, with a dummy leg at each end.

.. image:: plots/layout_guntra_cp.png

.. image:: plots/layout_guntra_trim.png

.. image:: plots/layout_guntra_bias.png

8. Notes
========

The phase noise is an estimate. ngspice has no periodic noise analysis and
its devices are silent in transient, so the model bench runs ``.noise`` of
the filter with the pump's sources steered to their dumps, and again with
both sources held on into OUT. The second run's excess is weighted by the
reset-pulse duty, the share of each reference cycle in which both sources
conduct, and the VTUNE density is turned into VCO phase noise with
Kv = 100 MHz/V inside the closed loop. The bench checks that the filter run
reads the resistor's own thermal noise through the filter within 10 %, so
the poly resistors make their noise in that run.

The reference spur comes from the loop model's locked VTUNE at N = 858,
whose component at 2 MHz is taken over whole reference cycles as narrowband
FM. The model injects each reset pulse's measured UP minus DOWN charge at
the end of the pulse. It does not model the pump's edges within the pulse,
and so it reads low. The supply bench takes the same fundamental from its
own locked VTUNE without ripple, over ten whole detrended cycles, as the
stretch row ``supply_spur`` on the transistors: -79.4, -70.3 and -79.2 dBc
at tt, slow_cold and fast_hot with the pump, trim bank and bias extracted. That is a cross-check, not a figure of the row, which is on the
model.

The lock time of the model is compared with the transistors' at tt, and the
agreement is a goal of the sign-off. The phase margin is judged on the
linear model only. ngspice models no gradient, so no simulated figure shows
what the common-centroid placement buys.

The supply ripple row is met on the extraction at every corner: the locked
VTUNE moves 1.82, 2.31 and 1.78 mV peak to peak with 100 mV of ripple at tt,
slow_cold and fast_hot, against the specification's 3 mV (the plan aims at
2 mV, which slow_cold misses). Without ripple it moves 1.21, 1.37 and
1.16 mV, against the plan's 1.5 mV. The UP dump returns through a diode near
the locked VTUNE, so that the UP cascodes' DIBL leaves their source node
still as the current steers, and a MIM from the DOWN sink's drain to VDD
balances that node's wiring to VSS-side nets under a supply step
(``doc/failures.rst`` 1.10 and 1.11). ``cp_charge`` reads 2.96 fC at worst
and a supply step inside the pair moves its charge by 0.29 fC at most. The
running charge during a pair still reaches 4.87 fC against 2.5 fC at
slow_cold, code 15, OUT 1.2 V, where the UP dump gate falls about 0.1 ns
before the output gate rises and the canceller's return leads the kick's;
it stands in ``signoff/pending``.
