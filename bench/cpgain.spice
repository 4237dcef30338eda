* guntra pump gain against phase error
*------------------------------------------------------------------------------
* cpgain.spice  average pump current against phase error
*------------------------------------------------------------------------------
* Gain is (Q(+e) - Q(-e)) / ((e+ - e-) Icp), with e measured between the REF
* and FB pins and Icp the mean of static UP and DOWN of the same code. It is
* 1 for an ideal pump, and gain_err_pct is its worst distance from 1.

* The DOWN steering node holds less charge than the default chgtol, so the
* step control needs trtol=1 to see it. The gain error reads 56 % without.
.options reltol=1e-4 trtol=1

.param code=7 mode=0 terr=2n
.param base=100n period=500n

*------------------------------------------------------------------------------
* Blocks, filter replica loading ATEST
*------------------------------------------------------------------------------
* Blocks around the one under test. signoff drops its own cells from these
* includes, so a block that the configuration supplies, drawn or not, is
* always the configuration's netlist.
.include ip/guntra_pfd.spice
.include ip/guntra_bias.spice
.include ip/guntra_trim.spice
.include ip/guntra_cp.spice
.include ip/guntra_lf.spice

xpfd   ref fb up upb dn dnb vdd 0                               guntra_pfd
xbias  ibias vbn vbnc vbpc vdd 0                                guntra_bias
xtrim  itrim vbn vbnc trim0 trim1 trim2 trim3 vdd 0             guntra_trim
xcp    itrim vbpc vbnc up upb dn dnb 0 out atest vdd 0          guntra_cp
xlf    out_filter atest 0                                       guntra_lf

*------------------------------------------------------------------------------
* Supplies, bias current, trim code
*------------------------------------------------------------------------------
vsupply vdd   0 {vdd}
vdrv    vdrv  0 {vdd}
ibias   vdd   ibias 10u
rbias   vdd   ibias 100meg
* a real current source's drain couples IBIAS to VDD
cbias   vdd   ibias 20f
vtrim0  trim0 0 {vdd * (code - 2 * floor(code / 2))}
vtrim1  trim1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vtrim2  trim2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vtrim3  trim3 0 {vdd * floor(code / 8)}

* OUT held at 0.8 V, filter beside it unloaded
vout   out        0 0.8
vfilt  out_filter 0 0.8

*------------------------------------------------------------------------------
* REF and FB: 0.2 ns edges through kit buffers
*------------------------------------------------------------------------------
* mode 1: clocks with FB delayed by terr; mode 0: REF steps up alone for a
* static UP, then FB pulses twice, the second time giving a static DOWN
vrefclk refedge refstat pulse(0 {vdd * mode} {base + max(-terr, 0)} 0.2n 0.2n 249.8n {period})
vrefst  refstat 0       pwl(0 0 50n 0 50.2n {vdd * (1 - mode)})
vfbclk  fbedge  fbstat  pulse(0 {vdd * mode} {base + max(terr, 0)} 0.2n 0.2n 249.8n {period})
vfbst   fbstat  0       pwl(0 0 600n 0 600.2n {vdd * (1 - mode)} 800n {vdd * (1 - mode)} 800.2n 0 1000n 0 1000.2n {vdd * (1 - mode)})
rref    refedge refsrc  50
cref    refsrc  0       1p
rfb     fbedge  fbsrc   50
cfb     fbsrc   0       1p
xbufref refsrc 0 0 vdrv vdrv ref sky130_fd_sc_hd__buf_2
xbuffb  fbsrc  0 0 vdrv vdrv fb  sky130_fd_sc_hd__buf_2

.control
* meas results live in their own tran plot, so each is copied to a variable
save i(vout) v(ref) v(fb)
set worst = 0
echo "code icp_a error_late_s charge_late_c error_early_s charge_early_c" > cpgain_points.txt

foreach code 0 7 15

  * static currents
  alterparam code = $code
  alterparam mode = 0
  reset
  tran 0.1n 1.5u 0 2n
  meas tran iup avg i(vout) from=400n to=580n
  meas tran idn avg i(vout) from=1250n to=1450n
  let icp = (iup - idn) / 2
  if icp lt 1u
    echo "cpgain: code $code gives no pump current"
    quit 1
  end
  set icp_value = "$&icp"
  let icp_ua = icp * 1e6
  echo "icp_ua_code$code = $&icp_ua"

  * both signs of each error
  foreach err 2n 5n 10n 20n 50n 100n 200n
    alterparam mode = 1
    alterparam terr = $err
    reset
    tran 0.1n 1.1u 0 2n
    let vmid = maximum(v(fb)) / 2
    meas tran qlate integ i(vout) from=550n to=1050n
    meas tran elate trig v(ref) val=$&vmid rise=2 targ v(fb) val=$&vmid rise=2
    set charge_late = "$&qlate"
    set error_late = "$&elate"

    alterparam terr = -$err
    reset
    tran 0.1n 1.1u 0 2n
    let vmid = maximum(v(fb)) / 2
    meas tran qearly integ i(vout) from=550n to=1050n
    meas tran eearly trig v(ref) val=$&vmid rise=2 targ v(fb) val=$&vmid rise=2

    let gain = ($charge_late - qearly) / (($error_late - eearly) * $icp_value)
    let deviation = abs(gain - 1) * 100
    echo "code $code error $err gain $&gain"
    echo "$code $icp_value $error_late $charge_late $&eearly $&qearly" >> cpgain_points.txt
    if deviation gt $worst
      set worst = "$&deviation"
    end
  end
end

echo "gain_err_pct = $worst"
.endc
.end
