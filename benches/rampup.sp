* rampup: whole driver, VREF steps 0 -> 2.4 V (100 ns edge) at 50 us with VDC starting from
* 0 V; time until VDC settles within 3 % of 7.2 V (scripts/settle.py, from vdc.txt).
* The locked row runs it at a 2.7 V cell at every corner. Prints t_settle_us, peak_mv.
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 {vdd}
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 pwl(0 0 50u 0 50.1u 2.4)
.include benches/drive.inc
.save v(vdc)
* ends 50 us past the row's 1000 us (from the step at 50 us): a later settling fails, and a
* settling at ~0.7 ms stays in the band for ~0.35 ms of record
.tran 20n 1.1m 0 1u
.control
run
wrdata vdc.txt v(vdc)
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
