* guntra_trim
*------------------------------------------------------------------------------
* guntra_trim.spice  binary-weighted bank of IBIAS/32 legs
*------------------------------------------------------------------------------

.subckt guntra_trim ITRIM VBN VBNC TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS

* Each leg is a unit, a series switch at its drain and a cascode. The fixed
* legs keep their switches on, so every unit sees the same drain voltage.

*------------------------------------------------------------------------------
* Fixed legs: 25 units
*------------------------------------------------------------------------------
xu1      u1      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs1      c1      VDD     u1      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc1      ITRIM   VBNC    c1      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu2      u2      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs2      c2      VDD     u2      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc2      ITRIM   VBNC    c2      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu3      u3      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs3      c3      VDD     u3      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc3      ITRIM   VBNC    c3      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu4      u4      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs4      c4      VDD     u4      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc4      ITRIM   VBNC    c4      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu5      u5      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs5      c5      VDD     u5      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc5      ITRIM   VBNC    c5      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu6      u6      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs6      c6      VDD     u6      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc6      ITRIM   VBNC    c6      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu7      u7      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs7      c7      VDD     u7      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc7      ITRIM   VBNC    c7      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu8      u8      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs8      c8      VDD     u8      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc8      ITRIM   VBNC    c8      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu9      u9      VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs9      c9      VDD     u9      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc9      ITRIM   VBNC    c9      VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu10     u10     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs10     c10     VDD     u10     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc10     ITRIM   VBNC    c10     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu11     u11     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs11     c11     VDD     u11     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc11     ITRIM   VBNC    c11     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu12     u12     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs12     c12     VDD     u12     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc12     ITRIM   VBNC    c12     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu13     u13     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs13     c13     VDD     u13     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc13     ITRIM   VBNC    c13     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu14     u14     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs14     c14     VDD     u14     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc14     ITRIM   VBNC    c14     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu15     u15     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs15     c15     VDD     u15     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc15     ITRIM   VBNC    c15     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu16     u16     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs16     c16     VDD     u16     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc16     ITRIM   VBNC    c16     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu17     u17     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs17     c17     VDD     u17     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc17     ITRIM   VBNC    c17     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu18     u18     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs18     c18     VDD     u18     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc18     ITRIM   VBNC    c18     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu19     u19     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs19     c19     VDD     u19     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc19     ITRIM   VBNC    c19     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu20     u20     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs20     c20     VDD     u20     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc20     ITRIM   VBNC    c20     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu21     u21     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs21     c21     VDD     u21     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc21     ITRIM   VBNC    c21     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu22     u22     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs22     c22     VDD     u22     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc22     ITRIM   VBNC    c22     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu23     u23     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs23     c23     VDD     u23     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc23     ITRIM   VBNC    c23     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu24     u24     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs24     c24     VDD     u24     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc24     ITRIM   VBNC    c24     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu25     u25     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs25     c25     VDD     u25     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc25     ITRIM   VBNC    c25     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20

*------------------------------------------------------------------------------
* TRIM0: 1 unit
*------------------------------------------------------------------------------
xu26     u26     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs26     c26     TRIM0   u26     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc26     ITRIM   VBNC    c26     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20

*------------------------------------------------------------------------------
* TRIM1: 2 units
*------------------------------------------------------------------------------
xu27     u27     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs27     c27     TRIM1   u27     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc27     ITRIM   VBNC    c27     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu28     u28     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs28     c28     TRIM1   u28     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc28     ITRIM   VBNC    c28     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20

*------------------------------------------------------------------------------
* TRIM2: 4 units
*------------------------------------------------------------------------------
xu29     u29     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs29     c29     TRIM2   u29     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc29     ITRIM   VBNC    c29     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu30     u30     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs30     c30     TRIM2   u30     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc30     ITRIM   VBNC    c30     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu31     u31     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs31     c31     TRIM2   u31     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc31     ITRIM   VBNC    c31     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu32     u32     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs32     c32     TRIM2   u32     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc32     ITRIM   VBNC    c32     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20

*------------------------------------------------------------------------------
* TRIM3: 8 units
*------------------------------------------------------------------------------
xu33     u33     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs33     c33     TRIM3   u33     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc33     ITRIM   VBNC    c33     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu34     u34     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs34     c34     TRIM3   u34     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc34     ITRIM   VBNC    c34     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu35     u35     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs35     c35     TRIM3   u35     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc35     ITRIM   VBNC    c35     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu36     u36     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs36     c36     TRIM3   u36     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc36     ITRIM   VBNC    c36     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu37     u37     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs37     c37     TRIM3   u37     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc37     ITRIM   VBNC    c37     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu38     u38     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs38     c38     TRIM3   u38     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc38     ITRIM   VBNC    c38     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu39     u39     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs39     c39     TRIM3   u39     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc39     ITRIM   VBNC    c39     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20
xu40     u40     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ unit, gm/ID 14 at L 12
xs40     c40     TRIM3   u40     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.15  ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ switch, minimum size
xc40     ITRIM   VBNC    c40     VSS  sky130_fd_pr__nfet_01v8 w=0.42   l=0.5   ad=0.1218 as=0.1218 pd=1.42    ps=1.42    $ cascode, minimum W, gm/ID 20

*------------------------------------------------------------------------------
* VBNC decoupling over the legs
*------------------------------------------------------------------------------
* The cascode gates' line runs the length of the row beside the legs.
* 3.2 pF here keeps its wiring to VDD-side nets a small fraction of its
* decoupling, so a supply step leaves VBNC where it was.
xdvbnc   VBNC    VSS     sky130_fd_pr__cap_mim_m3_1   w=121.3 l=12.92                                                  $ 3.2 pF over the row

.ends guntra_trim
