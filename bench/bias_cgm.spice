* bias_cgm
*------------------------------------------------------------------------------
* bias_cgm.spice  bias lines' impedance, pole and C/gm
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supply, reference current and trim code
*------------------------------------------------------------------------------
.param outv = 0.8
.param code = 7

vdd      vdd     0       {vdd}
ibias    vdd     ibias   10u
rbias    vdd     ibias   100meg
cbias    vdd     ibias   20f

vtrim0   trim0   0       {vdd * (code - 2 * floor(code / 2))}
vtrim1   trim1   0       {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2   trim2   0       {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3   trim3   0       {vdd * floor(code / 8)}

* normal mode, both sources steered to their dumps
vtest    test    0       0
vup      up      0       0
vupb     upb     0       {vdd}
vdn      dn      0       0
vdnb     dnb     0       {vdd}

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
ratr     atr     0       36k

*------------------------------------------------------------------------------
* Test currents, one line at a time
*------------------------------------------------------------------------------
* Each source carries no DC current. Its AC magnitude is set to 1 in turn, so
* the line's voltage is its driving-point impedance.
izvbn    0       vbn       dc 0 ac 0
izvbnc   0       vbnc      dc 0 ac 0
izng     0       xcp.ng    dc 0 ac 0
izvgh    0       xcp.vgh   dc 0 ac 0
izvbpc   vdd     vbpc      dc 0 ac 0
izitrim  vdd     itrim     dc 0 ac 0
izvbpcn  vdd     xcp.vbpcn dc 0 ac 0

* sensing copies of the lines, top level and inner nets alike
esvbn    s_vbn    0  vbn        0  1
esvbnc   s_vbnc   0  vbnc       0  1
esng     s_ng     0  xcp.ng     0  1
esvgh    s_vgh    0  xcp.vgh    0  1
esvbpc   s_vbpc   0  vbpc       0  1
esitrim  s_itrim  0  itrim      0  1
esvbpcn  s_vbpcn  0  xcp.vbpcn  0  1

.control
set num_threads=1
setplot new
set results = $curplot

* small-signal conductance of the device that sets each line
op
set plot = $curplot
setplot $results
let gm_vbpc  = {$plot}.@m.xbias.xbpd.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gm_vbnc  = {$plot}.@m.xbias.xbnd.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_itrim = {$plot}.@m.xcp.xpr.msky130_fd_pr__pfet_01v8[gm] * 1e6
let gm_ng    = {$plot}.@m.xcp.xnr.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gm_vgh   = {$plot}.@m.xcp.xghs.msky130_fd_pr__nfet_01v8[gm] * 1e6
let id_vbpc  = -{$plot}.@m.xbias.xbpd.msky130_fd_pr__pfet_01v8[id] * 1e6
let id_vgh   = {$plot}.@m.xcp.xghs.msky130_fd_pr__nfet_01v8[id] * 1e6

* impedance at 1 Hz and its -3 dB frequency
foreach line vbn vbnc ng vgh vbpc itrim vbpcn
  alter iz$line acmag = 1
  ac dec 50 1 10g
  alter iz$line acmag = 0
  let z = mag(v(s_$line))
  let z0 = z[0]
  let zpole = z0 / sqrt(2)
  meas ac fpole when z = zpole fall = 1
  set plot = $curplot
  setplot $results
  let z0_kohm = {$plot}.z0 / 1e3
  let tau_us = 1e6 / (2 * pi * {$plot}.fpole)
  let c_pf = tau_us / z0_kohm * 1e3
  echo "{$line}_z0_kohm = $&z0_kohm"
  echo "{$line}_tau_us = $&tau_us"
  echo "{$line}_c_pf = $&c_pf"
end

echo "vbpc_gm_us = $&gm_vbpc"
echo "vbnc_gm_us = $&gm_vbnc"
echo "itrim_gm_us = $&gm_itrim"
echo "ng_gm_us = $&gm_ng"
echo "vgh_gm_us = $&gm_vgh"
echo "vbpc_id_ua = $&id_vbpc"
echo "vgh_id_ua = $&id_vgh"
.endc

.end
