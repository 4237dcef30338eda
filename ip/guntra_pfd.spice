* guntra_pfd
*------------------------------------------------------------------------------
* guntra_pfd.spice  nine-NAND phase-frequency detector
*------------------------------------------------------------------------------
* The nine-NAND core acts on falling edges, so inverters on REF and FB make
* the macro act on their rising edges.

.subckt guntra_pfd REF FB UP UPB DN DNB VDD VSS

*------------------------------------------------------------------------------
* Input inverters
*------------------------------------------------------------------------------
* minimum length, P twice N for equal edges (sizing/delay.csv, L 0.15)
xrefb_n          refb          REF           VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum N
xrefb_p          refb          REF           VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P twice N for equal edges
xfbb_n           fbb           FB            VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum N
xfbb_p           fbb           FB            VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ P twice N for equal edges

*------------------------------------------------------------------------------
* UP state
*------------------------------------------------------------------------------
* NAND2: series N at twice the inverter width, P at the inverter's
* up_set and up_stateb hold the output state, up_armed and up_armedb
* hold it released until refb returns high after a reset
xup_set_n1       up_set        refb          up_set_s1     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_set_n2       up_set_s1     up_stateb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_set_p1       up_set        refb          VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_set_p2       up_set        up_stateb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_armed_n1     up_armed      up_set        up_armed_s1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_armed_n2     up_armed_s1   up_armedb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_armed_p1     up_armed      up_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_armed_p2     up_armed      up_armedb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_armedb_n1    up_armedb     up_armed      up_armedb_s1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_armedb_n2    up_armedb_s1  reset_late_b  VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xup_armedb_p1    up_armedb     up_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_armedb_p2    up_armedb     reset_late_b  VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P

* NAND3: series N at three times the inverter width
xup_stateb_n1    up_stateb     up_set        up_stateb_s1  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xup_stateb_n2    up_stateb_s1  up_armed      up_stateb_s2  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xup_stateb_n3    up_stateb_s2  reset_late_b  VSS           VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xup_stateb_p1    up_stateb     up_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_stateb_p2    up_stateb     up_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xup_stateb_p3    up_stateb     reset_late_b  VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P

*------------------------------------------------------------------------------
* DN state
*------------------------------------------------------------------------------
* dn_set and dn_stateb hold the output state, dn_armed and dn_armedb
* hold it released until fbb returns high
xdn_set_n1       dn_set        fbb           dn_set_s1     VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_set_n2       dn_set_s1     dn_stateb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_set_p1       dn_set        fbb           VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_set_p2       dn_set        dn_stateb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_armed_n1     dn_armed      dn_set        dn_armed_s1   VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_armed_n2     dn_armed_s1   dn_armedb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_armed_p1     dn_armed      dn_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_armed_p2     dn_armed      dn_armedb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_armedb_n1    dn_armedb     dn_armed      dn_armedb_s1  VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_armedb_n2    dn_armedb_s1  reset_late_b  VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ NAND2 series pair, twice inverter N
xdn_armedb_p1    dn_armedb     dn_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_armedb_p2    dn_armedb     reset_late_b  VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P

xdn_stateb_n1    dn_stateb     dn_set        dn_stateb_s1  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xdn_stateb_n2    dn_stateb_s1  dn_armed      dn_stateb_s2  VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xdn_stateb_n3    dn_stateb_s2  reset_late_b  VSS           VSS  sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1  ps=3.1   $ NAND3 series, three times inverter N
xdn_stateb_p1    dn_stateb     dn_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_stateb_p2    dn_stateb     dn_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xdn_stateb_p3    dn_stateb     reset_late_b  VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P

*------------------------------------------------------------------------------
* Reset
*------------------------------------------------------------------------------
* NAND4: series N at four times the inverter width, set inputs nearest the output
xreset_b_n1      reset_b       up_set        reset_b_s1    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4 series, four times inverter N
xreset_b_n2      reset_b_s1    dn_set        reset_b_s2    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4 series, four times inverter N
xreset_b_n3      reset_b_s2    up_armed      reset_b_s3    VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4 series, four times inverter N
xreset_b_n4      reset_b_s3    dn_armed      VSS           VSS  sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ NAND4 series, four times inverter N
xreset_b_p1      reset_b       up_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xreset_b_p2      reset_b       dn_set        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xreset_b_p3      reset_b       up_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P
xreset_b_p4      reset_b       dn_armed      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ parallel P, as inverter P

* Delay: L 1.1 um. A stage driving one like it takes about 0.28 of the L 1
* FO4 delay in sizing/delay.csv, times L squared (0.55 ns at tt).
* The pulse lasts the chain plus three gates, 2.3 to 3.9 ns over corners.
xreset_d1_n      reset_d1      reset_b       VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d1_p      reset_d1      reset_b       VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d2_n      reset_d2      reset_d1      VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d2_p      reset_d2      reset_d1      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d3_n      reset_d3      reset_d2      VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d3_p      reset_d3      reset_d2      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d4_n      reset_late_b  reset_d3      VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=1.1  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L 1.1 holds reset 1.5 to 5 ns
xreset_d4_p      reset_late_b  reset_d3      VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=1.1  ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ L 1.1 holds reset 1.5 to 5 ns

*------------------------------------------------------------------------------
* UP and UPB drivers
*------------------------------------------------------------------------------
* The pass gate stands in for the inverter beside it, so both paths from
* up_mid have two stages of equal delay and UP and UPB cross together.
xup_mid_n        up_mid        up_stateb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the pass gate path
xup_mid_p        up_mid        up_stateb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, as the pass gate path
xup_pre_n        up_pre        up_mid        VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the pass gate path
xup_pre_p        up_pre        up_mid        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, as the pass gate path
xup_pass_n       upb_pre       VDD           up_mid        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always-on pass gate, one inverter delay
xup_pass_p       upb_pre       VSS           up_mid        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on pass gate, one inverter delay

* 15 fF of switch gate, 180 ps edges (10 to 90%) at slow_cold
xup_drv_n        UP            up_pre        VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 15 fF in 180 ps at slow_cold
xup_drv_p        UP            up_pre        VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 15 fF in 180 ps at slow_cold
xupb_drv_n       UPB           upb_pre       VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 15 fF in 180 ps at slow_cold
xupb_drv_p       UPB           upb_pre       VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 15 fF in 180 ps at slow_cold

*------------------------------------------------------------------------------
* DN and DNB drivers
*------------------------------------------------------------------------------
xdn_mid_n        dn_mid        dn_stateb     VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the pass gate path
xdn_mid_p        dn_mid        dn_stateb     VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, as the pass gate path
xdn_pre_n        dn_pre        dn_mid        VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum, as the pass gate path
xdn_pre_p        dn_pre        dn_mid        VDD           VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ minimum, as the pass gate path
xdn_pass_n       dnb_pre       VDD           dn_mid        VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ always-on pass gate, one inverter delay
xdn_pass_p       dnb_pre       VSS           dn_mid        VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ always-on pass gate, one inverter delay

xdn_drv_n        DN            dn_pre        VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 15 fF in 180 ps at slow_cold
xdn_drv_p        DN            dn_pre        VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 15 fF in 180 ps at slow_cold
xdnb_drv_n       DNB           dnb_pre       VSS           VSS  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ 15 fF in 180 ps at slow_cold
xdnb_drv_p       DNB           dnb_pre       VDD           VDD  sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ 15 fF in 180 ps at slow_cold

*------------------------------------------------------------------------------
* Estimated wire loads, removed when drawn
*------------------------------------------------------------------------------
* state nets run to the reset gate between the halves, reset_late_b to both
cw_up_set        up_set        VSS  2f
cw_up_armed      up_armed      VSS  2f
cw_dn_set        dn_set        VSS  2f
cw_dn_armed      dn_armed      VSS  2f
cw_reset_b       reset_b       VSS  2f
cw_reset_late_b  reset_late_b  VSS  3f

.ends guntra_pfd
