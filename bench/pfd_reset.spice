* guntra_pfd reset pulse, skew, phase transfer and power
*------------------------------------------------------------------------------
* pfd_reset.spice  PFD reset pulse, skew and transfer bench
*------------------------------------------------------------------------------

*------------------------------------------------------------------------------
* Supplies
*------------------------------------------------------------------------------
* vlock feeds xpfd alone, so its current is the locked power
vlock     vdd_lock   0  {vdd}
vaux      vdd_aux    0  {vdd}
vbuf      vdd_buf    0  {vdd}

*------------------------------------------------------------------------------
* REF and FB
*------------------------------------------------------------------------------
* REF rises at 100 ns and every 500 ns after. A positive phase error means
* REF ahead and FB late.
vref      ref_src    0  pulse(0 {vdd} 100n 0.2n 0.2n 249.8n 500n)
vfb0      fb_src0    0  pulse(0 {vdd} 100n 0.2n 0.2n 249.8n 500n)
vfbr2     fb_srcr2   0  pulse(0 {vdd} 102n 0.2n 0.2n 249.8n 500n)
vfbf2     fb_srcf2   0  pulse(0 {vdd}  98n 0.2n 0.2n 249.8n 500n)
vfbr20    fb_srcr20  0  pulse(0 {vdd} 120n 0.2n 0.2n 249.8n 500n)
vfbf20    fb_srcf20  0  pulse(0 {vdd}  80n 0.2n 0.2n 249.8n 500n)

xbref0    ref_src     0 0 vdd_buf vdd_buf ref0    sky130_fd_sc_hd__buf_2
xbfb0     fb_src0     0 0 vdd_buf vdd_buf fb0     sky130_fd_sc_hd__buf_2
xbrefr2   ref_src     0 0 vdd_buf vdd_buf refr2   sky130_fd_sc_hd__buf_2
xbfbr2    fb_srcr2    0 0 vdd_buf vdd_buf fbr2    sky130_fd_sc_hd__buf_2
xbreff2   ref_src     0 0 vdd_buf vdd_buf reff2   sky130_fd_sc_hd__buf_2
xbfbf2    fb_srcf2    0 0 vdd_buf vdd_buf fbf2    sky130_fd_sc_hd__buf_2
xbrefr20  ref_src     0 0 vdd_buf vdd_buf refr20  sky130_fd_sc_hd__buf_2
xbfbr20   fb_srcr20   0 0 vdd_buf vdd_buf fbr20   sky130_fd_sc_hd__buf_2
xbreff20  ref_src     0 0 vdd_buf vdd_buf reff20  sky130_fd_sc_hd__buf_2
xbfbf20   fb_srcf20   0 0 vdd_buf vdd_buf fbf20   sky130_fd_sc_hd__buf_2

*------------------------------------------------------------------------------
* Detectors
*------------------------------------------------------------------------------
xpfd      ref0    fb0    up0    upb0    dn0    dnb0    vdd_lock  0 guntra_pfd
xpfdr2    refr2   fbr2   upr2   upbr2   dnr2   dnbr2   vdd_aux   0 guntra_pfd
xpfdf2    reff2   fbf2   upf2   upbf2   dnf2   dnbf2   vdd_aux   0 guntra_pfd
xpfdr20   refr20  fbr20  upr20  upbr20  dnr20  dnbr20  vdd_aux   0 guntra_pfd
xpfdf20   reff20  fbf20  upf20  upbf20  dnf20  dnbf20  vdd_aux   0 guntra_pfd

*------------------------------------------------------------------------------
* Pump switch gates
*------------------------------------------------------------------------------
cup0       up0      0  15f
cupb0      upb0     0  15f
cdn0       dn0      0  15f
cdnb0      dnb0     0  15f
cupr2      upr2     0  15f
cupbr2     upbr2    0  15f
cdnr2      dnr2     0  15f
cdnbr2     dnbr2    0  15f
cupf2      upf2     0  15f
cupbf2     upbf2    0  15f
cdnf2      dnf2     0  15f
cdnbf2     dnbf2    0  15f
cupr20     upr20    0  15f
cupbr20    upbr20   0  15f
cdnr20     dnr20    0  15f
cdnbr20    dnbr20   0  15f
cupf20     upf20    0  15f
cupbf20    upbf20   0  15f
cdnf20     dnf20    0  15f
cdnbf20    dnbf20   0  15f

*------------------------------------------------------------------------------
* Idle start
*------------------------------------------------------------------------------
* Both clocks low after a reset: no output asserted, reset released
.ic v(xpfd.refb)={vdd} v(xpfd.fbb)={vdd} v(xpfd.reset_b)={vdd} v(xpfd.reset_late_b)={vdd}
+ v(xpfd.reset_d1)=0 v(xpfd.reset_d2)={vdd} v(xpfd.reset_d3)=0
+ v(xpfd.up_set)=0 v(xpfd.up_armed)={vdd} v(xpfd.up_armedb)=0 v(xpfd.up_stateb)={vdd}
+ v(xpfd.up_mid)=0 v(xpfd.up_pre)={vdd} v(xpfd.upb_pre)=0
+ v(xpfd.dn_set)=0 v(xpfd.dn_armed)={vdd} v(xpfd.dn_armedb)=0 v(xpfd.dn_stateb)={vdd}
+ v(xpfd.dn_mid)=0 v(xpfd.dn_pre)={vdd} v(xpfd.dnb_pre)=0
.ic v(xpfdr2.refb)={vdd} v(xpfdr2.fbb)={vdd} v(xpfdr2.reset_b)={vdd} v(xpfdr2.reset_late_b)={vdd}
+ v(xpfdr2.reset_d1)=0 v(xpfdr2.reset_d2)={vdd} v(xpfdr2.reset_d3)=0
+ v(xpfdr2.up_set)=0 v(xpfdr2.up_armed)={vdd} v(xpfdr2.up_armedb)=0 v(xpfdr2.up_stateb)={vdd}
+ v(xpfdr2.up_mid)=0 v(xpfdr2.up_pre)={vdd} v(xpfdr2.upb_pre)=0
+ v(xpfdr2.dn_set)=0 v(xpfdr2.dn_armed)={vdd} v(xpfdr2.dn_armedb)=0 v(xpfdr2.dn_stateb)={vdd}
+ v(xpfdr2.dn_mid)=0 v(xpfdr2.dn_pre)={vdd} v(xpfdr2.dnb_pre)=0
.ic v(xpfdf2.refb)={vdd} v(xpfdf2.fbb)={vdd} v(xpfdf2.reset_b)={vdd} v(xpfdf2.reset_late_b)={vdd}
+ v(xpfdf2.reset_d1)=0 v(xpfdf2.reset_d2)={vdd} v(xpfdf2.reset_d3)=0
+ v(xpfdf2.up_set)=0 v(xpfdf2.up_armed)={vdd} v(xpfdf2.up_armedb)=0 v(xpfdf2.up_stateb)={vdd}
+ v(xpfdf2.up_mid)=0 v(xpfdf2.up_pre)={vdd} v(xpfdf2.upb_pre)=0
+ v(xpfdf2.dn_set)=0 v(xpfdf2.dn_armed)={vdd} v(xpfdf2.dn_armedb)=0 v(xpfdf2.dn_stateb)={vdd}
+ v(xpfdf2.dn_mid)=0 v(xpfdf2.dn_pre)={vdd} v(xpfdf2.dnb_pre)=0
.ic v(xpfdr20.refb)={vdd} v(xpfdr20.fbb)={vdd} v(xpfdr20.reset_b)={vdd} v(xpfdr20.reset_late_b)={vdd}
+ v(xpfdr20.reset_d1)=0 v(xpfdr20.reset_d2)={vdd} v(xpfdr20.reset_d3)=0
+ v(xpfdr20.up_set)=0 v(xpfdr20.up_armed)={vdd} v(xpfdr20.up_armedb)=0 v(xpfdr20.up_stateb)={vdd}
+ v(xpfdr20.up_mid)=0 v(xpfdr20.up_pre)={vdd} v(xpfdr20.upb_pre)=0
+ v(xpfdr20.dn_set)=0 v(xpfdr20.dn_armed)={vdd} v(xpfdr20.dn_armedb)=0 v(xpfdr20.dn_stateb)={vdd}
+ v(xpfdr20.dn_mid)=0 v(xpfdr20.dn_pre)={vdd} v(xpfdr20.dnb_pre)=0
.ic v(xpfdf20.refb)={vdd} v(xpfdf20.fbb)={vdd} v(xpfdf20.reset_b)={vdd} v(xpfdf20.reset_late_b)={vdd}
+ v(xpfdf20.reset_d1)=0 v(xpfdf20.reset_d2)={vdd} v(xpfdf20.reset_d3)=0
+ v(xpfdf20.up_set)=0 v(xpfdf20.up_armed)={vdd} v(xpfdf20.up_armedb)=0 v(xpfdf20.up_stateb)={vdd}
+ v(xpfdf20.up_mid)=0 v(xpfdf20.up_pre)={vdd} v(xpfdf20.upb_pre)=0
+ v(xpfdf20.dn_set)=0 v(xpfdf20.dn_armed)={vdd} v(xpfdf20.dn_armedb)=0 v(xpfdf20.dn_stateb)={vdd}
+ v(xpfdf20.dn_mid)=0 v(xpfdf20.dn_pre)={vdd} v(xpfdf20.dnb_pre)=0

*------------------------------------------------------------------------------
* Measurements
*------------------------------------------------------------------------------
* Tight reltol and trtol=1 make the step control resolve the 0.2 ns edges. At
* the defaults the crossing times move by up to 15 ps with the step size.
.options reltol=1e-4 trtol=1

.control
set num_threads=1
save v(vdd_lock) i(vlock) v(ref0) v(up0) v(upb0) v(dn0) v(dnb0)
+ v(refr2) v(fbr2) v(upr2) v(dnr2) v(reff2) v(fbf2) v(upf2) v(dnf2)
+ v(refr20) v(fbr20) v(upr20) v(dnr20) v(reff20) v(fbf20) v(upf20) v(dnf20)
tran 10p 1.7u 0 0.5n

let supply = v(vdd_lock)[0]
let half = supply/2

* no output asserted before the first clock edge
meas tran v_up_idle      max v(up0)  from=0 to=99n
meas tran v_dn_idle      max v(dn0)  from=0 to=99n
meas tran v_upb_idle     min v(upb0) from=0 to=99n
meas tran v_dnb_idle     min v(dnb0) from=0 to=99n
let idle_start_ok = (v_up_idle lt half) & (v_dn_idle lt half) & (v_upb_idle gt half) & (v_dnb_idle gt half)
print idle_start_ok

* second cycle, locked
meas tran t_up_rise      when v(up0)=$&half       rise=1 td=550n
meas tran t_up_fall      when v(up0)=$&half       fall=1 td=550n
meas tran t_dn_rise      when v(dn0)=$&half       rise=1 td=550n
meas tran t_dn_fall      when v(dn0)=$&half       fall=1 td=550n
meas tran t_upb_fall     when v(upb0)=$&half      fall=1 td=550n
meas tran t_upb_rise     when v(upb0)=$&half      rise=1 td=550n
meas tran t_dnb_fall     when v(dnb0)=$&half      fall=1 td=550n
meas tran t_dnb_rise     when v(dnb0)=$&half      rise=1 td=550n

let reset_ns     = (min(t_up_fall, t_dn_fall) - max(t_up_rise, t_dn_rise))*1e9
let up_ns        = (t_up_fall - t_up_rise)*1e9
let dn_ns        = (t_dn_fall - t_dn_rise)*1e9
let updn_rise_ps = abs(t_up_rise - t_dn_rise)*1e12
let updn_fall_ps = abs(t_up_fall - t_dn_fall)*1e12
let up_cross_ps  = max(abs(t_up_rise - t_upb_fall), abs(t_up_fall - t_upb_rise))*1e12
let dn_cross_ps  = max(abs(t_dn_rise - t_dnb_fall), abs(t_dn_fall - t_dnb_rise))*1e12
let skew_ps      = max(max(updn_rise_ps, updn_fall_ps), max(up_cross_ps, dn_cross_ps))
print reset_ns up_ns dn_ns updn_rise_ps updn_fall_ps up_cross_ps dn_cross_ps skew_ps

* phase transfer, second cycle, lead taken at the detector pins
meas tran t_r2_ref       when v(refr2)=$&half     rise=1 td=550n
meas tran t_r2_fb        when v(fbr2)=$&half      rise=1 td=550n
meas tran t_r2_up_rise   when v(upr2)=$&half      rise=1 td=550n
meas tran t_r2_up_fall   when v(upr2)=$&half      fall=1 td=550n
meas tran t_r2_dn_rise   when v(dnr2)=$&half      rise=1 td=550n
meas tran t_r2_dn_fall   when v(dnr2)=$&half      fall=1 td=550n
meas tran t_f2_ref       when v(reff2)=$&half     rise=1 td=550n
meas tran t_f2_fb        when v(fbf2)=$&half      rise=1 td=550n
meas tran t_f2_up_rise   when v(upf2)=$&half      rise=1 td=550n
meas tran t_f2_up_fall   when v(upf2)=$&half      fall=1 td=550n
meas tran t_f2_dn_rise   when v(dnf2)=$&half      rise=1 td=550n
meas tran t_f2_dn_fall   when v(dnf2)=$&half      fall=1 td=550n
meas tran t_r20_ref      when v(refr20)=$&half    rise=1 td=550n
meas tran t_r20_fb       when v(fbr20)=$&half     rise=1 td=550n
meas tran t_r20_up_rise  when v(upr20)=$&half     rise=1 td=550n
meas tran t_r20_up_fall  when v(upr20)=$&half     fall=1 td=550n
meas tran t_r20_dn_rise  when v(dnr20)=$&half     rise=1 td=550n
meas tran t_r20_dn_fall  when v(dnr20)=$&half     fall=1 td=550n
meas tran t_f20_ref      when v(reff20)=$&half    rise=1 td=550n
meas tran t_f20_fb       when v(fbf20)=$&half     rise=1 td=550n
meas tran t_f20_up_rise  when v(upf20)=$&half     rise=1 td=550n
meas tran t_f20_up_fall  when v(upf20)=$&half     fall=1 td=550n
meas tran t_f20_dn_rise  when v(dnf20)=$&half     rise=1 td=550n
meas tran t_f20_dn_fall  when v(dnf20)=$&half     fall=1 td=550n

let lead_r2_ns  = (t_r2_fb - t_r2_ref)*1e9
let lead_f2_ns  = (t_f2_fb - t_f2_ref)*1e9
let lead_r20_ns = (t_r20_fb - t_r20_ref)*1e9
let lead_f20_ns = (t_f20_fb - t_f20_ref)*1e9
let net_r2_ns   = ((t_r2_up_fall - t_r2_up_rise) - (t_r2_dn_fall - t_r2_dn_rise))*1e9
let net_f2_ns   = ((t_f2_up_fall - t_f2_up_rise) - (t_f2_dn_fall - t_f2_dn_rise))*1e9
let net_r20_ns  = ((t_r20_up_fall - t_r20_up_rise) - (t_r20_dn_fall - t_r20_dn_rise))*1e9
let net_f20_ns  = ((t_f20_up_fall - t_f20_up_rise) - (t_f20_dn_fall - t_f20_dn_rise))*1e9
let transfer_err_ps = max(max(abs(net_r2_ns - lead_r2_ns), abs(net_f2_ns - lead_f2_ns)),
+ max(abs(net_r20_ns - lead_r20_ns), abs(net_f20_ns - lead_f20_ns)))*1e3
let transfer_sign_ok = (net_r2_ns gt 0) & (net_f2_ns lt 0) & (net_r20_ns gt 0) & (net_f20_ns lt 0)
print lead_r2_ns net_r2_ns lead_f2_ns net_f2_ns lead_r20_ns net_r20_ns lead_f20_ns net_f20_ns
print transfer_err_ps transfer_sign_ok

* power over two locked cycles
meas tran i_lock avg i(vlock) from=550n to=1550n
let power_uw = -i_lock*supply*1e6
print power_uw
.endc

.end
