* Regulation bench body shared by reg_0v3, reg_1v5 and reg_2v4 (the deck sets .param vref_v
* and the cell supply source vbat).
* Whole driver, VREF held, bridge switching into the LC load. VDC is preset near target
* (.ic on the reservoir only), settles 0.3 ms, and is judged over the next bridge period.
.include cells/agalume.spice
vref vref_src 0 {vref_v}
.include benches/drive.inc
.ic v(vdc)={3*vref_v} v(xdut.xch.mid)={1.5*vref_v}
.save v(vdc) v(outp) v(outn) i(vbat) i(vlog)
.tran 20n 1.3m 0 100n
* regulation: mean VDC against 3*VREF
.meas tran vdc_avg avg v(vdc) from=0.3m to=1.3m
.meas tran vdc_err_mv param='(vdc_avg-3*vref_v)*1000'
* ripple: VDC peak-to-peak over the bridge period
.meas tran vdc_pp pp v(vdc) from=0.3m to=1.3m
.meas tran ripple_mv param='vdc_pp*1000'
* bridge: RMS of OUTP-OUTN against the mean VDC
.meas tran vout_rms_v rms v(outp,outn) from=0.3m to=1.3m
.meas tran rms_err_pct param='(vout_rms_v/vdc_avg-1)*100'
* supply power of the macro (cell supply and logic rail; the bench buffers have their own rail)
.meas tran ibat_avg avg i(vbat) from=0.3m to=1.3m
.meas tran ilog_avg avg i(vlog) from=0.3m to=1.3m
.meas tran power_uw param='-(vdd*ibat_avg+vlogic*ilog_avg)*1e6'
* polarity: a 1 kHz bipolar square wave has no mean, +VDC in one half and -VDC in the other.
* clk_bridge is high from 0.25 to 0.75 ms and low from 0.75 to 1.25 ms; each half is judged
* from 60 us after its edge (synchroniser and break-before-make steps) to its end.
.meas tran vout_avg avg v(outp,outn) from=0.3m to=1.3m
.meas tran dc_pct param='vout_avg/vdc_avg*100'
.meas tran vpos_avg avg v(outp,outn) from=0.31m to=0.75m
.meas tran vneg_avg avg v(outp,outn) from=0.81m to=1.25m
.meas tran pos_pct param='vpos_avg/vdc_avg*100'
.meas tran neg_pct param='vneg_avg/vdc_avg*100'
