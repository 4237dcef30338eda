==============================
Guntra design failures
==============================

Each failure met while the macro was designed is kept here with its cause
and its fix. Open items are also listed in ``signoff/pending``. Every figure
below is from the schematic (transistor netlists with estimated wire loads),
from the bench or block run named with it. None is from a layout or the
model.

1. Pump gate switches
=====================

1.1 UP cascode gates could not reach VBPC
------------------------------------------

A PMOS switch was first meant to pass VBPC to the UP output and dump
cascode gates. VBPC is 0.24 to 0.77 V over the corners, below the PMOS
threshold, and a 1 um PMOS passing 0.85 V measured 170 kOhm at tt and
7.5 MOhm at slow_cold. Each UP gate driver is now an inverter whose low
rail is VBPC, so an NMOS passes it. The resistances are from DC block runs
of one switch at tt and slow_cold.

1.2 DOWN cascode gates did not reach VBNC at slow_cold
-------------------------------------------------------

VBNC is 0.92 V at slow_cold. The NMOS switch that passed it to the DOWN
output cascode gate had about 0.7 V of gate drive against a body-shifted
threshold near 0.9 V, and the PMOS threshold there is 0.93 V, so no switch
of either kind conducts well. The gate reached 0.77 V by the end of a 2 ns
pulse and the pulse sank almost no charge. ``cp_charge.charge_fc`` read
14.6 fC at slow_cold against the 4 fC budget, ``cpgain`` read 33.5 %, and
the closed loop at slow_cold could not be preset to its lock point.

Replica-diode gate drivers were tried first. They are too slow, because the
L = 2 um diode has an ft near 0.27 GHz at slow_cold, and they read 15.4 fC.
A PMOS with its well tied to VBNC beside each NMOS switch conducts only
below threshold and gained about 20 mV.

The DOWN cascode gate is now held at VBNC, so node k stays at the
reference's drain voltage. Two NMOS switches with full-swing gates sit
above the cascode and steer the current to OUT or to a dump at VDD. Their
common node k2 steps from the dump level to OUT when DN rises, and that
charge is lost from the DOWN pulse. The switch widths set the step so that
the loss follows the UP side's own loss of about 4.5 fC per 2 ns pulse, so
a change to the UP gate drivers needs the widths redone. The table below
gives the results at OUT 0.8 V, from block runs of ``cp_charge`` and
``updn`` on the schematic.

============================  =========  ============
Corner                        charge_fc  mismatch_pct
============================  =========  ============
tt                            1.12       0.14
slow_cold                     2.87       0.14
fast_hot                      2.29       0.20
ss, -40 C, 1.98 V             0.69       0.29
ff, 85 C, 1.62 V              1.71       0.23
============================  =========  ============

The charges on k2 are below ngspice's default chgtol, so ``cpgain`` must
run with ``trtol=1`` (as the sign-off options give it). Without it the
step control passes over them and the gain error reads 56 %.

1.3 DOWN charge followed supply ripple
-------------------------------------

The supply bench read 4.46, 4.90 and 4.31 mV at tt, slow_cold and fast_hot
against 3 mV. A block deck (PFD, bias, trim and pump, OUT held at 0.88 V,
FB 0.15 ns early, 100 mV square ripple of 20 ns period on VDD) gave a
spread of net charge per reference cycle over the ripple delay of 4.35 fC
at tt and 4.63 fC at slow_cold.

The DOWN switch and dump gates were driven high to VDD. Node k2 therefore
followed VDD in the dump state and while DN was asserted, with slopes of
about 0.9 and 0.6, and the charge that the DOWN pulse loses on k2 depended
on VDD at turn-on and at turn-off. Running the PFD from a clean supply
changed the spread by 0.2 fC only.

The DOWN driver pull-ups now take VDD through a 21 kOhm res_high_po and
1.8 pF MIM filter (vddf, 38 ns). The block spread is then 1.84, 1.24 and
1.93 fC. ``cp_charge``, ``updn`` and ``cpgain`` moved by less than 0.2 fC,
0.001 % and 0.03 %.

The remainder comes from the UP source node a, whose capacitance to VSS
(the 10 fF wire estimate) is charged from the UP current at each supply
step. In a block run with that load tied to VDD instead, the spread fell
to 0.41 fC at tt and 0.52 fC at fast_hot. The estimate is left to VSS until
the layout shows where node a is routed, so the row stays pending.

2. Bias
=======

2.1 Zero-current state
----------------------

The first bias cascoded the VBPC branch with VBNC. At fast_hot it settled
with every bias node at a rail and no current. The VBPC and VBNC branches
now take only VBN, which is set by the IBIAS pin, and a supply ramp at
slow_cold and fast_hot settles to the operating point within 5 us.

3. Phase detector
=================

3.1 Reset pulse near its lower limit
------------------------------------

With the reset delay chain at L = 1.0 um the pulse was 1.80 ns at ss,
1.98 V and -40 C, because the chain follows the supply more than the
process. The chain was moved to L = 1.1 um, which gives 2.30 to 3.93 ns
over tt, slow_cold, fast_hot and the two crossings (``pfd_reset`` bench).

3.2 Output keepers
------------------

Weak cross-coupled keepers between the output driver inputs widened the
UP/UPB crossing offset to 14 ps at tt and 16 ps at ff, 1.62 V, 85 C. They
were removed, and the matched pass-gate path alone gives 2 to 8 ps
(``pfd_reset`` bench, all five cases).

4. Testbenches
==============

4.1 FB edges stepped over
-------------------------

The bench VCO first drove its output from a B-source straight into the
kit buffer. ngspice stepped over the 0.2 ns edges at its default trtol of
7, because a B-source holds no charge and the buffer's gate charge is
below chgtol, so FB edges were placed up to 2 ns off. A 50 Ohm, 1 pF
source impedance now gives the step control a charge to watch, and the
closed-loop benches run with reltol=1e-4 and trtol=1. In a run of
``vcodiv`` alone at tt, VTUNE fixed and N stepped from 850 to 858, the FB
edge error over 100 us is then under 1 ps against the exact solution.

4.2 Lock bench not started locked
---------------------------------

The first lock bench run at tt presets VTUNE and the C1 node to the lock voltage with
the VCO phase aligned to REF. The ten-cycle FB frequency before the step
read 5.5 ppm off, against the 1 ppm that the settling extractor accepts.
The locked loop sits at a static offset of about -160 ps (FB early) at tt,
set by buffer, PFD and pump charge injection, and the net charge from any
other phase moves VTUNE through R at once. A preset from the charge drift
alone converged too slowly, and a fit within one run failed at slow_cold
and fast_hot, where the phase hardly moves. The preset now comes from two
short runs started 200 ps apart. The line through their charge per cycle
against the FB minus REF time at the pins gives the phase of zero charge,
and a third run refines it. In a run of the same deck at tt the pre-step
frequency then reads within 0.4 ppm, and the lock bench starts locked at
every corner.

4.3 cpgain measurements lost between runs
-----------------------------------------

ngspice keeps each ``meas`` result in the plot of its own transient, so a
gain formed after the next run read an empty vector. Each result is now
copied into a control variable before the next run.

4.4 Ringing in the held-OUT current
-----------------------------------

With the trapezoidal method the current into the OUT source rang by 20 nA
from step to step in ``cp_charge``. The net charge was unchanged, but the
readings were not usable. That bench runs with ``method=gear``.

4.5 Trim readings and Icp from different mismatch draws
-------------------------------------------------------

The trim bench first read ATEST from the whole macro and measured Icp and R
on the blocks instanced one by one. ngspice draws each device's mismatch in
netlist order, so in a mismatch sample the two runs drew different devices,
and the code was judged on a part other than the one trimmed. Every run of
the trim bench now uses one netlist, the macro with VTUNE held, and only
source values change between runs. The same sample then reads the same
ATEST in both (0.362121 V at code 7, seed 4).
