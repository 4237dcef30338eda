* guntra_cp
*------------------------------------------------------------------------------
* guntra_cp.spice  current-steered cascode charge pump
*------------------------------------------------------------------------------

.subckt guntra_cp ITRIM VBPC VBNC UP UPB DN DNB TEST OUT ATR VDD VSS

* The reference, the copy, the UP source and the DOWN sink all conduct all the
* time, so the pump draws four and a quarter times Icp (77 uW at tt, code 7).

*------------------------------------------------------------------------------
* PMOS reference and copy
*------------------------------------------------------------------------------
* The PMOS threshold holds ITRIM near 0.4 V at slow_cold, and so the matched
* devices run at gm/ID 15 rather than 10 and take 900 um2 for the random budget.
xpr      pr      ITRIM   VDD     VDD  sky130_fd_pr__pfet_01v8 w=180    l=5     ad=52.2   as=52.2   pd=360.58  ps=360.58  $ gm/ID 15 at L 5: 900 um2 for 0.3% sigma
xprc     ITRIM   VBPC    pr      VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ gm/ID 15 at L 0.5 for Vdsat 0.1 V
xpc      pc      ITRIM   VDD     VDD  sky130_fd_pr__pfet_01v8 w=180    l=5     ad=52.2   as=52.2   pd=360.58  ps=360.58  $ gm/ID 15 at L 5: 900 um2 for 0.3% sigma
xpcc     ng      VBPC    pc      VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ gm/ID 15 at L 0.5 for Vdsat 0.1 V

*------------------------------------------------------------------------------
* NMOS reference
*------------------------------------------------------------------------------
xnr      nr      ng      VSS     VSS  sky130_fd_pr__nfet_01v8 w=64     l=12    ad=18.56  as=18.56  pd=128.58  ps=128.58  $ 32 trim units: 768 um2 for 0.17% sigma
xnrc     ng      VBNC    nr      VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ 32 leg cascodes, shares VBNC with the bank

*------------------------------------------------------------------------------
* UP source and its output, dump and test cascodes
*------------------------------------------------------------------------------
* The cascodes are at L 0.5 against DIBL, which moves node a with the
* conducting cascode's drain voltage: at L 0.25 the charge per pulse varied
* 2.7 fC with OUT, and at L 0.5 a still moved 4 mV between a dump at VSS and
* OUT at 0.8 V at slow_cold, which the dump diode below takes out.
xpu      a       ITRIM   VDD     VDD  sky130_fd_pr__pfet_01v8 w=180    l=5     ad=52.2   as=52.2   pd=360.58  ps=360.58  $ gm/ID 15 at L 5: 900 um2 for 0.3% sigma
xpuo     OUT     guo     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc
xpud     dmp     gud     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc
xput     ATR     gut     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc

* The dump returns through a diode that holds its drain near the locked
* VTUNE (0.85 to 0.92 V over the corners), so the output and dump cascodes
* see about the same drain voltage and their DIBL leaves node a where it
* was as the current steers. With the dump at VSS, a stepped 4 mV at each
* UP edge at slow_cold, OUT 0.8 V, and its 0.2 pF took about 0.9 fC a pulse
* pair from OUT (doc/failures.rst 1.11).
xdd      dmp     dmp     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=1     ad=0.29   as=0.29   pd=2.58    ps=2.58    $ Vgs near 0.9 V at Icp, L 1 for a steady level

*------------------------------------------------------------------------------
* DOWN sink, static cascode and steering switches
*------------------------------------------------------------------------------
* VBNC (0.92 V at slow_cold) lies where no switch conducts well from a 1.62 V
* supply, so the DOWN cascode gate is never switched. It holds k at the
* reference's drain voltage, and two switches above it steer the current to
* OUT or to the dump.
*
* The switch gates rise only to vgh, one switch Vgs above 0.38 V, so each
* switch conducts in saturation and holds k2 at 0.38 V in either state
* whatever OUT is. From VDD they were in triode, k2 stepped from its dump
* level to OUT at every pulse, and the charge per pulse moved 10 fC over the
* tuning range.
xnd      k       ng      VSS     VSS  sky130_fd_pr__nfet_01v8 w=64     l=12    ad=18.56  as=18.56  pd=128.58  ps=128.58  $ 32 trim units: 768 um2 for 0.17% sigma
xndc     k2      VBNC    k       VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ as xnrc
xndo     OUT     gdo     k2      VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.5   ad=0.58   as=0.58   pd=4.58    ps=4.58    $ saturated from OUT 0.45 V, L 0.5 against DIBL
xndd     VDD     gdd     k2      VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.5   ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xndo

* Supply balance. Node a has about 8 fF of wiring to nets that do not
* follow VDD (mostly OUT, ATR and VSS beside its straps in the cascode
* strip), so a supply step lifts it through its cascodes, over about 1 ns,
* and inside a pulse that charge is taken from OUT. k, the DOWN sink's
* drain, is also a wide drain that settles through a cascode: a MIM from it
* to VDD takes a like charge from the DOWN current, so a step inside or
* just before a pulse pair moves both currents alike. On k2 the MIM moved
* the DOWN switching and the locked pulse. Without it a 100 mV step moved
* the pair's charge 0.57 fC at fast_hot (doc/failures.rst 1.10).
xbal     k       VDD     sky130_fd_pr__cap_mim_m3_1   w=2    l=2                                                        $ 9.5 fF with its edge, set at fast_hot and slow_cold

*------------------------------------------------------------------------------
* Switch gate rail
*------------------------------------------------------------------------------
* A quarter of Icp through a quarter-width replica switch into a poly
* resistor. The drop is Icp times a res_high_po, which trim holds like Icp
* times R, so k2 sits 0.38 V above VSS at every corner.
xghp     vgh     ITRIM   VDD     VDD  sky130_fd_pr__pfet_01v8 w=45     l=5     ad=13.05  as=13.05  pd=90.58   ps=90.58   $ xpu over four
xghs     vgh     vgh     ghm     VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.5   ad=0.145  as=0.145  pd=1.58    ps=1.58    $ xndo over four, same density
xghr     ghm     VSS     VSS          sky130_fd_pr__res_high_po_0p35 l=150                                             $ 140 kOhm, 0.38 V at Icp/4
xcgh     vgh     VSS     sky130_fd_pr__cap_mim_m3_1   w=30 l=30                                                         $ 1.8 pF: a switch edge dips vgh 5 mV

*------------------------------------------------------------------------------
* UP cascode gate drivers
*------------------------------------------------------------------------------
* VBPC lies below the PMOS threshold at every corner, so an NMOS passes it.
* Each driver is an inverter whose low rail is VBPC. The output gate's
* pull-up is weaker than its pull-down, so at UP's fall the dump cascode
* turns on before the output one turns off and node a never rises. The dump
* gate's pull-up is stronger than the output gate's pull-down, so that gud
* rises as fast as guo falls and the canceller below keeps step with the
* kick.
xguop    guo     UP      VDD     VDD  sky130_fd_pr__pfet_01v8 w=1.5    l=0.15  ad=0.435  as=0.435  pd=3.58    ps=3.58    $ slow release, make before break
xguon    guo     UP      vbpcn   VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ sets guo's fall, the edge of the kick
xgudp    gud     UPB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=3      l=0.15  ad=0.87   as=0.87   pd=6.58    ps=6.58    $ gud rises with guo's fall
xgudn    gud     UPB     vbpcn   VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ as xguon

* Kick canceller. The output cascode's gate overlap and its wiring take about
* 4 fC from OUT as guo falls 1.2 V. gud makes the opposite swing between the
* same rails at the same moment, so a MIM of about the same capacitance from
* gud returns the kick whatever the phase of DN. A canceller on a DOWN gate
* waited for DN, and in lock that left the kick standing for the static
* phase offset (doc/failures.rst 1.9). OUT is the MIM's top plate, so it
* gains no wiring below the plate.
xcnc     OUT     gud     sky130_fd_pr__cap_mim_m3_1   w=1    l=1                                                        $ 2.8 fF, set on the extraction at slow_cold

*------------------------------------------------------------------------------
* DOWN switch drivers
*------------------------------------------------------------------------------
* NOR and NAND from vgh. At DN's rise the output switch gate must rise
* before the dump switch gate falls, or k2 dips and takes its charge back
* from OUT; at DN's fall the order is free, because the dump restores k2
* from VDD. So the NOR pulls up hard and down hard, and the NAND pulls down
* weakly. The pull-ups sit in an n-well of their own tied to vgh: with the
* well at VDD the body effect left them about 0.17 V of overdrive at
* slow_cold (doc/failures.rst 1.7).
xgop1    gop     TEST    vgh     vgh  sky130_fd_pr__pfet_01v8 w=16     l=0.15  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ static TEST at the rail holds gop at vgh
xgop2    gdo     DNB     gop     vgh  sky130_fd_pr__pfet_01v8 w=16     l=0.15  ad=4.64   as=4.64   pd=32.58   ps=32.58   $ DNB at the output, no inner node to charge
xgon1    gdo     DNB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ ends DOWN on OUT at once, the dump takes k2 after
xgon2    gdo     TEST    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ as xgon1
xgdp1    gdd     DN      vgh     vgh  sky130_fd_pr__pfet_01v8 w=12     l=0.15  ad=3.48   as=3.48   pd=24.58   ps=24.58   $ NAND, dump back on soon after DN falls at slow_cold
xgdp2    gdd     testb   vgh     vgh  sky130_fd_pr__pfet_01v8 w=12     l=0.15  ad=3.48   as=3.48   pd=24.58   ps=24.58   $ as xgdp1
xgdn1    gdd     DN      gdn     VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.3   ad=0.2436 as=0.2436 pd=2.26    ps=2.26    $ NAND, weak series pull-down, make before break
xgdn2    gdn     testb   VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.84   l=0.3   ad=0.2436 as=0.2436 pd=2.26    ps=2.26    $ NAND, weak series pull-down, make before break

*------------------------------------------------------------------------------
* Test steering
*------------------------------------------------------------------------------
* TEST moves the UP output-gate rail vbpcn to VDD, so the UP path carries no
* test logic. The DOWN drivers take TEST and testb as NOR and NAND inputs.
xtbp     testb   TEST    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26    ps=2.26    $ static, minimum size
xtbn     testb   TEST    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ static, minimum size
xvpn     vbpcn   testb   VBPC    VSS  sky130_fd_pr__nfet_01v8 w=4      l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ rail switch, W keeps vbpcn stiff
xvpp     vbpcn   testb   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L
xgtp     gut     TEST    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L
xgtn     gut     TEST    VBPC    VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------
* A falling UP gate discharges into vbpcn, which lifts node a for the rest of
* the pulse. With 1.8 pF here UP lost 3 fC a pulse; 9.8 pF over the mirrors
* leaves 4 mV and about 1 fC.
xdvpn    vbpcn   VDD     sky130_fd_pr__cap_mim_m3_1   w=70 l=70                                                         $ 9.8 pF

.ends guntra_cp
