* chains.spice  three legs of a unit, switch and cascode in series between out and VSS:
* two switched by t0, one drawn the other way round, and one switched by t1; a node
* between two devices that a capacitor alone also touches, one that a gate touches,
* and one that a resistor touches
.subckt legs out t0 t1 vb vc VSS
X0 n1 vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.5 as=0.58 ps=4.6 w=2 l=12
X1 m1 t0 n1 VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.33 ps=2.5 w=0.42 l=0.15
X2 out vc m1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.5
X3 m2 vc out VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.12 ps=1.4 w=0.42 l=0.5
X4 n2 t0 m2 VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.5 as=0.06 ps=0.7 w=0.42 l=0.15
X5 VSS vb n2 VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.6 as=0.33 ps=2.5 w=2 l=12
X6 n3 vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.5 as=0.58 ps=4.6 w=2 l=12
X7 m3 t1 n3 VSS sky130_fd_pr__nfet_01v8 ad=0.06 pd=0.7 as=0.33 ps=2.5 w=0.42 l=0.15
X8 out vc m3 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.06 ps=0.7 w=0.42 l=0.5
X9 g1 vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.5 as=0.58 ps=4.6 w=2 l=12
X10 out g1 g1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=2 l=12
X11 r1 vb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.33 pd=2.5 as=0.58 ps=4.6 w=2 l=12
X12 out vc r1 VSS sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.4 as=0.33 ps=2.5 w=2 l=12
X13 r1 VSS VSS sky130_fd_pr__res_high_po_0p35 l=50
C0 m1 VSS 0.5f
C1 m2 VSS 0.7f
C2 m1 m2 0.2f
C3 n2 out 0.1f
.ends legs
