blk_cmp: comparator trip points, hysteresis and delay at common modes 0.3, 1.5, 2.4 V
* Three comparators share one bias block (the real one). The first (0.3 V) is the regulation
* comparator's form (wh=0.7: smaller hysteresis), the others the form of every other use. Comparator k has
*   inn = common mode cm_k (bench source through 10 kOhm, like vref),
*   inp = cm_k - 40 mV + a slow triangle (+-40 mV, 0.4 mV/us) + a delay step,
* also through 10 kOhm with 10 ns edges. Each output drives a stand-in for its next
* stage: 20 fF (a logic gate input of the sinker / ls_down plus ~50 um of wire).
* Run 1 (triangle, 500 us): trip up and trip down as inp - inn where out crosses vbat/2.
* Run 2 (steps, 40 us): inp steps at 5 us from 40 mV under cm to 10 mV over the
*   measured trip-up point (10 mV overdrive), and at 20 us to 10 mV under the measured
*   trip-down point; delay from the input crossing to out at vbat/2.
* Figures (k = 0v3, 1v5, 2v4):
*   trip_up_mv_k, trip_dn_mv_k   inp - inn at the trips
*   hysteresis_mv_k              trip up - trip down
*   offset_mv_k                  mean of the trips
*   delay_us_k                   the larger of the rising and falling delays
*   icmp_ua                      cell current of one comparator (cm 1.5 V), run 1 end

Vbat vbat 0 {vdd}
xb vbn vbp vbat 0 bias
* the remaining consumers of the bias lines: gates of ~40 units of each type
XLN vbat vbn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLP 0 vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=40 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- cm 0.3 V
Vn1 sn1 0 0.3
Rn1 sn1 inn1 10k
Vc1 sp1a 0 0.26
Vt1 sp1b sp1a pwl(0 0 50u 0 250u 0.08 450u 0 500u 0)
Vs1 sp1 sp1b pulse(0 0 5u 10n 10n 15u 100u)
Vu1 sp1c sp1 pulse(0 0 20u 10n 10n 100u 200u)
Rp1 sp1c inp1 10k
x1 inp1 inn1 out1 vbn vbp vbat 0 cmp wh=0.7
* next-stage stand-in
C1 out1 0 20f
* ---- cm 1.5 V (this one's supply goes through an ammeter)
Vn2 sn2 0 1.5
Rn2 sn2 inn2 10k
Vc2 sp2a 0 1.46
Vt2 sp2b sp2a pwl(0 0 50u 0 250u 0.08 450u 0 500u 0)
Vs2 sp2 sp2b pulse(0 0 5u 10n 10n 15u 100u)
Vu2 sp2c sp2 pulse(0 0 20u 10n 10n 100u 200u)
Rp2 sp2c inp2 10k
Vm2 vbat vbat2 0
x2 inp2 inn2 out2 vbn vbp vbat2 0 cmp
C2 out2 0 20f
* ---- cm 2.4 V
Vn3 sn3 0 2.4
Rn3 sn3 inn3 10k
Vc3 sp3a 0 2.36
Vt3 sp3b sp3a pwl(0 0 50u 0 250u 0.08 450u 0 500u 0)
Vs3 sp3 sp3b pulse(0 0 5u 10n 10n 15u 100u)
Vu3 sp3c sp3 pulse(0 0 20u 10n 10n 100u 200u)
Rp3 sp3c inp3 10k
x3 inp3 inn3 out3 vbn vbp vbat 0 cmp
C3 out3 0 20f

.control
set num_threads=1
save v(inp1) v(inn1) v(out1) v(inp2) v(inn2) v(out2) v(inp3) v(inn3) v(out3) v(vbat) i(Vm2)
tran 20n 500u
let d1 = (v(inp1)-v(inn1))*1000
let d2 = (v(inp2)-v(inn2))*1000
let d3 = (v(inp3)-v(inn3))*1000
let hv = v(vbat)/2
meas tran vh find hv at=100u
meas tran icm avg i(Vm2) from=440u to=450u
let icmp_ua = icm*1e6
meas tran tu1 when v(out1)=$&vh rise=1 from=50u
meas tran td1 when v(out1)=$&vh fall=1 from=250u
meas tran tu2 when v(out2)=$&vh rise=1 from=50u
meas tran td2 when v(out2)=$&vh fall=1 from=250u
meas tran tu3 when v(out3)=$&vh rise=1 from=50u
meas tran td3 when v(out3)=$&vh fall=1 from=250u
meas tran trip_up_mv_0v3 find d1 at=$&tu1
meas tran trip_dn_mv_0v3 find d1 at=$&td1
meas tran trip_up_mv_1v5 find d2 at=$&tu2
meas tran trip_dn_mv_1v5 find d2 at=$&td2
meas tran trip_up_mv_2v4 find d3 at=$&tu3
meas tran trip_dn_mv_2v4 find d3 at=$&td3
let hysteresis_mv_0v3 = trip_up_mv_0v3 - trip_dn_mv_0v3
let hysteresis_mv_1v5 = trip_up_mv_1v5 - trip_dn_mv_1v5
let hysteresis_mv_2v4 = trip_up_mv_2v4 - trip_dn_mv_2v4
let offset_mv_0v3 = (trip_up_mv_0v3 + trip_dn_mv_0v3)/2
let offset_mv_1v5 = (trip_up_mv_1v5 + trip_dn_mv_1v5)/2
let offset_mv_2v4 = (trip_up_mv_2v4 + trip_dn_mv_2v4)/2
print hysteresis_mv_0v3 offset_mv_0v3 hysteresis_mv_1v5 offset_mv_1v5
print hysteresis_mv_2v4 offset_mv_2v4 icmp_ua
* run 2: steps to 10 mV beyond each measured trip point (sources' levels in volts)
let a1 = (trip_up_mv_0v3 + 10 + 40)/1000
let b1 = (trip_dn_mv_0v3 - 10 - trip_up_mv_0v3 - 10)/1000
let a2 = (trip_up_mv_1v5 + 10 + 40)/1000
let b2 = (trip_dn_mv_1v5 - 10 - trip_up_mv_1v5 - 10)/1000
let a3 = (trip_up_mv_2v4 + 10 + 40)/1000
let b3 = (trip_dn_mv_2v4 - 10 - trip_up_mv_2v4 - 10)/1000
alter @Vs1[pulse] = [ 0 $&a1 5u 10n 10n 100u 200u ]
alter @Vu1[pulse] = [ 0 $&b1 20u 10n 10n 100u 200u ]
alter @Vs2[pulse] = [ 0 $&a2 5u 10n 10n 100u 200u ]
alter @Vu2[pulse] = [ 0 $&b2 20u 10n 10n 100u 200u ]
alter @Vs3[pulse] = [ 0 $&a3 5u 10n 10n 100u 200u ]
alter @Vu3[pulse] = [ 0 $&b3 20u 10n 10n 100u 200u ]
tran 5n 40u
let hv = v(vbat)/2
meas tran vh find hv at=1u
meas tran r1 when v(out1)=$&vh rise=1 from=5u
meas tran f1 when v(out1)=$&vh fall=1 from=20u
meas tran r2 when v(out2)=$&vh rise=1 from=5u
meas tran f2 when v(out2)=$&vh fall=1 from=20u
meas tran r3 when v(out3)=$&vh rise=1 from=5u
meas tran f3 when v(out3)=$&vh fall=1 from=20u
let delay_us_0v3 = (r1 - 5.005e-6)*1e6
if (f1 - 20.005e-6)*1e6 > delay_us_0v3
  let delay_us_0v3 = (f1 - 20.005e-6)*1e6
end
let delay_us_1v5 = (r2 - 5.005e-6)*1e6
if (f2 - 20.005e-6)*1e6 > delay_us_1v5
  let delay_us_1v5 = (f2 - 20.005e-6)*1e6
end
let delay_us_2v4 = (r3 - 5.005e-6)*1e6
if (f3 - 20.005e-6)*1e6 > delay_us_2v4
  let delay_us_2v4 = (f3 - 20.005e-6)*1e6
end
print delay_us_0v3 delay_us_1v5 delay_us_2v4
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
