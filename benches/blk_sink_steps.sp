blk_sink_steps: sinker fires on 0.4 V and 0.5 V falling steps of vref; force
* The channel's sinking path with real blocks: bias, divider, reservoir, three
* comparators (detector, stop, coarse) wired as cells/sinker.spice says, and the
* sinker. No pump (the pump only adds charge and is idle above target). vref comes
* from a bench source through 10 kOhm with a 10 ns edge; force is held low through
* 10 kOhm. The rail carries the LC cell model (10 pF || 10 MOhm). The reservoir and
* divider start at vdc = 7.2 V (.ic on the reservoir nodes), vref held at 2.4 V.
* vref steps 2.4 -> 2.0 V at 10 us and 2.0 -> 1.5 V at 120 us (the specification's
* staircase), then force goes high at 220 us (shutdown: vdc sunk towards 0).
* Figures:
*   fired04, fired05       1 when the sinker's latch set after the step, else 0
*   t_settle04_us          from the 2.4 -> 2.0 V step to vdc last entering 6.0 V +- (3% + 30 mV)
*   t_settle05_us          from the 2.0 -> 1.5 V step to vdc last entering 4.5 V +- (3% + 30 mV)
*   undershoot04_mv, undershoot05_mv   target - lowest vdc from each step to 2 us
*                          after the sink's last turn-off (0 if none); later droop is
*                          the load's (no pump in this bench)
*   t_force_us             from force rising to vdc under 0.1 V

Vbat vbat 0 {vdd}
xb vbn vbp vbat 0 bias
Vref sref 0 pwl(0 2.4 10u 2.4 10.01u 2.0 120u 2.0 120.01u 1.5 300u 1.5)
Rref sref vref 10k
Vfo sfo 0 pwl(0 0 220u 0 220.02u {vdd} 300u {vdd})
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
tran 10n 300u
let vhv = v(vbat)/2
meas tran vh find vhv at=1u
meas tran q04 max v(xs.q) from=10u to=120u
meas tran q05 max v(xs.q) from=120u to=220u
let fired04 = 0
if q04 > vh
  let fired04 = 1
end
let fired05 = 0
if q05 > vh
  let fired05 = 1
end
meas tran m04 max v(vdc) from=100u to=119u
meas tran m05 max v(vdc) from=200u to=219u
let t_settle04_us = 1000
let t_settle05_us = 1000
if m04 < 6.21
  meas tran t04 when v(vdc)=6.21 fall=last from=10u to=120u
  let t_settle04_us = (t04 - 10.01e-6)*1e6
end
if m05 < 4.665
  meas tran t05 when v(vdc)=4.665 fall=last from=120u to=220u
  let t_settle05_us = (t05 - 120.01e-6)*1e6
end
* lowest vdc from each step to 2 us after the sink's last turn-off in its window
meas tran o04 when v(xs.fen)=$&vh fall=last from=10u to=120u
meas tran o05 when v(xs.fen)=$&vh fall=last from=120u to=220u
let w04 = o04 + 2e-6
let w05 = o05 + 2e-6
meas tran n04 min v(vdc) from=10u to=$&w04
meas tran n05 min v(vdc) from=120u to=$&w05
let undershoot04_mv = (6.0 - n04)*1000
if undershoot04_mv < 0
  let undershoot04_mv = 0
end
let undershoot05_mv = (4.5 - n05)*1000
if undershoot05_mv < 0
  let undershoot05_mv = 0
end
meas tran mf min v(vdc) from=220u to=300u
let t_force_us = 1000
if mf < 0.1
  meas tran tf when v(vdc)=0.1 fall=1 from=220u
  let t_force_us = (tf - 220.01e-6)*1e6
end
print fired04 fired05 t_settle04_us t_settle05_us undershoot04_mv undershoot05_mv t_force_us
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
