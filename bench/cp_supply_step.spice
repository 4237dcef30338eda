* cp_supply_step
*------------------------------------------------------------------------------
* cp_supply_step.spice  pulse-pair charge moved by a supply step
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Stepped supply, reference current and trim code 7
*------------------------------------------------------------------------------
* stepoff places the 100 mV step's mid-edge, in ns after the pulse starts
.param uphold = 0
.param pulsed = 1
.param stepped = 0
.param stepoff = 0
.param code = 7
.param tpulse = 30n

vdd      vdd     0       pwl(0 {vdd} {tpulse + stepoff * 1n - 0.25n} {vdd}
+                            {tpulse + stepoff * 1n + 0.25n} {vdd + 0.1 * stepped})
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
* One pulse pair: UP and DOWN together, 2 ns at 50%
*------------------------------------------------------------------------------
* uphold = 1 holds UP on for the static current check
vup      upd     0       pulse({vdd * uphold} {vdd * pulsed} {tpulse} 0.1n 0.1n 1.9n 1u)
vupb     upbd    0       pulse({vdd * (1 - uphold)} {vdd * (1 - pulsed)} {tpulse} 0.1n 0.1n 1.9n 1u)
vdn      dnd     0       pulse(0 {vdd * pulsed} {tpulse} 0.1n 0.1n 1.9n 1u)
vdnb     dnbd    0       pulse({vdd} {vdd * (1 - pulsed)} {tpulse} 0.1n 0.1n 1.9n 1u)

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
* Current path, OUT held at 0.8 V
*------------------------------------------------------------------------------
.include ip/guntra_bias.spice
.include ip/guntra_trim.spice
.include ip/guntra_cp.spice

xbias    ibias vbn vbnc vbpc vdd 0                              guntra_bias
xtrim    itrim vbn vbnc trim0 trim1 trim2 trim3 vdd 0           guntra_trim
xcp      itrim vbpc vbnc up upb dn dnb test out atr vdd 0      guntra_cp

vout     out     0       0.8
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
alterparam uphold = 0

* Charge from 10 ns before the pulse to 60 ns after it. The step's own charge
* through the pump's capacitance to OUT is taken out by the runs without
* pulses, so each position's figure is the pulse pair's charge with the step
* minus its charge without.
let short = 0
save i(vout)

* pulse pair and no pulses, without the step
alterparam stepped = 0
alterparam pulsed = 1
reset
tran 10p 100n 0 0.25n
meas tran q integ i(vout) from=20n to=90n
wrdata step_none_pulsed.txt i(vout)
set plot = $curplot
setplot $results
let quiet_pair = {$plot}.q
let last = {$plot}.time[length({$plot}.time) - 1]
if last < 99.99n
  let short = 1
end

alterparam pulsed = 0
reset
tran 10p 100n 0 0.25n
meas tran q integ i(vout) from=20n to=90n
set plot = $curplot
setplot $results
let quiet_none = {$plot}.q
let last = {$plot}.time[length({$plot}.time) - 1]
if last < 99.99n
  let short = 1
end

* step before, inside, at the end of and after the pulse pair; I(vout) kept
* for the positions inside
compose offsets values -1 0.5 1 1.5 2 4
compose inside values 0 1 1 1 0 0
let moved = vector(6)
let k = 0
alterparam stepped = 1
foreach name before 0p5ns 1ns 1p5ns end after
  let offset = offsets[k]
  alterparam stepoff = $&offset
  let keep = inside[k]
  set keep = $&keep

  alterparam pulsed = 1
  reset
  tran 10p 100n 0 0.25n
  meas tran q integ i(vout) from=20n to=90n
  if $keep > 0
    wrdata step_{$name}_pulsed.txt i(vout)
  end
  set plot = $curplot
  setplot $results
  let step_pair = {$plot}.q
  let last = {$plot}.time[length({$plot}.time) - 1]
  if last < 99.99n
    let short = 1
  end

  alterparam pulsed = 0
  reset
  tran 10p 100n 0 0.25n
  meas tran q integ i(vout) from=20n to=90n
  if $keep > 0
    wrdata step_{$name}_alone.txt i(vout)
  end
  set plot = $curplot
  setplot $results
  let step_none = {$plot}.q
  let last = {$plot}.time[length({$plot}.time) - 1]
  if last < 99.99n
    let short = 1
  end

  let moved[k] = ((step_pair - step_none) - (quiet_pair - quiet_none)) * 1e15
  let k = k + 1
end

let ok = 1
if short > 0
  echo "error: a transient stopped early, no figure printed"
  let ok = 0
end
if icp < 2
  echo "error: static UP current near zero, no figure printed"
  let ok = 0
end
if ok > 0
  let pair_fc = (quiet_pair - quiet_none) * 1e15
  let worst = maximum(abs(moved))
  let before = moved[0]
  let inside_0p5 = moved[1]
  let inside_1 = moved[2]
  let inside_1p5 = moved[3]
  let at_end = moved[4]
  let after = moved[5]
  echo "icp_ua = $&icp"
  echo "pair_signed_fc = $&pair_fc"
  echo "step_before_fc = $&before"
  echo "step_0p5ns_fc = $&inside_0p5"
  echo "step_1ns_fc = $&inside_1"
  echo "step_1p5ns_fc = $&inside_1p5"
  echo "step_end_fc = $&at_end"
  echo "step_after_fc = $&after"
  echo "step_fc = $&worst"
end
.endc

.end
