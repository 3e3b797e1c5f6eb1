* Regulation bench body shared by reg_0v3, reg_1v5 and reg_2v4 (the deck sets .param vref_v,
* .param ten and the sources vbat, vlog and vlb).
* Whole driver, VREF held, bridge switching into the LC load. VDC is preset at 3*VREF (.ic on
* the reservoir and its midpoint); the controller leaves reset at 16 us and transfers from
* 46 us. The bridge figures are taken over one bridge period, 0.15 to 1.15 ms: clk_bridge is
* high from 0.1 to 0.6 ms (polarity A: OUTP at VDC) and low from 0.6 to 1.1 ms (polarity C);
* each half is judged from 60 us after its edge (two synchroniser periods and the
* break-before-make steps) to its end. The regulation figure is the mean VDC over whole limit
* cycles: from the first to the last upward crossing, inside 0.15 to 1.15 ms, of the mean over
* that window (fewer than two crossings: no figure, and the row fails). Ripple is VDC peak-to-peak over the period.
* Prints vdc_err_mv, ripple_mv, vout_rms_v, rms_err_pct, power_uw, dc_pct, pos_pct, neg_pct,
* vbat_bounce_mv (peak-to-peak at the macro's vbat pin) and points_per_period (accepted time points per 10 us pump period over the whole run), and
* writes reg.raw (VDC and OUTP-OUTN) for scripts/plot_sim.py.
.include cells/agalume.spice
vref vref_src 0 {vref_v}
.include benches/drive.inc
.ic v(vdc)={3*vref_v} v(xdut.xch.mid)={1.5*vref_v}
.save v(vdc) v(outp) v(outn) v(vbat) i(vbat) i(vlog)
.tran 20n 1.15m 0 1u
* the deck's parameters, as vectors for the control block
.csparam vref_c={vref_v} vdd_c={vdd} vlogic_c={vlogic}
.control
run
let vd = v(outp) - v(outn)
* regulation: mean VDC over whole limit cycles against 3*VREF
meas tran vdc_avg0 avg v(vdc) from=0.15m to=1.15m
let tc1 = -1
let tcn = -1
meas tran tc1 when v(vdc)=vdc_avg0 rise=1 from=0.15m
meas tran tcn when v(vdc)=vdc_avg0 rise=last
let vdc_avg = 0
let whole = 0
if tc1 > 0
  if tcn > tc1
    meas tran vdc_avg avg v(vdc) from=$&tc1 to=$&tcn
    let whole = 1
  end
end
let vdc_err_mv = (vdc_avg - 3*vref_c)*1000
* ripple: VDC peak-to-peak over the bridge period
meas tran vdc_pp pp v(vdc) from=0.15m to=1.15m
let ripple_mv = vdc_pp*1000
* bridge: RMS of OUTP-OUTN against the mean VDC
meas tran vout_rms_v rms vd from=0.15m to=1.15m
let rms_err_pct = (vout_rms_v/vdc_avg0 - 1)*100
* supply power of the macro: cell supply and logic rail (the bench buffers have their own rail)
meas tran ibat_avg avg i(vbat) from=0.15m to=1.15m
meas tran ilog_avg avg i(vlog) from=0.15m to=1.15m
let power_uw = -(vdd_c*ibat_avg + vlogic_c*ilog_avg)*1e6
* polarity: a 1 kHz bipolar square wave has no mean, +VDC in one half and -VDC in the other
meas tran vout_avg avg vd from=0.15m to=1.15m
let dc_pct = vout_avg/vdc_avg0*100
meas tran vpos_avg avg vd from=0.16m to=0.6m
meas tran vneg_avg avg vd from=0.66m to=1.1m
let pos_pct = vpos_avg/vdc_avg0*100
let neg_pct = vneg_avg/vdc_avg0*100
* cell-supply bounce at the macro's pin, and the simulator's cost
meas tran vbat_pp pp v(vbat) from=0.15m to=1.15m
let vbat_bounce_mv = vbat_pp*1000
let points_per_period = length(time)/(time[length(time)-1]/10u)
* no figure without two upward crossings of the mean (a missing figure fails its row)
if whole > 0
  echo "vdc_err_mv = $&vdc_err_mv"
end
echo "ripple_mv = $&ripple_mv"
echo "vout_rms_v = $&vout_rms_v"
echo "rms_err_pct = $&rms_err_pct"
echo "power_uw = $&power_uw"
echo "dc_pct = $&dc_pct"
echo "pos_pct = $&pos_pct"
echo "neg_pct = $&neg_pct"
echo "vbat_bounce_mv = $&vbat_bounce_mv"
echo "points_per_period = $&points_per_period"
write reg.raw v(vdc) vd
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
