* coupling_block.spice  small extracted-style block for the coupling tests
.subckt coupling_block VBNC ITRIM OUT VDD VSS
X0 a VBNC k VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1
X1 VSS VBNC VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=10
X2 VBNC VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
X4 OUT gud sky130_fd_pr__cap_mim_m3_1 w=1 l=1
X3 OUT guo a VDD sky130_fd_pr__pfet_01v8 ad=2 pd=24 as=2 ps=24 w=10 l=0.5
Cw0 VBNC ITRIM 2.0e-15
Cw1 ITRIM VBNC 1.0e-15
Cw2 VBNC VDD 0.5f
Cw3 VBNC VSS 5f
Cw4 OUT a 0.3f
Cw5 OUT VDD 0.2f
Cw6 OUT VSS 4f
.ends coupling_block
