* stress_1v5: whole driver through power-up at VREF 1.5 V and the entries that benches/stress.sp
* does not take, for the device ratings and the start-up junctions (scripts/stress.py).
* 0-100 us: VBAT 0 -> vdd with VREF 1.5 V (1x with precharge, then 2x); 400 us: VREF 1.5 ->
* 2.4 V (2x -> 3x; VDC near 7.2 V ~0.35 ms later at tt); 750 us: 2.4 -> 1.5 V (3x -> 2x, sinker);
* 900 us: 1.5 -> 0.3 V (2x -> 1x, sinker).
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 pwl(0 0 100u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 1.5 400u 1.5 400.1u 2.4 750u 2.4 750.1u 1.5 900u 1.5 900.1u 0.3)
.include benches/drive.inc
.tran 20n 1.05m 0 1u
.end
