blk_bias: bias start-up from a 100 us cell ramp and from a fast cell step, and current
* Two independent copies of the bias block:
*  xa on vbata: cell ramped 0 -> vdd in 100 us from t = 10 us (start-up on power-up)
*  xb on vbatb: cell stepped 0 -> vdd with a 2 us edge at t = 10 us (cell that is
*     already up when the block is connected)
* Each copy is loaded with the mirror gates of its consumers (six comparators and the
* sinker: about 60 unit NMOS and 60 unit PMOS gates, lumped below as 20 devices of
* three units) plus a unit-probe mirror pair whose currents tell that the core runs.
* Figures:
*  ibias_ua      cell current of the bias block xa (core + start-up) at the end
*  t_start_us    time from the end of the ramp to both probe currents within 5% of
*                their final values (0 when the block was already running)
*  t_start_step_us  the same for xb, from the end of the 2 us step edge
*  iunit_n_ua, iunit_p_ua  unit sink / unit source currents (probe mirrors)

Vsa vbata 0 pwl(0 0 10u 0 110u {vdd} 300u {vdd})
Vsb vbatb 0 pwl(0 0 10u 0 12u {vdd} 300u {vdd})
* ammeters (0 V) in the block supply of each copy
Vma vbata vba 0
Vmb vbatb vbb 0
xa vbna vbpa vba 0 bias
xb vbnb vbpb vbb 0 bias

* consumer gate load: 20 x (3 unit sinks) and 20 x (3 unit sources), drains at the rail
* of their own type so that they carry no current from the bias node (gates only)
XLNa vbata vbna 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPa 0 vbpa vbata vbata sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLNb vbatb vbnb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLPb 0 vbpb vbatb vbatb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 m=60 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wire load on each bias line: ~2 mm of met1 across the channel at ~0.1 fF/um
Cwna vbna 0 200f
Cwpa vbpa 0 200f
Cwnb vbnb 0 200f
Cwpb vbpb 0 200f

* probe mirrors: one unit sink and one unit source, drains held at mid-rail
Vpna pna 0 {vdd/2}
Vppa ppa 0 {vdd/2}
XPNa pna vbna 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPa ppa vbpa vbata vbata sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vpnb pnb 0 {vdd/2}
Vppb ppb 0 {vdd/2}
XPNb pnb vbnb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPPb ppb vbpb vbatb vbatb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
save v(vbna) v(vbpa) v(vbnb) v(vbpb) i(Vma) i(Vmb) i(Vpna) i(Vppa) i(Vpnb) i(Vppb)
tran 0.1u 300u
let ia = i(Vma)*1e6
let ina = -i(Vpna)*1e6
let ipa = i(Vppa)*1e6
let inb = -i(Vpnb)*1e6
let ipb = i(Vppb)*1e6
meas tran ibias_ua avg ia from=280u to=300u
meas tran iunit_n_ua avg ina from=280u to=300u
meas tran iunit_p_ua avg ipa from=280u to=300u
meas tran inb_fin avg inb from=280u to=300u
meas tran ipb_fin avg ipb from=280u to=300u
* last moment each probe current rose through 95% of its final value
let lna = 0.95*iunit_n_ua
let lpa = 0.95*iunit_p_ua
let lnb = 0.95*inb_fin
let lpb = 0.95*ipb_fin
meas tran tna when ina=$&lna rise=last
meas tran tpa when ipa=$&lpa rise=last
meas tran tnb when inb=$&lnb rise=last
meas tran tpb when ipb=$&lpb rise=last
* and the last moment any of them fell through 105% (overshoot), where it overshot
* (each such measure runs only when the peak shows an overshoot, so none can fail)
meas tran mna max ina from=10u to=300u
meas tran mpa max ipa from=10u to=300u
meas tran mnb max inb from=10u to=300u
meas tran mpb max ipb from=10u to=300u
let hna = 1.05*iunit_n_ua
let hpa = 1.05*iunit_p_ua
let hnb = 1.05*inb_fin
let hpb = 1.05*ipb_fin
if mna > hna
  meas tran una when ina=$&hna fall=last
  let tna = una
end
if mpa > hpa
  meas tran upa when ipa=$&hpa fall=last
  let tpa = upa
end
if mnb > hnb
  meas tran unb when inb=$&hnb fall=last
  let tnb = unb
end
if mpb > hpb
  meas tran upb when ipb=$&hpb fall=last
  let tpb = upb
end
let t_start_us = (tna - 110e-6)*1e6
if tpa > tna
  let t_start_us = (tpa - 110e-6)*1e6
end
if t_start_us < 0
  let t_start_us = 0
end
let t_start_step_us = (tnb - 12e-6)*1e6
if tpb > tnb
  let t_start_step_us = (tpb - 12e-6)*1e6
end
if t_start_step_us < 0
  let t_start_step_us = 0
end
print ibias_ua iunit_n_ua iunit_p_ua t_start_us t_start_step_us
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
