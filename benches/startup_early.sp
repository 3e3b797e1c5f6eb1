* startup_early (design-review R6): the logic rail and en are up first; the cell supply ramps
* 0 -> vdd in 100 us from 200 us, VREF 2.4 V. Prints ilog_pre_ua (mean logic-rail current
* from 100 to 200 us, with no cell supply) and t_settle_us (from the cell ramp at 200 us).
.include cells/agalume.spice
.param ten=0.5u
vbat vcell 0 pwl(0 0 200u 0 300u {vdd})
vlog vlogic 0 {vlogic}
vlb vlb 0 {vlogic}
vref vref_src 0 2.4
.include benches/drive.inc
.save v(vdc) i(vlog)
* ends 100 us past the row's 1300 us: a later settling fails
.tran 20n 1.4m 0 1u
.control
run
wrdata vdc.txt v(vdc)
meas tran ilog_pre avg i(vlog) from=100u to=200u
let ilog_pre_ua = -ilog_pre*1e6
echo "ilog_pre_ua = $&ilog_pre_ua"
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
