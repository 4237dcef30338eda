* cp_charge
*------------------------------------------------------------------------------
* cp_charge.spice  UP minus DOWN charge per reset pulse, and leakage
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, reference current and trim code
*------------------------------------------------------------------------------
.param uphold = 0
.param dnhold = 0
.param outv = 0.8
.param code = 7

vdd      vdd     0       {vdd}
ibias    vdd     ibias   10u
rbias    vdd     ibias   100meg
* a real current source's drain couples IBIAS to VDD
cbias    vdd     ibias   20f

vtrim0   trim0   0       {vdd * (code - 2 * floor(code / 2))}
vtrim1   trim1   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2   trim2   0       {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3   trim3   0       {vdd * floor(code / 8)}
vtest    test    0       0

*------------------------------------------------------------------------------
* Reset pulses: UP and DOWN together, 2 ns at 50%, every 500 ns
*------------------------------------------------------------------------------
* uphold = 1 holds UP on for the static current check, dnhold = 1 DOWN for
* the headroom check
vup      upd     0       pulse({vdd * uphold} {vdd} 100n 0.1n 0.1n 1.9n 500n)
vupb     upbd    0       pulse({vdd * (1 - uphold)} 0 100n 0.1n 0.1n 1.9n 500n)
vdn      dnd     0       pulse({vdd * dnhold} {vdd} 100n 0.1n 0.1n 1.9n 500n)
vdnb     dnbd    0       pulse({vdd * (1 - dnhold)} 0 100n 0.1n 0.1n 1.9n 500n)

* driver resistance and wiring
rup      upd     up      200
rupb     upbd    upb     200
rdn      dnd     dn      200
rdnb     dnbd    dnb     200
cup      up      0       5f
cupb     upb     0       5f
cdn      dn      0       5f
cdnb     dnb     0       5f

*------------------------------------------------------------------------------
* Current path, OUT held at outv
*------------------------------------------------------------------------------
* Blocks around the one under test. signoff drops its own cells from these
* includes, so a block that the configuration supplies, drawn or not, is
* always the configuration's netlist.
.include ip/guntra_bias.spice
.include ip/guntra_trim.spice
.include ip/guntra_cp.spice

xbias    ibias vbn vbnc vbpc vdd 0                              guntra_bias
xtrim    itrim vbn vbnc trim0 trim1 trim2 trim3 vdd 0           guntra_trim
xcp      itrim vbpc vbnc up upb dn dnb test out atr vdd 0      guntra_cp

vout     out     0       {outv}
* stands in for the filter's R/8 replica
ratr     atr     0       36k

*------------------------------------------------------------------------------
* Saturation voltage of the DOWN output switch and cascode
*------------------------------------------------------------------------------
* A drawn device's instance name is not kept, so each is copied, at the sizes
* of xndo and xndc in guntra_cp, onto its original's terminal voltages
* through sensing sources that draw nothing from the pump.
eswg     swg     0       xcp.gdo  0  1
eswd     swd     0       out      0  1
esws     sws     0       xcp.k2   0  1
xsw      swd swg sws 0   sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
ecsg     csg     0       vbnc     0  1
ecsd     csd     0       xcp.k2   0  1
ecss     css     0       xcp.k    0  1
xcs      csd csg css 0   sky130_fd_pr__nfet_01v8 w=13.44 l=0.5 ad=3.8976 as=3.8976 pd=27.46 ps=27.46

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18

.control
set num_threads=1
setplot new
set results = $curplot

* static UP current, to refuse a dead pump
alterparam uphold = 1
reset
op
set plot = $curplot
setplot $results
let icp = {$plot}.i(vout) * 1e6

* DOWN stack with DOWN held on OUT
alterparam uphold = 0
alterparam dnhold = 1
reset
op
set plot = $curplot
setplot $results
let outnow = {$plot}.v(out)
let switch_room = ({$plot}.v(out) - {$plot}.v(xcp.k2) - @m.xsw.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let cascode_room = ({$plot}.v(xcp.k2) - {$plot}.v(xcp.k) - @m.xcs.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3

* leakage with both sources off
alterparam dnhold = 0
reset
op
set plot = $curplot
setplot $results
let leak = {$plot}.i(vout) * 1e12

* fourth pulse at 1600 ns, charge over one period around it
save i(vout)
tran 10p 2100n 0 0.25n
meas tran qnet integ i(vout) from=1550n to=2050n
meas tran qend avg i(vout) from=2000n to=2050n

* running UP minus DOWN charge over the first 20 ns of the pulse pair
let running = integ(i(vout))
meas tran qstart find running at=1600n
let pair = (running - qstart) * (time ge 1600n) * (time le 1620n)
let most = maximum(pair)
let least = minimum(pair)
let widest = maximum(abs(pair))
set plot = $curplot
setplot $results
let charge = {$plot}.qnet * 1e15
let tail = {$plot}.qend * 1e12
let excursion = {$plot}.widest * 1e15
let excursion_high = {$plot}.most * 1e15
let excursion_low = {$plot}.least * 1e15
let tend = {$plot}.time[length({$plot}.time) - 1]

let ok = 1
if tend < 2.05u
  echo "error: transient stopped at $&tend s, no figure printed"
  let ok = 0
end
if icp < 2
  echo "error: static UP current near zero, no figure printed"
  let ok = 0
end
if ok > 0
  echo "icp_ua = $&icp"
  let charge_size = abs(charge)
  let leak_size = abs(leak)
  echo "charge_signed_fc = $&charge"
  echo "charge_fc = $&charge_size"
  echo "excursion_fc = $&excursion"
  echo "excursion_high_fc = $&excursion_high"
  echo "excursion_low_fc = $&excursion_low"
  echo "leak_signed_pa = $&leak"
  echo "leak_pa = $&leak_size"
  echo "tail_pa = $&tail"
  if abs(outnow - 0.4) < 0.001
    echo "headroom_switch_mv = $&switch_room"
    echo "headroom_cascode_mv = $&cascode_room"
  end
end
.endc

.end
