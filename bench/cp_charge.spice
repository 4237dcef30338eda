* cp_charge
*------------------------------------------------------------------------------
* cp_charge.spice  UP minus DOWN charge per reset pulse, and leakage
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, reference current and trim code 7
*------------------------------------------------------------------------------
.param uphold = 0
.param outv = 0.8

vdd      vdd     0       {vdd}
ibias    vdd     ibias   10u
rbias    vdd     ibias   100meg

vtrim0   trim0   0       {vdd}
vtrim1   trim1   0       {vdd}
vtrim2   trim2   0       {vdd}
vtrim3   trim3   0       0
vtest    test    0       0

*------------------------------------------------------------------------------
* Reset pulses: UP and DOWN together, 2 ns at 50%, every 500 ns
*------------------------------------------------------------------------------
* uphold = 1 holds UP on for the static current check
vup      upd     0       pulse({vdd * uphold} {vdd} 100n 0.1n 0.1n 1.9n 500n)
vupb     upbd    0       pulse({vdd * (1 - uphold)} 0 100n 0.1n 0.1n 1.9n 500n)
vdn      dnd     0       pulse(0 {vdd} 100n 0.1n 0.1n 1.9n 500n)
vdnb     dnbd    0       pulse({vdd} 0 100n 0.1n 0.1n 1.9n 500n)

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

* leakage with both sources off
alterparam uphold = 0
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
set plot = $curplot
setplot $results
let charge = {$plot}.qnet * 1e15
let tail = {$plot}.qend * 1e12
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
  echo "leak_signed_pa = $&leak"
  echo "leak_pa = $&leak_size"
  echo "tail_pa = $&tail"
end
.endc

.end
