* guntra_lf
*------------------------------------------------------------------------------
* guntra_lf.spice  integrated third-order loop filter and trim replica
*------------------------------------------------------------------------------
* The resistor is eight equal units of res_high_po (36 kOhm each, 0.69 um wide,
* 325 ohm/sq), so the replica is one more unit of the same shape and tracks R
* in process and temperature. C1 and C2 are arrays of cap_mim_m3_1 units.

.subckt guntra_lf VTUNE ATEST VSS

*------------------------------------------------------------------------------
* Series zero: R = 8 x 36 kOhm, C1 = 26 x 1.81 pF
*------------------------------------------------------------------------------
* unit: 0.69 x 75.4 um, 109 squares plus heads, 36.0 kOhm at tt
xr1    VTUNE  r1     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr2    r1     r2     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr3    r2     r3     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr4    r3     r4     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr5    r4     r5     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr6    r5     r6     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr7    r6     r7     VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt
xr8    r7     c1top  VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ 36.0 kOhm unit at tt

* 30 x 30 um units, largest square the MIM rules allow
xc1_1  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_2  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_3  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_4  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_5  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_6  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_7  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_8  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_9  c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_10 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_11 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_12 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_13 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_14 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_15 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_16 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_17 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_18 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_19 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_20 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_21 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_22 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_23 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_24 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_25 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit
xc1_26 c1top  VSS  sky130_fd_pr__cap_mim_m3_1  w=29.9 l=29.9      $ 1.81 pF unit

*------------------------------------------------------------------------------
* Shunt pole: C2 = 2 x 1.25 pF, plus the VCO port outside
*------------------------------------------------------------------------------
xc2_1  VTUNE  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85    $ 1.25 pF unit
xc2_2  VTUNE  VSS  sky130_fd_pr__cap_mim_m3_1  w=24.85 l=24.85    $ 1.25 pF unit

*------------------------------------------------------------------------------
* Trim replica: one unit, R/8
*------------------------------------------------------------------------------
xrrep  ATEST  VSS    VSS  sky130_fd_pr__res_high_po_0p69  l=75.4  $ one unit, R/8

* estimated wire load, removed when drawn
cw_vtune  VTUNE  VSS  20f
cw_atest  ATEST  VSS  10f

.ends guntra_lf
