=========================
Guntra design review
=========================

The plan was reviewed before design work by reviewers who had only the
specification and the plan, and a second set of cases (S1 to S3) was found
later from the same documents. The table below keeps each failing case,
its severity, the fix, and the test or run that covers it. Rows named in the
last column are ``signoff`` rows of ``signoff/guntra.toml``, run in CI at tt,
slow_cold and fast_hot unless stated.

1. Findings
===========

The findings are listed in the order of the review, most serious first.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Only the UP and DOWN sources cascoded: the PMOS copy's Vds follows
       VDD, about 4.4% UP/DOWN mismatch at fast_hot.
     - breaks updn_mismatch
     - Every mirror branch cascoded with the same gate bias. The current
       steering pump has no switch in series with a mirror, so no replica
       switches are needed.
     - ``updn_mismatch``; the pump's crossings (ss, -40 C, 1.98 V and ff,
       85 C, 1.62 V) run once outside CI
   * - R2
     - DOWN headroom budgeted at its easiest corner; stacks out of
       saturation at code 15, 85 C.
     - breaks updn_mismatch
     - Stacks sized at code 15 at their worst corners (UP at 1.62 V at
       -40 C and 85 C, DOWN at 85 C). DOWN keeps only 32 mV over Vdsat at
       85 C, short of the intended 50 mV.
     - ``updn_mismatch`` at codes 0, 8, 15; crossing ff, 85 C, 1.62 V run
       once on the pump alone
   * - R3
     - 1% systematic plus 1% random fills the 2% limit.
     - breaks updn_mismatch_mc
     - Matched devices of 768 um2 (NMOS) and 900 um2 (PMOS) for about 0.3%
       sigma.
     - ``updn_mismatch_mc`` (10 seeds)
   * - R4
     - A source switch lets the floating source node drain into VTUNE
       after turn-off.
     - breaks supply_ripple and spur
     - Superseded by S3: the mirror devices conduct all the time and the
       current is steered at the cascode sources, so no node floats.
     - ``cp_charge`` (charge per pulse); ``supply_quiet`` (met on the
       extraction at every corner, doc/failures.rst 1.11)
   * - R5
     - The turn-on kick of the source node moves the shared PMOS gate and
       lowers the slope at short errors.
     - breaks cp_gain
     - Superseded by S3: the source node never swings.
     - ``cp_gain`` at codes 0, 7 and 15
   * - R6
     - Test steering as a pass gate in series with OUT sags UP above
       0.85 V at -40 C.
     - breaks updn_mismatch
     - A third UP cascode steers the current into the replica; nothing is
       in series with OUT.
     - ``updn_mismatch`` up to 1.2 V; ``trim_process`` reads ATEST
   * - R7
     - The Icp of cp_gain was undefined.
     - breaks cp_gain under one reading
     - Icp is the mean of static UP and DOWN at 0.8 V, same code, same run.
     - ``cp_gain``
   * - R8
     - The settling extractor passed a run that never stepped or never
       settled.
     - lock rows pass on a failed run
     - Windows stamped at their end; errors for a run that never stepped,
       never settled or ends too early.
     - ``tests/test_measure.py``
   * - R9
     - Missing IBIAS or an open TEST path trims silently to code 0.
     - silent mis-trim
     - The trim procedure refuses readings outside 0.2 to 0.6 V,
       non-monotonic readings and a P0 outside the code range.
     - ``tests/test_trim.py``; ``trim_process``
   * - R10
     - A preset VTUNE without the loop's phase gives a lock figure that
       depends on the start phase.
     - breaks the agreement goal
     - The lock bench presets VTUNE, the C1 node, the PFD state and the
       VCO phase, the phase found from two short runs at the static offset.
       The loop model starts from its own locked cycle: FB at the offset of
       zero net charge and the filter's ripple repeated until it repeats.
       The extractor refuses a start more than 1 ppm off.
     - ``lock_tt``, ``lock``; ``model_lock_tt`` and the agreement goal
       (63.75 us on the model and on the transistors at tt, model bench of
       ``signoff sim``, commit 30cfbf9); ``tests/test_measure.py``
   * - R11
     - Closed-loop benches trimmed at their own corner, a state the product
       never has.
     - loop rows judged off the product's state
     - Lock, supply, power and the model bench trim at 27 C and 1.8 V on
       their own process, R and C corner, then run at the corner's supply
       and temperature.
     - ``lock``, ``supply_ripple``, ``power``, ``pm``
   * - R12
     - Trim holds Icp times R but not R times C1, so settling is slower at
       slow_cold.
     - costs margin on lock
     - C1 kept at 47 pF while the lock at slow_cold holds.
     - ``lock`` at slow_cold (78.25 us, extracted); the model bench at
       slow_cold (78.25 us) and ``make sweep`` (``doc/model_sweep.csv``:
       78.25 to 80.25 us for steps of 8 over N 714 to 858, model)
   * - R13
     - The phase-noise estimate counted only R.
     - costs margin on a stretch row
     - The model bench runs ``.noise`` with the pump's sources on their
       dumps and held on, and weights the excess by the reset-pulse duty
       of the same corner's block run. At tt the sources held on give
       192 nV/rtHz at 1 MHz against 12.3 nV/rtHz for the filter, and the
       duty is 0.56 %.
     - ``phase_noise`` (estimate from ``.noise``): -117.5, -118.6 and
       -116.1 dBc/Hz at tt, slow_cold and fast_hot
   * - S1
     - The rows required on extracted layout are judged on schematics, and
       drawing a block removes its wire loads.
     - rows judged off the product
     - The pump, trim bank and bias are drawn, their schematics have no wire
       loads, and every bench of ``signoff/guntra.toml`` takes their
       extractions.
     - ``updn_mismatch``, ``updn_mismatch_mc``, ``cp_gain``, ``supply_ripple``
       on the extracted blocks
   * - S2
     - Supply ripple at exactly 25 times REF can miss every pump pulse.
     - supply_ripple passes falsely
     - The ripple period is 20.04 ns, so its edges slide 1 ns a reference
       cycle and cross the whole pump pulse over 25 cycles. At tt the
       supply bench read 2.41 mV with the ripple locked to REF (20.00 ns)
       and 4.46 mV with it sliding, so the case holds.
     - ``supply_ripple`` (pending at 4.03 mV, slow_cold, extracted)
   * - S3
     - Switched-off current sources lose their node voltages and recover
       too slowly (Cgs/gm of 32 ns) for the 1.5 to 5 ns pulses.
     - breaks UP/DOWN charge balance and cp_gain
     - The large mirror devices conduct all the time. The UP current is
       steered by the gates of its output and dump cascodes, the DOWN
       current by switches above a static cascode (their gates from the
       rail vgh since C1). This costs
       about 36 uW.
     - ``cp_gain``, ``cp_charge``, ``power``

2. Review of the first cut and of the layout plan
=================================================

The first cut was reviewed from its netlists and waveforms (C1 to C3; C4
was found later in the register), and the layout plan on paper (L1 to L5).
Figures in the last column are from the runs that doc/failures.rst and the
README name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Charge per 2 ns pulse pair +6.5 / -1.1 / -3.1 fC at OUT 0.4 / 0.8 /
       1.2 V at tt: the DOWN steering node k2 stepped from its dump level
       to VTUNE, cancelled at 0.8 V only.
     - costs the spur row
     - The DOWN switches stay in saturation: their gates rise only to a rail
       vgh one switch Vgs above 0.38 V, made from a quarter of Icp in a poly
       resistor, so k2 holds 0.38 V in both states (doc/failures.rst 1.4).
     - ``cp_charge`` at OUT 0.4, 0.8 and 1.2 V at every corner: 3.10 fC at
       most, extracted pump
   * - C2
     - Locked VTUNE dips 2.2 mV for the reset pulse at fast_hot, from the UP
       output cascode's gate kick.
     - breaks supply_ripple; supply_quiet
     - A MIM from the DOWN output switch gate to OUT gave the kick back
       (doc/failures.rst 1.6), but at slow_cold both DOWN switches were off
       for about 1 ns at each REF edge (1.7). The switch drivers' pull-ups
       now sit in a well at vgh, and the MIM is gone, because the kick
       offsets the DOWN current's later arrival at slow_cold (1.8). Not
       enough: the DOWN path still turns on about 0.3 ns after the UP path.
     - ``supply_quiet`` and ``supply_ripple``: missed then, 2.06 mV
       (fast_hot) and 4.03 mV (slow_cold) extracted; met on the extraction
       at every corner after doc/failures.rst 1.9 to 1.11;
       ``doc/plots/vtune_cycle.png``
   * - C3
     - Lock transient 503 to 579 s of CPU a corner before extraction.
     - CI time
     - The closed-loop benches merge parallel fingers and identical trim
       legs into instances with m, and run with a 10 ns step limit and a
       step guard ahead of each FB edge; chgtol=1e-13 was tried and put back
       (doc/failures.rst 4.6 and 4.8). The merged netlist moves the FB
       edges by 0.1 ps over 10 us.
     - the lock bench's printed Newton iterations and time points, in the
       README;
       ``tests/test_vcodiv.py`` (FB edges within 1 ps of the exact solution);
       ``tests/test_rig.py`` (the merges)
   * - C4
     - A frame after an odd number of CSB pulses without SCK was refused,
       losing the final trim write.
     - breaks the trimmed bandwidth
     - The CSB-fall flop marks each frame against the SCK side's copy
       (doc/failures.rst 6.3).
     - ``ctrl_bench``; ``flow_hold``
   * - L1
     - A long DOWN steering node shielded by VDD couples supply ripple into
       OUT.
     - breaks supply_ripple
     - The DOWN sink is one common-centroid row of 2 x 4 fingers beside
       its cascode and switches, and k2 is a short met1 bus between the
       cascode and the switches, so the steering nodes stay short.
     - ``supply_ripple`` on the extracted blocks (missed for the reason of
       C2, pending)
   * - L2
     - OUT's capacitance to VDD had no budget (35 to 50 fF estimated).
     - breaks supply_ripple
     - OUT's only device in the n-well is the UP output cascode's drain,
       and OUT runs outside the well and the MIMs. The pump's extraction
       gives 3.4 fF of wiring from OUT to nodes that follow VDD with UP off
       (2.1 fF to a, 0.8 fF to guo, 0.4 fF to VDD; the tt supply run of
       ``signoff sim``, commit b15961e); the cascode's drain junction and
       overlap are in its model. Under ripple VTUNE follows each supply
       step by 0.33 mV (doc/failures.rst 1.8).
     - ``supply_ripple`` on the extracted blocks
   * - L3
     - Ripple at exactly 25 times REF meets every reset pulse at one phase.
     - would pass supply_ripple falsely
     - Already handled: the ripple period is 20.04 ns (case S2).
     - ``supply``
   * - L4
     - Benches might reach drawn blocks through ``ip/``; no simulated row
       shows the common centroid.
     - rows judged off the layout
     - Benches include ``ip/`` only for blocks the configuration does not
       supply (``bench/rig.py cells``); signoff drops included copies of
       the cells it supplies. ``tests/test_layout.py`` checks one centroid
       per matched group within 0.01 um and end dummies on each row.
     - signoff's notes on the netlist of each bench; ``tests/test_layout.py``
   * - L5
     - A lock preset from the schematic would not start the extracted loop
       locked.
     - lock rows fail
     - The preset comes from short runs on the bench's own netlist and
       corner, and from a warm state, because the pump's bias lines settle
       over about 4 us (doc/failures.rst 4.7). With the extracted blocks the
       lock settles in 63.75, 78.25 and 48.75 us at tt, slow_cold and
       fast_hot.
     - ``lock``

3. Review of the drawn core and of the supply repair plan
=========================================================

The drawn core was reviewed from its extractions and the supply bench's
waveforms (D1 to D6), and the plan of its repair on paper (V1 to V5). The
figures are from the runs that doc/failures.rst 1.9, doc/supply_partition.rst,
doc/bias_settling.rst and the README name.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - ``supply_ripple`` lost in the drawing: 3.84 / 4.03 / 3.84 mV
       extracted against 1.92 / 1.78 / 2.08 mV on the schematics. VBNC
       had 38.5 fF of wiring to VDD-side nets against 0.87 pF.
     - breaks supply_ripple
     - VBNC runs past a VSS bus with only VSS-side buses beside it and has
       7.3 pF with a MIM over each row; the VDD-side and logic buses lie
       above the legs; a VSS riser parts the pump's VSS-side risers from
       the VDD-side ones. A MIM from k to VDD balances node a's wiring to
       VSS-side nets under a supply step (doc/failures.rst 1.10).
       ``supply_ripple`` is met on the extraction at every corner; the
       2 mV aimed is not, at slow_cold.
     - ``supply_ripple``; ``make partition``; ``tests/test_layout_supply.py``;
       ``cp_supply_step``
   * - D2
     - The quiet dipole: VTUNE about 1.35 mV low for the reset pulse at
       fast_hot (the UP gate kick), DOWN about 0.3 ns late at slow_cold.
     - breaks supply_quiet; spur
     - A canceller from the UP dump gate, which swings against guo between
       the same rails; the NOR's static device at the rail and wider
       pull-ups; the NOR's pull-downs strong, because at DN's fall the dump
       restores k2 from VDD; the UP dump returns through a diode near the
       locked VTUNE, so the cascodes' DIBL leaves node a still as the
       current steers (doc/failures.rst 1.11). Quiet is met at every
       corner, within the row but not within the 1.0 mV aimed; the
       excursion budget (2.5 fC) is not met. Open, in ``signoff/pending``.
     - ``supply_quiet``; ``cp_charge``; ``cp_excursion``; ``supply_spur``
   * - D3
     - ``make lock`` failed on a fresh clone: no GDS.
     - the main job does not run
     - ``lock`` depends on ``gds`` and says what it runs; ``.ci/run`` runs
       ``make lock`` then ``make check``.
     - ``.ci/run``
   * - D4
     - CI rewrote four committed plots.
     - CI changes what it checks
     - ``make lock`` and ``make check`` draw under ``build/plots``;
       ``make docplots`` writes ``doc/plots``.
     - ``git status --porcelain`` empty at the end of ``.ci/run``
   * - D5
     - The model's agreement was given as 0.0002 %, beyond the 0.5 us
       window grid of both figures.
     - a figure beyond its resolution
     - Both benches print the interpolated crossing (``settle_interp_us``,
       ``lock_interp_us``); ``tools/agreement.py`` gives the largest
       difference of the ten-cycle frequency.
     - ``lock``; ``model``
   * - D6
     - Rows with the PFD or the filter in them are judged on their
       schematics.
     - extracted rows not wholly extracted
     - Not fixed: the PFD and the filter are drawn next. Open.
     - signoff's "on the schematic" notes
   * - V1
     - The supply budgets added to the limit, not to the 2 mV aimed; OUT's
       25 fF to VDD alone was 0.82 mV.
     - no margin on supply_ripple
     - OUT's capacitance to VDD-referenced nodes budgeted at 12 fF in all;
       it is 12.5 fF with the canceller, a listed miss of the layout test.
     - ``tests/test_layout_supply.py``; ``supply_quiet``
   * - V2
     - A split of the supply pins per block measures coupling the product
       never has (VBPC made in the bias, decoupled in the pump).
     - misleads the repair
     - Shares from exchange runs on one supply; only the PFD and the trim
       bank get a supply of their own; the split copy reproduces the bench
       within 0.05 mV.
     - ``make partition`` (doc/supply_partition.rst)
   * - V3
     - ``cp_charge`` ran at code 7 only, though the product runs at its
       trimmed code.
     - pulse charge judged off the product's state
     - ``cp_charge`` and ``cp_excursion`` at codes 0, 7 and 15; the DOWN
       stack's headroom at OUT 0.4 V printed.
     - ``cp_charge``; ``cp_excursion``
   * - V4
     - More decoupling slows the bias lines; six warm cycles and an
       unchecked supply start; the exit from TEST.
     - bench faults; TEST exit
     - Warm-up until the charge per cycle changes by under 0.005 fC; the
       supply bench checks its start; IBIAS carries 20 fF to VDD. C/gm is
       within 0.5 us on every line but VBPC and vbpcn (0.59 to 0.63 us);
       VBPC takes about 6 us to settle after TEST falls. Both open.
     - ``lock``; ``supply``; doc/bias_settling.rst
   * - V5
     - C2 as the ripple lever costs phase margin.
     - pm; the main figure
     - C2 unchanged at 2.5 pF plus the VCO port's 0.5 pF.
     - ``pm``
