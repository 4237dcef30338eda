* vcodiv
*------------------------------------------------------------------------------
* vcodiv.spice  phase-domain VCO and divider bench model
*------------------------------------------------------------------------------
* The divided clock's phase is kept as its offset from an ideal 2 MHz ramp,
* in ns, on node phi. Integrating only the offset keeps reltol from eating
* the edge accuracy, because the node stays near zero however long the run.
* BAND is in GHz: 1.708 puts 1708 MHz at VTUNE = 0.8 V.

.subckt vcodiv VTUNE BAND NMOD FB VDRV VSS kv=100e6 fref=2e6 vcenter=0.8 talign=0 sharp=875

* VCO port capacitance
cport  VTUNE  VSS  0.5p

* phase offset of the divided clock, ns
bphi   VSS  phi  I = ((V(BAND) * 1e9 + kv * (V(VTUNE) - vcenter)) / V(NMOD)) / fref - 1
cphi   phi  VSS  1n
rphi   phi  VSS  1e15

* divided clock, 0.2 ns 10-90 edges
* sharp sets the edge: tanh spans 10 to 90% over 2.2 units, 875 = 2.2 / (2 pi fref 0.2 ns)
bfb    edge VSS  V = V(VDRV) / 2 * (1 + tanh(sharp * sin(6.283185307179586 * (fref * (time - talign) + V(phi) * 1e-9 * fref))))


* Source impedance. The capacitor also makes the step control see each edge,
* which it would otherwise step over, because a B-source holds no charge.
rfb    edge FB   50
cfb    FB   VSS  1p

.ends vcodiv
