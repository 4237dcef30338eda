* updn
*------------------------------------------------------------------------------
* updn.spice  static UP and DOWN current mismatch over VTUNE
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, reference current and trim code
*------------------------------------------------------------------------------
.param code = 8
.param upon = 1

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
* Static pump drive: UP alone (upon = 1) or DOWN alone (upon = 0)
*------------------------------------------------------------------------------
vup      up      0       {vdd * upon}
vupb     upb     0       {vdd * (1 - upon)}
vdn      dn      0       {vdd * (1 - upon)}
vdnb     dnb     0       {vdd * upon}
vtest    test    0       0

*------------------------------------------------------------------------------
* Current path, OUT held by the sweep source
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

vout     out     0       0.8
* stands in for the filter's R/8 replica
ratr     atr     0       36k

.control
set num_threads=1
save i(vout)
setplot new
set results = $curplot
let worst = 0
let bad = 0

* 17 points from 0.4 to 1.2 V, index 8 is 0.8 V
foreach trimcode 0 8 15
  alterparam code = $trimcode
  alterparam upon = 1
  reset
  dc vout 0.4 1.2 0.05
  set upplot = $curplot
  alterparam upon = 0
  reset
  dc vout 0.4 1.2 0.05
  set dnplot = $curplot
  * both sweeps on disk for tools/plot_updn.py
  wrdata updn_code{$trimcode}.txt {$upplot}.i(vout) {$dnplot}.i(vout)

  setplot $results
  let iup = {$upplot}.i(vout)
  let idn = -{$dnplot}.i(vout)
  let icp = (iup[8] + idn[8]) / 2
  if vecmin(iup) < 2u
    let bad = bad + 1
  end
  if vecmin(idn) < 2u
    let bad = bad + 1
  end
  if icp > 2u
    let worst = max(worst, vecmax(abs(iup - idn)) / icp * 100)
  end
  if $trimcode = 8
    let iup8 = iup[8] * 1e6
    let idn8 = idn[8] * 1e6
  end
end

setplot $results
if bad > 0
  echo "error: pump current near zero at some code, no figure printed"
else
  echo "mismatch_pct = $&worst"
  echo "iup_ua = $&iup8"
  echo "idn_ua = $&idn8"
end
.endc

.end
