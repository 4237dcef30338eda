==============================
Guntra design failures
==============================

Each failure met while the macro was designed is kept here with its cause
and its fix. Open items are also listed in ``signoff/pending``. Every figure
below names the bench or block run that made it and says whether it comes
from the schematic (transistor netlists with estimated wire loads) or from
an extracted layout. Section 5 is about the loop model itself.

1. Pump gate switches
=====================

1.1 UP cascode gates could not reach VBPC
-----------------------------------------

A PMOS switch was first meant to pass VBPC to the UP output and dump
cascode gates. VBPC is 0.24 to 0.77 V over the corners, below the PMOS
threshold, and a 1 um PMOS passing 0.85 V measured 170 kOhm at tt and
7.5 MOhm at slow_cold. Each UP gate driver is now an inverter whose low
rail is VBPC, so an NMOS passes it. The resistances are from DC block runs
of one switch at tt and slow_cold.

1.2 DOWN cascode gates did not reach VBNC at slow_cold
------------------------------------------------------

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
--------------------------------------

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

The vddf filter was later removed, when the DOWN switch gates moved to the
rail vgh of section 1.4, which no longer follows VDD.

1.4 Charge per pulse followed VTUNE
-----------------------------------

In the first cut the DOWN switches had full-swing gates and worked in
triode, so their common node k2 stepped from the dump level (1.14 V at
fast_hot) to OUT at every DOWN pulse, and that charge moved with VTUNE.
``cp_charge`` with OUT held at 0.4, 0.8 and 1.2 V read +6.5, -1.1 and
-3.1 fC at tt and +10.2, +2.3 and -2.4 fC at fast_hot (schematic). The
switch widths had been chosen to cancel the UP side's loss at 0.8 V only.

Three other forms were tried in block runs of the pulse-pair deck with UP
or DOWN pulsed alone, on the schematic:

* DOWN steered at its cascode's source, as UP is, with each cascode gate
  driven between VSS and VBNC through a pass pair whose PMOS sits in a well
  of its own. At slow_cold VBNC (0.92 V) is passed only in subthreshold, and
  a 2 ns DOWN pulse delivered 3 to 7 fC of the 20 fC it should, with pass
  devices up to 40 um wide.
* Both dumps held at OUT by two parallel single-stage OTAs, one with an
  NMOS and one with a PMOS input pair. The PMOS threshold near 1 V leaves
  no pair working between 0.52 and 0.85 V at slow_cold, and there the dump
  node rose to the UP source node.
* Source switches between each mirror device and static cascodes. The off
  cascode's source then floats, and its charge (the cascode's gate capacitance
  times 0.2 to 0.3 V) is drawn from OUT through subthreshold conduction long
  after the pulse. A 2 ns DOWN pulse delivered 23 to 34 fC at fast_hot
  depending on the cascode's length.

The DOWN switches now stay in saturation. Their gates rise only to a rail
vgh, made by a quarter of Icp through a quarter-width replica switch into a
res_high_po, so k2 sits at 0.38 V in both states whatever OUT is. The drop
is Icp times a poly resistor, which trim holds. ``cp_charge`` then read 0.92,
1.03 and 1.68 fC at tt, 0.75, 1.52 and 2.34 fC at slow_cold and 1.26, 0.50
and 1.08 fC at fast_hot (schematic pump, extracted trim bank and bias).

1.5 UP charge lost to the gate rail
-----------------------------------

Each falling UP cascode gate discharges into vbpcn, the on-level rail of
both UP gates. With 1.8 pF on that rail it rose 18 mV at the start of an UP
pulse at fast_hot and did not recover within the pulse, node a followed it,
and the UP pulse delivered about 3 fC less than DOWN (block run of the
pulse-pair deck, schematic). vbpcn now has 9.8 pF of MIM over the mirrors,
and it moves 4 mV.

The UP gate drivers had equal pull-up and pull-down, so both UP cascodes were
off at each crossover and node a rose 30 mV. Their pull-downs are now three
times their pull-ups, and the DOWN drivers have strong pull-ups and weak
pull-downs, so that each pair of steering devices overlaps at its crossover.
At slow_cold the DOWN pair still does not (sections 1.7 and 1.8).

1.6 VTUNE dip at each reference edge
------------------------------------

The UP output cascode's gate overlap took about 8 fC from OUT when UP turned
on and returned it when UP turned off, so the locked VTUNE dipped 2.2 mV for
the length of each reset pulse at fast_hot (``supply``, schematic, first
cut). A half-width cascode on OUT gated by the dump gate returned the charge,
but the overlapping crossovers of section 1.5 delay the dump gate's rise, and
the charge excursion during a reset pulse was still -2.7 to 0 fC. The charge
now comes back through a 3.6 fF MIM from the DOWN output switch gate, which in
lock rises and falls with the UP gate, over a swing within 3% of it at every
corner. The excursion is -1.9 to +0.6 fC at fast_hot (block run of the
pulse-pair deck with a PFD-like pair, schematic), and OUT gains no junction
in the n-well.

This did not meet ``supply_quiet`` or ``supply_ripple``. In lock UP leads DN
by about 90 ps, and for that time the UP kick has no DOWN edge against it.
The supply bench read quiet 2.34, 2.92 and 2.12 mV and ripple 3.60, 4.45 and
3.50 mV at tt, slow_cold and fast_hot on the schematic, and quiet 2.96, 3.76
and 2.84 mV and ripple 4.43, 5.65 and 4.37 mV with the drawn pump extracted
(``signoff run`` of commit a71373a). The half-width cascode had read quiet
1.25 mV and ripple 3.07 mV at fast_hot (schematic). ``doc/plots/vtune_cycle.png``
shows the locked VTUNE over one reference cycle at fast_hot: the first cut,
the drawn pump of commit a71373a and the pump of section 1.8.

1.7 DOWN switch turn-on gap at slow_cold
----------------------------------------

The extracted supply runs at slow_cold show VTUNE rising 2 mV within 1.5 ns
of the REF edge and decaying over the reset pulse. The waveforms of the same
deck with the pump's gate nodes saved show the cause: DN rises at 1.0 ns,
the dump switch gate gdd falls by 1.2 ns, but the output switch gate gdo
takes until 2.2 ns to reach vgh. Each switch conducts only within about
150 mV of vgh, so both are off for about 1 ns, the sink pulls k2 down
150 mV, and UP alone charges OUT. The charge comes back when the output
switch conducts. The NOR's PMOS pull-ups take their source from vgh (1.22 V
at slow_cold) with their well at VDD, so they have about 0.17 V of
overdrive there.

Two changes were tried on the extracted netlist of the supply runs, with
the netlist edited in place (the same runs as above otherwise):

* The compensating MIM from the UP dump gate gud, which rises with the UP
  edge, in place of gdo: quiet 2.13, 3.38 and 1.68 mV and ripple 3.83, 5.48
  and 3.14 mV at tt, slow_cold and fast_hot. Better at tt and fast_hot, not
  at slow_cold.
* NOR pull-ups twice and four times as wide: 3.29 and 3.80 mV quiet at
  slow_cold. Slower DOWN driver pull-downs (L 0.6 and 1.0 um in place of
  0.3): 3.45 and 3.57 mV. Neither closes the gap, because the pull-up
  current, not the pull-down, sets it.

The fix left open was a faster rise of the switch gates to vgh: the pull-up
PMOS in a well of their own tied to vgh, which returns their threshold to
that without body bias, or a gate rail that the drivers do not have to
reach through a weak device. Section 1.8 takes the first.

1.8 Switch drivers in a well at vgh, and the kick left uncompensated
--------------------------------------------------------------------

The DOWN band's n-well, which holds only the four pull-ups of the NOR and
NAND, is now tied to vgh by its tap in place of VDD. On the extracted
netlist of the slow_cold supply run (``signoff sim signoff/guntra.toml
supply``, blocks of commit 29baad9), edited in place, the output switch
gate then rose in about 0.5 ns in place of 0.8 ns, k2 dipped to 0.21 V in
place of 0.19 V, and quiet fell from 3.76 to 3.31 mV. The gap does not
close: the DOWN current still reaches OUT about 0.3 ns after the UP current.

With the faster gate the compensating MIM was moved and resized on the same
edited netlists (quiet and ripple in mV at tt, slow_cold and fast_hot):

* 1.2 um MIM from the UP dump gate gud, which moves with the UP gate
  without delay: 1.94 / 3.65, 2.97 / 5.14, 1.73 / 3.19.
* 1.0 um from gud: 1.74 / 3.42, 2.64 / 4.72, 1.69 / 3.31.
* 0.9 um from gud, under the kit's 1 um minimum MIM width (capm.1), to
  see the trend: 1.65 / 3.48, 2.49 / 4.53, 1.69 / 3.40.
* No MIM: 1.84 / 3.85, 1.66 / 4.02, 2.07 / 3.85.
* Slower DOWN driver pull-downs (L 1.0 and 2.0 um) with the 1.2 um MIM from
  gud: 3.14 and 3.43 mV quiet at slow_cold.

At slow_cold the UP kick, about 5 fC taken from OUT as UP turns on, offsets
the charge that UP delivers before the DOWN current arrives, so cancelling
the kick makes the slow corner worse. With no MIM the worst corner is
lowest, and that is the committed pump. Drawn and extracted (``signoff sim
signoff/guntra.toml supply --corner tt,slow_cold,fast_hot``, with the bench
options of section 4.7) it reads quiet 1.84, 1.66 and 2.06 mV and ripple
3.84, 4.03 and 3.84 mV at tt, slow_cold and fast_hot, against 1.5 and 3 mV.
``cp_charge`` reads 3.10 fC at most (slow_cold, OUT 1.2 V). Both supply rows
stay pending. What is left is the DOWN path's turn-on delay against the UP
path's at each corner; matching the two paths' delays over the corners is
not yet designed.

Under ripple (the same fast_hot run, the 25 cycles with ripple read one by
one), VTUNE follows each 100 mV supply step by about 0.33 mV, which is the
OUT to VDD coupling of L2 in doc/design_review.rst, and each pulse leaves a
step of up to 0.6 mV either way, depending on the supply level at the REF
edge. The peak-to-peak of a cycle moves from 1.85 to 2.97 mV as the ripple
phase slides over the pulse, so the pump's net charge per pulse follows the
supply level at the edge, by up to about 2 fC either way over the 100 mV
peak-to-peak ripple. Which node carries that is not yet found.

1.9 Supply rejection lost in the drawing
----------------------------------------

With the pump, trim bank and bias drawn, ``supply_ripple`` read 3.84, 4.03
and 3.84 mV at tt, slow_cold and fast_hot, against 1.92, 1.78 and 2.08 mV
with every block a schematic. ``make partition`` (doc/supply_partition.rst,
blocks of commit 33fdb24) exchanged each drawn block between extraction and
schematic: the trim bank carried about 1.0 mV of the excess, the pump 0.7 to
0.8 mV and the bias 0.15 to 0.2 mV, and ripple on the PFD's or the trim
bank's own supply added at most 0.22 mV. The carrier was VBNC, the cascode
gate line of the bias, the trim bank and the pump, with 0.87 pF to VSS and
38.5 fF of wiring to nets that follow VDD: 21 fF to ITRIM and 5.2 fF to VDD
in the trim bank, where the VBNC bus ran between the ITRIM bus and the
legs, and 7.7 fF to VDD and 3.5 fF to VBPC in the bias (``guntra.coupling``
on the extractions). Each 100 mV supply step moved it by about 4 mV.

Attempt 1, the drawing. VBNC now runs over the units past a VSS bus, with
only VSS-side buses beside it, and every VDD-side and logic bus lies above
the legs, in both rows. A MIM over each row (3.2 pF in the trim bank,
3.0 pF in the bias) brings VBNC's decoupling to 7.3 pF, and its wiring to
the other rail is 14.1 fF, 0.19 %. In the pump a VSS riser now keeps the
vgh and ng risers off the VDD-side ones. With the pump of commit 33fdb24
(commit 2cae6bf; ``signoff sim signoff/guntra.toml supply`` at each corner,
six warm cycles) ripple fell to 2.60, 2.40 and 2.85 mV and quiet stayed at
1.83, 1.66 and 2.07 mV, the pump's dipole of section 1.8.

Attempt 2, a kick canceller on the DOWN output gate. A 4.1 fF MIM from gdo
to OUT, with the NOR's static TEST device moved to the rail so that gdo
rises without charging an inner node first, the dump gate's pull-up at
3 um and the NAND's pull-ups at 12 um. On the extracted pump (not
committed) quiet read 3.12, 3.50 and 2.56 mV and ripple 3.81, 4.24 and
3.38 mV. In lock DN starts after UP by the static phase offset, so the kick
stood uncancelled for that time at every REF edge and again at the pulse's
end: VTUNE showed a 1.4 mV spike on each edge of the pulse.

Attempt 3, the canceller on the UP dump gate gud, which swings opposite to
guo between the same rails and at the same moment, 4.1 fF (commit 861987e).
Quiet 1.00, 2.25 and 0.93 mV, ripple 1.93, 3.13 and 1.87 mV. tt and
fast_hot improved by half, slow_cold got worse: there the extracted DOWN
output gate rose to its threshold about 0.15 ns later than the schematic's
(block run of the pulse pair at slow_cold, gdo through 1.0 V at 0.39 ns
against 0.24 ns), and UP charged OUT alone while the canceller had already
returned the kick. The gate's wiring is only 7 fF, but 1.7 fF of it was to
gdd and 1.1 fF to DNB, which swing the other way; the DOWN band's tracks
now put gdo between VBNC and vgh. With that, 16 um NOR pull-ups and the
4.1 fF canceller, quiet read 1.19, 2.33 and 1.40 mV on the extraction; a
faster guo release (pull-up at 3 um) then turned the pulse's end into a
spike at tt and fast_hot (quiet 1.64, 2.05 and 1.89 mV).

Attempt 4, the committed pump (commit 19c6622). The NOR's pull-ups are
16 um, the UP gate pull-downs 2 um, the NOR's pull-downs 1 um at minimum
length, because at DN's fall the dump restores k2 from VDD and the order of
the two gates does not matter, and the canceller is 2.8 fF. On edited
copies of the extraction (``netlist`` key, the same bench) the canceller at
4.1, 3.3 and 2.8 fF gave slow_cold quiet 2.15, 1.67 and 1.57 mV, and the
2.8 fF copy read quiet 1.28, 1.57 and 1.33 mV and ripple 2.08, 2.54 and
2.23 mV at tt, slow_cold and fast_hot. The figures of the committed drawing
are in the README's results. ``supply_ripple`` is met at every corner on the
extraction. ``supply_quiet`` misses at slow_cold by
0.06 mV, and ripple is over the 2 mV aimed at slow_cold and fast_hot.

What is left at slow_cold: the DOWN current still reaches OUT later than
the UP current, by about 0.1 ns on the extraction, because the switch gate
rises to vgh through PMOS pull-ups with about 0.35 V of overdrive, and the
pump's charge drifts during the 4 ns reset pulse as node a and k2 settle
after the steering (about 0.3 uA over the pulse). The excursion of the
charge during a pulse pair (row ``cp_excursion``, 2.5 fC) is 3 to 6 fC on
the block bench, which drives UP and DOWN at the same instant, and is not
met.

``make crossings`` ran again on these blocks (doc/crossings.rst, commit
988a802): 91 of its 92 figures are met. ``cp_charge`` reads 4.20 fC at the
slow transistors with low R and C, -40 C and 1.62 V, at code 15 and OUT
1.2 V, against 4 fC. Trim picks code 3 or 4 at the slow corners, so the
product does not run there at code 15; the case is listed in
``signoff/pending``.

1.10 A supply step inside the pulse pair
----------------------------------------

``cp_supply_step`` read 0.50, 0.45 and 0.57 fC at tt, slow_cold and
fast_hot on the extracted blocks (limit 0.5), worst with the step 0.5 ns
into the pair, and 0.52 fC at fast_hot with the step 1 ns before it. With
all three blocks as schematics it read 0.12 fC at fast_hot
(``signoff sim signoff/guntra.toml cp_supply_step --schematic``), so the
drawing carried it.

The waveforms of a copy of the bench's deck at fast_hot (the step 1 ns
before the pair, each run less its twin without the step) showed two
parts. Node a, the UP source's drain, lagged VDD by 3 mV 1 ns after the
step and recovered over about 1 ns, with a 0.8 mV tail that follows
vbpcn. It has 7.7 fF of wiring to nets that do not follow VDD (2.2 fF to
ATR, 2.1 fF to OUT, 2.5 fF to VSS, 0.9 fF to ng and vgh), and that charge,
0.77 fC for 100 mV, comes from its cascodes, from OUT when the step falls
in a pulse. Dropping those five capacitors in a copy of the extraction cut
the step 0.5 ns in from 0.57 to 0.11 fC and the step before from 0.52 to
0.24 fC. The rest was the UP output gate: its pull-down's overdrive is UP's
level, which the PFD holds, less vbpcn, which follows VDD, so guo fell
40 ps later after the step and the UP current started later.

The straps of the UP cascode strip carry a's wiring: Magic on a copy of
the drawing with a's straps cut from their bus gave 2.0 of OUT's 2.1 fF to
a between the straps beside OUT's (1.3 fF in local interconnect and
contacts, 0.7 fF in met1). Every finger puts its source beside its drain,
and widening a's regions from 0.30 to 1.30 um left 1.78 fF, so the
drawing cannot shed it.

Attempt 1: the UP output gate's pull-down at 4 um and a 4.4 fF MIM from k2
to VDD, which feeds the DOWN switch that conducts a like charge (commit not
kept; the same benches). The step read 0.30, 0.27 and 0.36 fC and
``cp_charge`` 3.64 fC at worst, but ``supply_quiet`` rose to 1.21, 1.92 and
1.54 mV at tt, slow_cold and fast_hot. Exchanged one at a time (edited
copies of the extraction, ``netlist`` key), the faster pull-down gave 1.85
and 1.54 mV at slow_cold and fast_hot and the MIM on k2 1.66 and 1.33 mV:
guo now fell ahead of the canceller's gud, and the locked VTUNE's dip at
the pulse's start at slow_cold went from -0.25 to -0.5 mV; with the MIM on
k2 the locked pulse's plateau stood about 0.1 mV higher.

Attempt 2: k2 as slow as a, with 50 or 100 fF more to VSS beside the
MIM. The step before the pair improved (0.45 and 0.43 fC at fast_hot
against 0.51), but at OUT 0.4 V the DOWN switch leaves saturation, k2
steps between the two states, and with 100 fF the pair's charge read
16 fC at slow_cold, code 15.

The fix: the MIM on k, the DOWN sink's drain, which like a is a wide
drain that settles through a cascode, so the step before the pair
balances as well as the step inside it. It leaves the DOWN switching and
the pair's charge as they were (-1.43, -1.96 and -2.46 fC at
fast_hot, tt and slow_cold, unchanged), and a swept size (1.3, 1.7, 2.0
and 2.3 um square) gave the worst step 0.45, 0.36, 0.29 and 0.39 fC over
the three corners. At 2.0 um (9.5 fF) the drawn pump (commit 25dc845)
gives 0.08, 0.23 and 0.27 fC at tt, slow_cold and fast_hot, and the supply
bench quiet 1.28, 1.56 and 1.33 mV and ripple 1.91, 2.40 and 2.01 mV, the
ripple 0.1 to 0.2 mV lower than before (``signoff sim
signoff/guntra.toml supply`` and ``cp_supply_step`` at the three corners).

1.11 Node a moved by the cascodes' DIBL
---------------------------------------

The UP dump cascode returned to VSS and the output cascode to OUT, so the
two saw 1.4 V and 0.6 V across them at slow_cold and OUT 0.8 V. Their DIBL
set node a 4.0 mV lower while the dump conducted than while OUT did (DC
runs of the extracted block deck at slow_cold, UP held off and on), and at
each UP edge a's 0.2 pF took that step's charge from OUT. It made the
pair's charge more negative as OUT rose: ``cp_charge`` read 4.11 fC at
slow_cold, code 15, OUT 1.2 V, and the pair of ``cp_supply_step`` (code 7,
OUT 0.8 V) -2.46 fC. In lock UP leads DOWN to make that charge up, and the
lead sets the plateau of ``supply_quiet`` (1.56 mV at slow_cold).

The fix: the dump returns through an NMOS diode, 1 um by 1 um, whose gate
voltage at Icp, 0.88, 0.92 and 0.85 V at tt, slow_cold and fast_hot, lies
near the locked VTUNE (0.88 V on the bench). Node a now moves -0.8 mV as
the current steers at slow_cold. On an edited copy of the extraction the
supply bench read quiet 1.10, 1.25 and 1.31 mV. Drawn (commit 8e0c41a,
the diode right of the ports, level with the cascodes, with its own tap):

- the pair's charge at OUT 0.8 V, code 7: -1.38, -1.56 and -1.05 fC at tt,
  slow_cold and fast_hot, from -1.96, -2.46 and -1.43 fC
  (``cp_supply_step``, which also reads 0.12, 0.25 and 0.29 fC);
- ``cp_charge`` 2.96 fC at worst, from 4.11 fC; ``cp_excursion`` 4.87 fC
  at worst, from 5.92 fC, and 15 of the 27 points still over 2.5 fC;
- ``supply_quiet`` 1.21, 1.37 and 1.16 mV, ``supply_ripple`` 1.82, 2.31
  and 1.78 mV, ``supply_spur`` -79.4, -70.3 and -79.2 dBc;
- the model's ``ref_spur`` -71.5 dBc at slow_cold, from -68.3 dBc, and
  -79.0 dBc at fast_hot.

Each figure is from ``signoff sim signoff/guntra.toml`` with the bench
named, at the three corners (the model at slow_cold and fast_hot). The
quiet figure is within the row's 1.5 mV at every corner but not within the
1.0 mV of the plan's budget, and the ripple is over the 2 mV aimed at
slow_cold.

The diode moves the balance point, not the slope: below it the pair's
charge now rises. ``make crossings`` (doc/crossings.rst, commit 8f80652)
meets 91 of its 92 figures; ``cp_charge`` reads 4.52 fC at the slow
transistors with low R and C, -40 C and 1.62 V, at code 0 and OUT 0.4 V,
where the trim picks code 3 or 4. The case is listed in
``signoff/pending``.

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

4.6 Lock runs past the bench time-out with the extracted blocks
---------------------------------------------------------------

With the drawn blocks extracted, the lock bench did not finish within
signoff's 20 minutes at any corner, and ``signoff run`` failed. A 10 us
piece of the tt lock deck took 13,500 time points. Steps were held near
10 ps for about 0.8 ns around each clock edge, and the extraction has about
430 MOS instances (every finger and end dummy on its own), against about
290 in the schematics, at some 2.6 ms a Newton iteration.

Two changes were tried:

* The closed-loop benches merge the parallel fingers of each device into
  one instance with m, their junction areas and perimeters summed, and drop
  the end dummies whose four nets are one (``merge_fingers`` in
  ``bench/rig.py``). Over the same 10 us the FB edges moved by 0.1 ps at
  most, and the CPU time fell from about 95 s to 36 s. This is kept.
* chgtol=1e-13 in place of the default 1e-14. The time points fell to
  7,800 and the FB edges moved by 4.4 ps at most over 10 us. The tt lock
  transient then took 314 s of CPU run alone (``signoff sim
  signoff/guntra.toml lock --corner tt``, commit 8fae730) and 535 to 567 s
  inside ``signoff run`` on 8 loaded cores, with the same iteration count.
  But in the ``signoff run`` of ``.ci/run`` the phase preset left the
  pre-step frequency 1.11 ppm off at slow_cold (commit c41953c), and with a
  second refining preset run 1.01 and 1.18 ppm off at tt and fast_hot, over
  the 1 ppm the lock bench accepts. chgtol was put back to its default.

With merging alone the lock transient took 477 s at tt and 555 s at
slow_cold, and fast_hot stopped 1.09 ppm off at its preset check (sections
4.7 and 4.8 close both). The bench VCO alone places its FB edges within
0.11 ps of the exact solution under the loop options (``tests/test_vcodiv.py``).

4.7 Pre-step drift from the pump's bias lines
---------------------------------------------

At fast_hot the FB edges of the lock run drifted 5 ps over the ten cycles
before the step, 1.09 ppm against the 1 ppm the bench accepts, although the
phase preset balanced the charge of the first cycles. A 6 us run of the
fast_hot preset deck (extracted blocks of commit 29baad9) with the bias
nodes saved showed why: the pump's gate edges pull
its bias lines, VBPC rises 9.5 mV and VBNC falls 10.4 mV with a time
constant of about 1.3 us, and the net charge per cycle moved by 0.05 fC a
cycle while they settled, at a fixed phase. The preset, measured over the
first four cycles, could not see that.

Every closed-loop run now starts from a warm state (``calibrate_phase`` in
``bench/rig.py``): a first run of six cycles from the idle PFD gives every
node of the macro its state 20 ns before a REF edge; the two preset runs
start from it; a second warm run at the fitted preset settles the filter's
ripple, and its last two cycles correct the preset. The filter is moved as a
whole to the lock voltage, keeping the drop across R. The fast_hot lock then
started 0.38 ppm off and settled in 48.75 us (``signoff sim
signoff/guntra.toml lock --corner fast_hot`` on the blocks of commit
29baad9; the ``signoff run`` of commit 7954da4 gives the same 48.75 us),
and the supply figures moved by less than 0.01 mV.

4.8 Trim legs merged in the closed-loop benches
-----------------------------------------------

A 10 us lock piece at fast_hot (extracted blocks of commit 29baad9) spent
14.4 of its 20.4 s in device loading,
and 120 of the 246 MOS instances left after merging fingers were the trim
bank's legs: a unit, a switch and a cascode in series, whose inner nodes
belong to their leg alone. Legs of one group carry the same current, so the
closed-loop benches now join each set of identical series chains into one
chain with m (``merge_chains`` in ``bench/rig.py``; ``tests/test_rig.py``),
their inner nodes' capacitors moved onto the kept leg. The trim bank falls
to 15 instances; over the same 10 us the FB edges moved by 0.05 ps at most
and VTUNE by 1.9 uV, and the CPU time fell from 20.4 to 12.6 s. The lock
transients then took 158, 180 and 153 s of CPU at tt, slow_cold and
fast_hot, three corners together on a machine running five other ngspice
runs, with the settling times unchanged (``signoff sim signoff/guntra.toml
lock --corner tt,slow_cold,fast_hot``, blocks of commit 29baad9).

5. Loop model
=============

5.1 REF edge lost at an FB edge
-------------------------------

The first run of ``model/guntra_loop.sv`` (``bench/model_tb.sv`` in Icarus, the
model's nominal parameters, no block-run file) started locked
with FB due exactly at the REF edge, and VTUNE then fell to -1.2 V within
1 us while the FB period stretched to 571 ns. The scheduler waited for the
next event in a ``fork ... join_any`` of a delay, a REF edge and an input
change. The FB delay fired first, and the REF edge of the same instant came
before the next ``fork`` was armed, so the PFD never saw it and DOWN stayed
on for a whole cycle. REF edges are now counted by their own ``always``
block, and the scheduler waits until the count differs from the edges it
has handled, which cannot miss an edge. The same run then started within
0.001 ppm and settled in 63.75 us. These runs are the model's own and
none is a circuit figure.

5.2 Parameter names in a string case
------------------------------------

The model bench's first Icarus run stopped in ``vvp`` with "%cmp/u operand
width mismatch" as soon as the parameter file was read, because Icarus 13
compiles a ``case`` on a string variable into a width-checked compare. The
names are now compared in an ``if`` chain.

6. Control logic
================

6.1 Bit count cleared by the loading edge
-----------------------------------------

The first register cleared its bit count asynchronously while CSB was high,
and loaded TRIM and TEST at CSB's rise when the count read five. The rising
CSB thus both clocked the load flops and started clearing the count that
enabled them, a race that OpenSTA skips unless timing through clear arcs is
turned on. With it on, the routed block held it by 0.26 ns at the fast
corner (``signoff sim signoff/guntra.toml flow --corner tt`` on the first
register). A flop clocked by CSB's fall then toggled at every frame start,
and the first SCK edge that saw the toggle restarted the count, so the
count is steady when CSB rises. A frame with no SCK edge loads nothing. The
worst hold path of the routed block was then the frame mark's own toggle
loop (0.16 ns at the fast corner, with the flow's 0.1 ns margin), and the
ctrl bench read 0 failures and 0 unknown outputs (``signoff sim`` of
commit f97aad2). Section 6.3 replaces the toggle.

6.2 Clock tree padding and a report that hung
---------------------------------------------

In the first flow runs the clock tree builder took CSB's use as data (the
shift and count enables) for macro sinks, and its latency balancing added
2,417 delay buffers to the load flops' branch, after which placement
failed. The balancing is off (``-no_insertion_delay`` in ``flow/config.mk``).
While the bound on rst_n's release was written to every endpoint, it ended
on a clock-tree dummy load, and the final report's image step hung for over
9 minutes until the run was ended. The bound now goes to the flops' reset
pins alone (``flow/constraint.sdc``), and the flow takes 65 to 75 s.

6.3 Frame refused after a CSB pulse with no SCK edge
----------------------------------------------------

After a write of TEST 1 code 9, one CSB low pulse with no SCK edge and a
write of TEST 0 code 5, the register kept TEST 1 and code 9: in production
the pump would have been left in TEST with DOWN off, or on another code
than the trimmed one, with nothing on the port to show it. The frame mark
of 6.1 toggled at every CSB fall and the SCK side copied it at each rising
edge, a frame's first bit being where the two differed. An empty pulse
toggled the mark with nothing to copy it, so the next CSB fall toggled it
back to equal the copy. That frame's first SCK edge did not restart the bit
count, which ran on from the earlier frame to its hold value of six, and
the load was refused; so after any odd number of empty pulses in a row.
The ctrl bench's malformed frames followed each empty pulse with a write of
the code already held, so the refusal changed nothing a check could see.
The bench now writes another code and TEST level after one, two and three
empty pulses and in the production order above; on the old register these
read 16 failed checks of 231 (``signoff sim signoff/guntra.toml ctrl`` on
commit 23df69f).

The CSB-fall flop (now ``frame_mark``) loads the inverse of the SCK side's
copy instead of its own, so every CSB fall marks a frame start whatever
came before. The ctrl bench reads 0 failures in 236 checks and the reset
test 0 failures and 0 unknown outputs in 896 (``signoff sim
signoff/guntra.toml ctrl`` on commit 9fb58e3). The change adds a path from
the SCK-clocked copy to the CSB-fall flop, with 48.57 ns of setup slack at
the slow corner and 50.13 ns of hold slack at the fast one, and removes the
toggle loop, the old worst hold path. The routed block has 24.377 ns of
setup slack (the bound on rst_n's release) and 0.2517 ns of hold slack (an
SCK flop's enable loop, fast corner), with no routing, DRC or antenna
violation (``signoff sim signoff/guntra.toml flow`` on commit 9fb58e3; the
new path's slacks from OpenSTA on that run's final netlist and SPEF).
