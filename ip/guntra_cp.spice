* guntra_cp
*------------------------------------------------------------------------------
* guntra_cp.spice  current-steered cascode charge pump
*------------------------------------------------------------------------------

.subckt guntra_cp ITRIM VBPC VBNC UP UPB DN DNB TEST OUT ATR VDD VSS

* The reference, the copy, the UP source and the DOWN sink all conduct all the
* time, so the pump draws four times Icp (72 uW at tt, code 7). That is over
* the 45 uW block budget and inside the 220 uW macro limit.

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
xpu      a       ITRIM   VDD     VDD  sky130_fd_pr__pfet_01v8 w=180    l=5     ad=52.2   as=52.2   pd=360.58  ps=360.58  $ gm/ID 15 at L 5: 900 um2 for 0.3% sigma
xpuo     OUT     guo     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc
xpud     VSS     gud     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc
xput     ATR     gut     a       VDD  sky130_fd_pr__pfet_01v8 w=20     l=0.5   ad=5.8    as=5.8    pd=40.58   ps=40.58   $ as xprc

*------------------------------------------------------------------------------
* DOWN sink, static cascode and steering switches
*------------------------------------------------------------------------------
* VBNC (0.92 V at slow_cold) lies where neither an NMOS nor a PMOS switch
* conducts from a 1.62 V supply, so the DOWN cascode gate is never switched.
* It holds k at the reference's drain voltage, and full-swing switches above
* it steer the current to OUT or to the dump.
*
* k2 steps from its dump level (vddf less a threshold) to OUT when DN rises,
* and that charge on k2 is lost from the DOWN pulse. The two switch widths
* set the step so that the loss follows the UP side's own loss over the
* corners, which keeps UP minus DOWN within 2.9 fC per 2 ns pulse at 0.8 V.
xnd      k       ng      VSS     VSS  sky130_fd_pr__nfet_01v8 w=64     l=12    ad=18.56  as=18.56  pd=128.58  ps=128.58  $ 32 trim units: 768 um2 for 0.17% sigma
xndc     k2      VBNC    k       VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ as xnrc
xndo     OUT     gdo     k2      VSS  sky130_fd_pr__nfet_01v8 w=0.5    l=0.15  ad=0.145  as=0.145  pd=1.58    ps=1.58    $ W from a cp_charge sweep, sets the k2 step
xndd     VDD     gdd     k2      VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ W from a cp_charge sweep, sets the dump level

*------------------------------------------------------------------------------
* UP cascode gate drivers
*------------------------------------------------------------------------------
* VBPC lies below the PMOS threshold at every corner, so an NMOS passes it.
* Each driver is an inverter whose low rail is VBPC.
xguop    guo     UP      VDD     VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ pull-up, minimum L
xguon    guo     UP      vbpcn   VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ to VBPC, minimum L
xgudp    gud     UPB     VDD     VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ pull-up, minimum L
xgudn    gud     UPB     vbpcn   VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ to VBPC, minimum L

*------------------------------------------------------------------------------
* DOWN switch drivers
*------------------------------------------------------------------------------
* The high levels of gdo and gdd set k2 in both states, so these drivers pull
* up to vddf. From VDD itself, supply ripple moved k2 inside a pump pulse and
* with it the charge the pulse took from OUT.
xgop1    gop     DNB     vddf    VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ NOR, series pair at twice xguop
xgop2    gdo     TEST    gop     VDD  sky130_fd_pr__pfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ NOR, series pair at twice xguop
xgon1    gdo     DNB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ as xguon
xgon2    gdo     TEST    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ as xguon
xgdp1    gdd     DN      vddf    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ NAND, minimum L
xgdp2    gdd     testb   vddf    VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ NAND, minimum L
xgdn1    gdd     DN      gdn     VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ NAND, series pair at twice xguon
xgdn2    gdn     testb   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ NAND, series pair at twice xguon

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
xdvpn    vbpcn   VDD     sky130_fd_pr__cap_mim_m3_1   w=30 l=30  $ 1.8 pF: a gate's charge lifts vbpcn 35 mV at tt

* DOWN driver rail
xrdf     VDD     vddf    VSS  sky130_fd_pr__res_high_po_0p35 l=20  $ about 21 kOhm, 38 ns with xcdf
xcdf     vddf    VSS     sky130_fd_pr__cap_mim_m3_1   w=30 l=30  $ 1.8 pF: 29 mV left of 100 mV ripple, a gdo edge droops it 13 mV

* estimated wire loads, removed when drawn
cwitrim  ITRIM   VSS     20f
cwng     ng      VSS     20f
cwa      a       VSS     10f
cwk      k       VSS     10f
cwk2     k2      VSS     5f
cwguo    guo     VSS     5f
cwgud    gud     VSS     5f
cwgdo    gdo     VSS     5f
cwgdd    gdd     VSS     5f
cwvbpcn  vbpcn   VSS     10f
cwvddf   vddf    VSS     5f

.ends guntra_cp
