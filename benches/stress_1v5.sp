* stress_1v5: whole driver through power-up at VREF 1.5 V and the entries that benches/stress.sp
* does not take, for the device ratings and the start-up junctions (scripts/stress.py).
* 0-100 us: VBAT 0 -> vdd with VREF 1.5 V (1x with precharge, then 2x); 400 us: VREF 1.5 ->
* 2.4 V (2x -> 3x); 850 us: 2.4 -> 1.5 V (3x -> 2x, sinker); 1.0 ms: 1.5 -> 0.3 V (2x -> 1x).
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 pwl(0 0 100u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 1.5 400u 1.5 400.1u 2.4 850u 2.4 850.1u 1.5 1.0m 1.5 1.0001m 0.3)
.include benches/drive.inc
.tran 20n 1.15m 0 1u
.end
