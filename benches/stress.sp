* stress: whole driver through power-up, ramp-up and the 3x -> 1x ramp-down, for the device
* ratings (scripts/stress.py reads every device's terminals over every time point).
* 0-100 us: VBAT 0 -> vdd with VREF 0; 150 us: VREF 0 -> 2.4 V; 1.05 ms: VREF 2.4 -> 0.3 V.
.include cells/agalume.spice
.param ten=0.5u
vbat vbat 0 pwl(0 0 100u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 0 150u 0 150.1u 2.4 1.05m 2.4 1.0501m 0.3)
.include benches/drive.inc
.tran 20n 1.25m 0 1u
.end
