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
* DOWN sink and its output and dump cascodes
*------------------------------------------------------------------------------
xnd      k       ng      VSS     VSS  sky130_fd_pr__nfet_01v8 w=64     l=12    ad=18.56  as=18.56  pd=128.58  ps=128.58  $ 32 trim units: 768 um2 for 0.17% sigma
xndo     OUT     gdo     k       VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ as xnrc
xndd     VDD     gdd     k       VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ as xnrc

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
* DOWN cascode gate switches
*------------------------------------------------------------------------------
* Hazard: at slow_cold VBNC (0.92 V) leaves the NMOS switch about 0.7 V of
* gate drive against a body-shifted threshold near 0.9 V, and no PMOS conducts
* there either. gdo then creeps toward VBNC and a 2 ns pulse sinks too little.
xgdon    gdo     DN      vbncn   VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ to VBNC, W for 0.2 ns at tt
xgdof    gdo     DNB     VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ to VSS, minimum L
xgddn    gdd     DNB     VBNC    VSS  sky130_fd_pr__nfet_01v8 w=2      l=0.15  ad=0.58   as=0.58   pd=4.58    ps=4.58    $ to VBNC, W for 0.2 ns at tt
xgddf    gdd     DN      VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ to VSS, minimum L

*------------------------------------------------------------------------------
* Test steering
*------------------------------------------------------------------------------
* TEST moves the output-gate rails, vbpcn to VDD and vbncn to VSS, so the
* UP and DN paths carry no test logic.
xtbp     testb   TEST    VDD     VDD  sky130_fd_pr__pfet_01v8 w=0.84   l=0.15  ad=0.2436 as=0.2436 pd=2.26    ps=2.26    $ static, minimum size
xtbn     testb   TEST    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ static, minimum size
xvpn     vbpcn   testb   VBPC    VSS  sky130_fd_pr__nfet_01v8 w=4      l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ rail switch, W keeps vbpcn stiff
xvpp     vbpcn   testb   VDD     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L
xvnn     vbncn   testb   VBNC    VSS  sky130_fd_pr__nfet_01v8 w=4      l=0.15  ad=1.16   as=1.16   pd=8.58    ps=8.58    $ rail switch, W keeps vbncn stiff
xvnf     vbncn   TEST    VSS     VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L
xgtp     gut     TEST    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L
xgtn     gut     TEST    VBPC    VSS  sky130_fd_pr__nfet_01v8 w=1      l=0.15  ad=0.29   as=0.29   pd=2.58    ps=2.58    $ static, minimum L

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------
xdvpn    vbpcn   VDD     sky130_fd_pr__cap_mim_m3_1   w=30 l=30  $ 1.8 pF: a gate's charge lifts vbpcn 35 mV at tt
xdvnn    vbncn   VSS     sky130_fd_pr__cap_mim_m3_1   w=30 l=30  $ 1.8 pF: a gate's charge pulls vbncn 20 mV at tt

* estimated wire loads, removed when drawn
cwitrim  ITRIM   VSS     20f
cwng     ng      VSS     20f
cwa      a       VSS     10f
cwk      k       VSS     10f
cwguo    guo     VSS     5f
cwgud    gud     VSS     5f
cwgdo    gdo     VSS     5f
cwgdd    gdd     VSS     5f
cwvbpcn  vbpcn   VSS     10f
cwvbncn  vbncn   VSS     10f

.ends guntra_cp
