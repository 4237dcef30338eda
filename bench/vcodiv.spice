* vcodiv
*------------------------------------------------------------------------------
* vcodiv.spice  phase-domain VCO and divider bench model
*------------------------------------------------------------------------------
* The divided clock's phase is kept as its offset from an ideal 2 MHz ramp,
* in ns, on node phi. Integrating only the offset keeps reltol from eating
* the edge accuracy, because the node stays near zero however long the run.
* BAND is in GHz: 1.708 puts 1708 MHz at VTUNE = 0.8 V.

.subckt vcodiv VTUNE BAND NMOD FB VDRV VSS kv=100e6 fref=2e6 vcenter=0.8 talign=0 sharp=875 guard=4n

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

* Step guard. A B-source sets no breakpoint, so a long step can land beyond
* an edge. With a 5 to 20 ns step limit and no guard, the shorter step tried
* after such a step left a PFD latch half set just ahead of the edge, the
* PFD missed its reset and VTUNE ran to ground. Each term below grows as
* exp(-t/guard) towards its edge and falls with it, so the step control
* shortens the steps smoothly before every edge. At reltol=1e-4 and trtol=1
* the steps of the tt lock run are under 1 ns in the last 5 ns before an
* edge and under 1.5 ns in the last 10 ns. The cosine factor keeps each term
* away from the other edge.
bguard guard VSS  V = (1 - V(edge) / V(VDRV)) * exp(sin(6.283185307179586 * (fref * (time - talign) + V(phi) * 1e-9 * fref)) / (6.283185307179586 * fref * guard))
+                    * (1 + cos(6.283185307179586 * (fref * (time - talign) + V(phi) * 1e-9 * fref))) / 2
+                  + V(edge) / V(VDRV) * exp(-sin(6.283185307179586 * (fref * (time - talign) + V(phi) * 1e-9 * fref)) / (6.283185307179586 * fref * guard))
+                    * (1 - cos(6.283185307179586 * (fref * (time - talign) + V(phi) * 1e-9 * fref))) / 2
cguard guard VSS  0.2p

.ends vcodiv
