blk_div: divider + reservoir, tap ratio at DC, step response, MIM voltages
* The pump rail vdc is driven by a bench source through 200 Ohm (with the reservoir,
* a 0.16 us edge, faster than any pump packet or sink slope) and loaded by the LC
* cell model (10 pF || 10 MOhm). tap drives the inputs of three real comparators
* (regulation, sinker stop and coarse: the divider's load in the channel), biased by
* the real bias block, with their other inputs at vdc/3-like references.
* Figures:
*   tap_err_mv_0v9, _4v5, _7v2   tap - vdc/3 at DC (operating points), mV
*   rdiv_mohm                    vdc / (divider current) at 7.2 V, MOhm
*   step_err_mv_dn               |tap - vdc/3| 0.5 us after vdc steps 7.2 -> 0.9 V
*   step_err_mv_up               |tap - vdc/3| 0.5 us after vdc steps 0.9 -> 4.5 V
*   step_err_mv_pk               |tap - vdc/3| 0.5 us after a 0.1 V packet at 4.5 V
*   mid_err_mv                   |mid - vdc/2| 2 us after the 7.2 -> 0.9 V step
*   vmim_max_v                   largest voltage across any MIM (reservoir banks,
*                                divider caps) over the run

Vbat vbat 0 {vdd}
xb vbn vbp vbat 0 bias
Vsrc src 0 pwl(0 7.2 5u 7.2 5.02u 0.9 30u 0.9 30.02u 4.5 60u 4.5 60.02u 4.6 100u 4.6)
Rsrc src vdcm 200
* ammeter into the rail (for the divider's resistance at DC)
Vam vdcm vdc 0
xr vdc mid 0 reservoir
xd vdc mid tap 0 divider
* LC cell model on the rail
Clc vdc 0 10p
Rlc vdc 0 10meg
* comparator loads on tap; their other inputs at 1.5 V (bench source, 10 kOhm)
Vr ref 0 1.5
Rr ref refn 10k
x1 tap refn o1 vbn vbp vbat 0 cmp
x2 tap refn o2 vbn vbp vbat 0 cmp
x3 tap refn o3 vbn vbp vbat 0 cmp
C1 o1 0 20f
C2 o2 0 20f
C3 o3 0 20f

.control
set num_threads=1
* DC ratio at three rail voltages (operating points: the capacitors are open)
alter Vsrc pwl = [ 0 0.9 1 0.9 ]
op
let tap_err_mv_0v9 = (v(tap) - v(vdc)/3)*1000
* rounded to 1 uV (the nominal ratio is exact to ~1e-8 mV)
let tap_err_mv_0v9 = floor(tap_err_mv_0v9*1000 + 0.5)/1000
print tap_err_mv_0v9
alter Vsrc pwl = [ 0 4.5 1 4.5 ]
op
let tap_err_mv_4v5 = (v(tap) - v(vdc)/3)*1000
* rounded to 1 uV (the nominal ratio is exact to ~1e-8 mV)
let tap_err_mv_4v5 = floor(tap_err_mv_4v5*1000 + 0.5)/1000
print tap_err_mv_4v5
alter Vsrc pwl = [ 0 7.2 1 7.2 ]
op
let tap_err_mv_7v2 = (v(tap) - v(vdc)/3)*1000
let rdiv_mohm = v(vdc)/(i(Vam) - v(vdc)/10e6)/1e6
* rounded to 1 uV (the nominal ratio is exact to ~1e-8 mV)
let tap_err_mv_7v2 = floor(tap_err_mv_7v2*1000 + 0.5)/1000
print tap_err_mv_7v2
print rdiv_mohm
* steps
alter Vsrc pwl = [ 0 7.2 5u 7.2 5.02u 0.9 30u 0.9 30.02u 4.5 60u 4.5 60.02u 4.6 100u 4.6 ]
save v(vdc) v(mid) v(tap) v(src)
tran 10n 100u
let e = (v(tap) - v(vdc)/3)*1000
let em = (v(mid) - v(vdc)/2)*1000
meas tran edn find e at=5.52u
meas tran eup find e at=30.52u
meas tran epk find e at=60.52u
meas tran emid find em at=7.02u
let step_err_mv_dn = abs(edn)
let step_err_mv_up = abs(eup)
let step_err_mv_pk = abs(epk)
let mid_err_mv = abs(emid)
let vh = abs(v(vdc) - v(mid))
let vl = abs(v(mid))
let vb = abs(v(mid) - v(tap))
let vc = abs(v(tap))
meas tran mh max vh
meas tran ml max vl
meas tran mb max vb
meas tran mc max vc
let vmim_max_v = mh
if ml > vmim_max_v
  let vmim_max_v = ml
end
if mb > vmim_max_v
  let vmim_max_v = mb
end
if mc > vmim_max_v
  let vmim_max_v = mc
end
print step_err_mv_dn step_err_mv_up step_err_mv_pk mid_err_mv vmim_max_v
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
