* fingers.spice  three fingers of one device, two of them drawn the other way round,
* an end dummy, a MIM, and a device of another length on the same nets
.subckt pair a g s VDD VSS
X0 a g s VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=2.9 ps=20.58 w=10 l=0.5
X1 s g a VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=0 ps=0 w=10 l=0.5
X2 s g a VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.5 ps=10.3 w=10 l=0.5
X3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=4.64 pd=32.58 as=0 ps=0 w=16 l=12
X4 a g s VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=10.3 as=1.5 ps=10.3 w=10 l=1
X5 a VDD sky130_fd_pr__cap_mim_m3_1 l=2 w=2
C0 a VSS 1.2f
.ends pair
