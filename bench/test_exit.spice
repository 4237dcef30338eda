* test_exit
*------------------------------------------------------------------------------
* test_exit.spice  VBPC recovery and pulse charge after leaving TEST
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, reference current and trim code
*------------------------------------------------------------------------------
.param uphold = 0
.param dnhold = 0
.param exit   = 1
.param outv   = 0.8
.param code   = 7
.param tfall  = 2u

vdd      vdd     0       {vdd}
ibias    vdd     ibias   10u
rbias    vdd     ibias   100meg
* a real current source's drain couples IBIAS to VDD
cbias    vdd     ibias   20f

vtrim0   trim0   0       {vdd * (code - 2 * floor(code / 2))}
vtrim1   trim1   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2   trim2   0       {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3   trim3   0       {vdd * floor(code / 8)}

*------------------------------------------------------------------------------
* TEST: high from the operating point, falls at tfall in 0.2 ns
*------------------------------------------------------------------------------
* exit = 0 holds TEST low for the static current checks
vtest    testd   0       pwl(0 {vdd * exit} {tfall} {vdd * exit} {tfall + 0.2n} 0)
rtest    testd   test    1k

*------------------------------------------------------------------------------
* Reset pulses: UP and DOWN together, 2 ns at 50%, every 500 ns from tfall + 100 ns
*------------------------------------------------------------------------------
vup      upd     0       pulse({vdd * uphold} {vdd} {tfall + 100n} 0.1n 0.1n 1.9n 500n)
vupb     upbd    0       pulse({vdd * (1 - uphold)} 0 {tfall + 100n} 0.1n 0.1n 1.9n 500n)
vdn      dnd     0       pulse({vdd * dnhold} {vdd} {tfall + 100n} 0.1n 0.1n 1.9n 500n)
vdnb     dnbd    0       pulse({vdd * (1 - dnhold)} 0 {tfall + 100n} 0.1n 0.1n 1.9n 500n)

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
* Bias, trim bank and pump, OUT held at outv
*------------------------------------------------------------------------------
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

* static UP and DOWN currents with TEST low, to refuse a dead pump
alterparam exit = 0
alterparam uphold = 1
reset
op
set plot = $curplot
setplot $results
let icp_up = {$plot}.i(vout) * 1e6

alterparam uphold = 0
alterparam dnhold = 1
reset
op
set plot = $curplot
setplot $results
let icp_down = -{$plot}.i(vout) * 1e6

* exit from TEST, then 28 pulse pairs
alterparam dnhold = 0
alterparam exit = 1
reset
save v(vbpc) i(vout)
tran 10p 16.1u 0 0.25n
wrdata test_exit.txt v(vbpc) i(vout)

let icp_up = {$results}.icp_up
let icp_down = {$results}.icp_down
let tfall = 2u
let tstop = 16.1u
let npairs = 28
let tend = time[length(time) - 1]
let ok = 1
if tend < tstop - 1n
  echo "error: transient stopped at $&tend s, no figure printed"
  let ok = 0
end
if icp_up < 2
  echo "error: static UP current $&icp_up uA, no figure printed"
  let ok = 0
end
if icp_down < 2
  echo "error: static DOWN current $&icp_down uA, no figure printed"
  let ok = 0
end

if ok > 0
  * VBPC 5 ns before each pair, and each pair's UP minus DOWN charge
  * Every pair kicks VBPC by several mV, which then decays for most of the
  * period, so VBPC is compared with its final value only at the instant
  * before each pair. The settling figures fall on the 500 ns pair grid.
  let before = vector(npairs)
  let charge = vector(npairs)
  let n = 0
  while n < npairs
    let tpair = tfall + 100n + n * 500n
    let tbefore = tpair - 5n
    let tfrom = tpair - 20n
    let tto = tpair + 480n
    meas tran vbefore find v(vbpc) at=$&tbefore
    meas tran qpair integ i(vout) from=$&tfrom to=$&tto
    let before[n] = vbefore
    let charge[n] = qpair * 1e15
    let n = n + 1
  end
  let final = before[npairs - 1]

  * peak excursion after the fall, and the kick of the last pair
  let offset = (v(vbpc) - final) * (time gt tfall)
  meas tran step_high max offset from=2u to=16.1u
  meas tran step_low min offset from=2u to=16.1u
  let step_mv = step_high * 1e3
  if abs(step_low) > step_high
    let step_mv = step_low * 1e3
  end
  let tlast = tfall + 100n + (npairs - 1) * 500n
  let tlast_end = tlast + 480n
  meas tran kick_top max v(vbpc) from=$&tlast to=$&tlast_end
  let kick_mv = (kick_top - final) * 1e3

  * last pair outside each band
  let out_1mv = -1
  let out_100uv = -1
  let n = 0
  while n < npairs
    if abs(before[n] - final) > 1m
      let out_1mv = n
    end
    if abs(before[n] - final) > 100u
      let out_100uv = n
    end
    let vpair = before[n]
    let qpair_fc = charge[n]
    echo "pair $&n: VBPC before it $&vpair V, charge $&qpair_fc fC"
    let n = n + 1
  end
  let settle_1mv = (100n + (out_1mv + 1) * 500n) * 1e6
  let settle_100uv = (100n + (out_100uv + 1) * 500n) * 1e6
  let charge_first = charge[0]
  let charge_last = charge[npairs - 1]

  echo "icp_up_ua = $&icp_up"
  echo "icp_down_ua = $&icp_down"
  echo "vbpc_final_v = $&final"
  echo "vbpc_step_mv = $&step_mv"
  echo "vbpc_kick_mv = $&kick_mv"
  echo "charge_first_fc = $&charge_first"
  echo "charge_last_fc = $&charge_last"
  * a band left within the last three pairs has no final value to settle to
  if out_1mv < npairs - 3
    echo "vbpc_settle_1mv_us = $&settle_1mv"
  else
    echo "error: VBPC still outside 1 mV at the end, no settling figure"
  end
  if out_100uv < npairs - 3
    echo "vbpc_settle_100uv_us = $&settle_100uv"
  else
    echo "error: VBPC still outside 0.1 mV at the end, no settling figure"
  end
end
.endc

.end
