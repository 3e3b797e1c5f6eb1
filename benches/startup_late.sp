* startup_late (design-review R6): the cell supply ramps first (0 -> vdd in 100 us) and the
* logic rail follows 200 us late (0 -> vlogic in 100 us from 200 us), VREF 2.4 V, en high with
* the logic rail. Until the logic rail is proven the VBAT side must hold the safe state (no
* path from the cell to ground through the pump or the bridge). Prints ibat_safe_ua (mean cell
* current from 120 to 200 us, before the logic rail) and t_settle_us (from the cell ramp).
.include cells/agalume.spice
.param ten=300u
vbat vcell 0 pwl(0 0 100u {vdd})
vlog vlogic 0 pwl(0 0 200u 0 300u {vlogic})
vlb vlb 0 pwl(0 0 200u 0 300u {vlogic})
vref vref_src 0 2.4
.include benches/drive.inc
.save v(vdc) i(vbat)
* ends 100 us past the row's 1300 us: a later settling fails
.tran 20n 1.4m 0 1u
.control
run
wrdata vdc.txt v(vdc)
meas tran ibat_safe avg i(vbat) from=120u to=200u
let ibat_safe_ua = -ibat_safe*1e6
echo "ibat_safe_ua = $&ibat_safe_ua"
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
