* guntra
*------------------------------------------------------------------------------
* guntra.spice  PFD, charge pump and loop filter macro
*------------------------------------------------------------------------------

.subckt guntra VDD VSS REF FB IBIAS TRIM3 TRIM2 TRIM1 TRIM0 TEST VTUNE ATEST

*------------------------------------------------------------------------------
* Phase detector
*------------------------------------------------------------------------------
xpfd   REF FB up upb dn dnb VDD VSS                           guntra_pfd

*------------------------------------------------------------------------------
* Bias, trim bank and pump
*------------------------------------------------------------------------------
xbias  IBIAS vbn vbnc vbpc VDD VSS                            guntra_bias
xtrim  itrim vbn vbnc TRIM0 TRIM1 TRIM2 TRIM3 VDD VSS         guntra_trim
xcp    itrim vbpc vbnc up upb dn dnb TEST VTUNE ATEST VDD VSS  guntra_cp

*------------------------------------------------------------------------------
* Loop filter
*------------------------------------------------------------------------------
xlf    VTUNE ATEST VSS                                        guntra_lf

* estimated wire loads between blocks, removed when drawn
cw_up    up     VSS  5f
cw_upb   upb    VSS  5f
cw_dn    dn     VSS  5f
cw_dnb   dnb    VSS  5f
cw_itrim itrim  VSS  10f

.ends guntra
