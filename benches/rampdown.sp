* rampdown: whole driver settled at VREF 2.4 V (VDC preset to 7.2 V on the reservoir), VREF
* steps 2.4 -> 0.3 V (100 ns edge) at 100 us; time until VDC settles within 3 % + 30 mV of
* 0.9 V (scripts/settle.py, from vdc.txt: the last entry into the band). The record runs 1.05 ms
* past the step, so that the steady limit cycle at 0.3 V is inside it: a cycle wider than the
* band leaves no settling time. Prints t_settle_us and undershoot_mv.
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 {vdd}
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 2.4 100u 2.4 100.1u 0.3)
.include benches/drive.inc
.ic v(vdc)=7.2 v(xdut.xch.mid)=3.6
.save v(vdc)
.tran 20n 1.15m 0 1u
.control
run
wrdata vdc.txt v(vdc)
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
