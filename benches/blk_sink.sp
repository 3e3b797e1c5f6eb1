blk_sink: fast sinker, vref 2.4 -> 0.3 V step, vdc from 7.2 V, LC load
* The channel's sinking path with real blocks: bias, divider, reservoir, three
* comparators (detector, stop, coarse) wired as cells/sinker.spice says, and the
* sinker. No pump (the pump only adds charge and is idle above target). vref comes
* from a bench source through 10 kOhm with a 10 ns edge; force is held low through
* 10 kOhm. The rail carries the LC cell model (10 pF || 10 MOhm). The reservoir and
* divider start at vdc = 7.2 V (.ic on the reservoir nodes), vref held at 2.4 V.
* Figures:
*   t_settle_us    from the vref step (10 us) to vdc last entering 0.9 V +- (3% + 30 mV)
*   undershoot_mv  0.9 V - lowest vdc from the step to 2 us after the sink's last
*                  turn-off (0 when vdc never goes under)
*   vdc_end_mv     vdc - 0.9 V at the end of the run (150 us), mV
*   idle_na        |mean current| into the sinker's vdc pin at the held vref
*                  (vdc 7.2 V, 2 to 10 us, before the step)
*   isink_max_ua   largest sink current (coarse + fine) during the ramp-down
*   lp_offset_mv   vref - lp at the held vref (the detector's built-in threshold less
*                  the comparator's h/2; >= 50 mV asked)
*   su_offset_mv   su - vref at the held vref (stop reference offset)

Vbat vbat 0 {vdd}
xb vbn vbp vbat 0 bias
Vref sref 0 pwl(0 2.4 10u 2.4 10.01u 0.3 200u 0.3)
Rref sref vref 10k
Vfo sfo 0 0
Rfo sfo force 10k
xr vdc mid 0 reservoir
xd vdc mid tap 0 divider
Clc vdc 0 10p
Rlc vdc 0 10meg
* the sinker's vdc pin through an ammeter
Vas vdc vdcs 0
xdet lp vref det vbn vbp vbat 0 cmp
xstp tap su stp vbn vbp vbat 0 cmp
xcrs tap sc crs vbn vbp vbat 0 cmp
xs vdcs vref force det stp crs lp su sc vbn vbp vbat 0 sinker
.ic v(vdc)=7.2 v(mid)=3.6 v(tap)=2.4

.control
set num_threads=1
save v(vbat) v(vdc) v(tap) v(vref) v(lp) v(su) v(sc) v(det) v(stp) v(crs) v(xs.q) v(xs.fen) v(xs.cen) i(Vas)
tran 10n 150u
meas tran idle avg i(Vas) from=2u to=10u
* magnitude of the mean (a few pA either way at -40 C)
let idle_na = abs(idle)*1e9
meas tran tin when v(vdc)=0.957 fall=last
let t_settle_us = (tin - 10.01e-6)*1e6
* the sink's last turn-off (fine switch gate falling), then the lowest vdc up to
* 2 us later: the sinker's own undershoot (later droop is the load's, which the pump
* refills in the driver)
let vhv = v(vbat)/2
meas tran vh find vhv at=1u
meas tran toff when v(xs.fen)=$&vh fall=last from=10u to=150u
let tw = toff + 2e-6
meas tran vmin min v(vdc) from=10u to=$&tw
let undershoot_mv = (0.9 - vmin)*1000
if undershoot_mv < 0
  let undershoot_mv = 0
end
meas tran vend find v(vdc) at=150u
let vdc_end_mv = (vend - 0.9)*1000
meas tran imax max i(Vas) from=10u to=150u
let isink_max_ua = imax*1e6
meas tran lph find v(lp) at=9u
meas tran suh find v(su) at=9u
meas tran vrh find v(vref) at=9u
let lp_offset_mv = (vrh - lph)*1000
let su_offset_mv = (suh - vrh)*1000
print lp_offset_mv su_offset_mv
print idle_na t_settle_us undershoot_mv vdc_end_mv isink_max_ua
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
