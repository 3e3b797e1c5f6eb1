* stress: whole driver through power-up and every mode change from a start at VREF 2.4 V, for
* the device ratings and the start-up junctions (scripts/stress.py reads every device's
* terminals over every time point). 0-100 us: VBAT 0 -> vdd with VREF 2.4 V (1x with precharge,
* 2x, then 3x; VDC at 7.2 V from ~0.58 ms at tt); 650 us: VREF 2.4 -> 0.3 V (3x -> 1x, sinker);
* 750 us: VREF 0.3 -> 2.4 V (1x -> 2x -> 3x from VDC 0.9 V, the same sequence as the start, which
* reaches 3x alone ~0.3 ms after the step); the record ends 350 us after it.
* benches/stress_1v5.sp starts at 1.5 V and takes the other entries.
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 pwl(0 0 100u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 2.4 650u 2.4 650.1u 0.3 750u 0.3 750.1u 2.4)
.include benches/drive.inc
.tran 20n 1.1m 0 1u
.end
