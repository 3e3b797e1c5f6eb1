* reg_2v4: whole driver regulating at VREF 2.4 V (3*VREF = 7.2 V); body in benches/reg.inc.
* Prints vdc_err_mv, ripple_mv, vout_rms_v, rms_err_pct, power_uw, dc_pct, pos_pct, neg_pct.
.param vref_v=2.4
.param ten=0.5u
vbat vcell 0 {vdd}
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
.include benches/reg.inc
.end
