* guntra_bias
*------------------------------------------------------------------------------
* guntra_bias.spice  cascode bias mirror fed from IBIAS
*------------------------------------------------------------------------------

.subckt guntra_bias IBIAS VBN VBNC VBPC VDD VSS

*------------------------------------------------------------------------------
* Reference: IBIAS into 32 trim units
*------------------------------------------------------------------------------
* Built from unit instances rather than one wide device, so that the corner
* models' narrow-width terms move it exactly as they move the trim legs.
xref1    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref2    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref3    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref4    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref5    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref6    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref7    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref8    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref9    ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref10   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref11   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref12   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref13   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref14   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref15   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref16   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref17   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref18   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref19   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref20   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref21   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref22   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref23   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref24   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref25   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref26   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref27   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref28   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref29   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref30   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref31   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xref32   ref1    IBIAS   VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, gm/ID 14 at L 12
xrefs    ref2    VDD     ref1    VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.15  ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ replica of 32 leg switches
xrefc    IBIAS   VBNC    ref2    VSS  sky130_fd_pr__nfet_01v8 w=13.44  l=0.5   ad=3.8976 as=3.8976 pd=27.46   ps=27.46   $ 32 leg cascodes

* The trim gates see the diode through a short poly run, so their capacitance
* is a passive RC load on IBIAS and the diode stays first order.
xrvbn    IBIAS   VBN     VSS     sky130_fd_pr__res_high_po_0p35 l=10  $ about 10 kOhm, filters the pin

*------------------------------------------------------------------------------
* VBPC: eight units into a PMOS diode
*------------------------------------------------------------------------------
* Both branches take VBN and never VBNC, so the bias has no zero-current state.
xbp1     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp2     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp3     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp4     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp5     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp6     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp7     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbp8     VBPC    VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=2      l=12    ad=0.58   as=0.58   pd=4.58    ps=4.58    $ trim unit, 2.5 uA branch
xbpd     VBPC    VBPC    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1.5    l=2     ad=0.435  as=0.435  pd=3.58    ps=3.58    $ 75 mV over Vdsat on the pump's PMOS sources, slow_cold, code 15

*------------------------------------------------------------------------------
* VBNC: PMOS copy into an NMOS diode
*------------------------------------------------------------------------------
xbnp     VBNC    VBPC    VDD     VDD  sky130_fd_pr__pfet_01v8 w=1.5    l=2     ad=0.435  as=0.435  pd=3.58    ps=3.58    $ copy of xbpd
xbnd     VBNC    VBNC    VSS     VSS  sky130_fd_pr__nfet_01v8 w=0.45   l=2     ad=0.1305 as=0.1305 pd=1.48    ps=1.48    $ 60 mV over Vdsat on the trim units, slow_cold

*------------------------------------------------------------------------------
* Decoupling
*------------------------------------------------------------------------------
xdvbpc   VDD     VBPC    VDD     VDD  sky130_fd_pr__pfet_01v8 w=10     l=10    ad=2.9    as=2.9    pd=20.58   ps=20.58   $ 0.8 pF to VDD, inverted at every corner
xdvbnc   VSS     VBNC    VSS     VSS  sky130_fd_pr__nfet_01v8 w=10     l=10    ad=2.9    as=2.9    pd=20.58   ps=20.58   $ 0.8 pF to VSS
xdvbn    VSS     VBN     VSS     VSS  sky130_fd_pr__nfet_01v8 w=10     l=10    ad=2.9    as=2.9    pd=20.58   ps=20.58   $ 0.8 pF to VSS

* VBNC leaves the bias beside VDD-side nets, so its decoupling is a MIM over
* the reference row as large as the row allows: a supply step moves VBNC by
* its wiring to those nets over this, and the diode takes C/gm of about
* 0.4 us to recover.
xdvbncm  VBNC    VSS     sky130_fd_pr__cap_mim_m3_1   w=112.9 l=12.92                                                  $ 3.0 pF over the row

.ends guntra_bias
