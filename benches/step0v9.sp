* step0v9: VREF steps 0 -> 0.9 V at 50 us at a 3.3 V cell: the target (2.7 V) lies below the
* cell, at the bottom of 2x, where a precharge to the cell would overshoot. Prints
* t_settle_us (within 3 % + 30 mV of 2.7 V) and peak_mv (largest overshoot above 2.7 V).
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 {vdd}
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 0 50u 0 50.1u 0.9)
.include benches/drive.inc
.save v(vdc)
.tran 20n 700u 0 1u
.control
run
wrdata vdc.txt v(vdc)
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
