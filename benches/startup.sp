* startup: whole driver from a cold cell supply: VBAT ramps 0 -> vdd in 100 us with VREF at
* 2.4 V, the logic rail and en present; time from the ramp start until VDC settles within
* 3 % of 7.2 V. Shows the bias, the comparators and vlogic_ok starting. Prints t_settle_us.
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 pwl(0 0 100u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 2.4
.include benches/drive.inc
.save v(vdc)
* ends 100 us past the row's 1100 us: a later settling fails; a settling at 0.45-0.8 ms stays
* in the band for 0.4 ms or more of record
.tran 20n 1.2m 0 1u
.control
run
wrdata vdc.txt v(vdc)
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
