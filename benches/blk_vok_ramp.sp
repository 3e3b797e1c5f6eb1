blk_vok_ramp: vlogic_ok trip points against the lowest vlogic where ls_up works
* vbat rises first (0 -> vdd in 20 us) with the logic rail absent; the logic
* rail then ramps 0 -> vlogic over 200 us (50-250 us), holds, and ramps back
* down over 200 us (300-500 us).
* A kit buffer on the ramping rail toggles at 500 kHz (stimulus scaled to the
* rail, 5 ns edges, 1 kOhm) and drives two ls_up: xref with ok tied to vbat
* (shows where a shifter resolves) and xdut gated by the detector's ok.
* ok is loaded with the other 13 ls_up ok inputs of the channel plus route
* (stand-in: 300 fF).
.param tr0=50u tramp=200u tf0=300u

Vbat vbat 0 pwl(0 0 20u {vdd})
Vbok vbok 0 pwl(0 0 20u {vdd})
Vlog vlogic 0 pwl(0 0 {tr0} 0 {tr0+tramp} {vlogic} {tf0} {vlogic} {tf0+tramp} 0)

* toggle stimulus: a 0/1 square wave scaled to the rail as it ramps
Vclk clk 0 pulse(0 1 1u 5n 5n 995n 2u)
Ein src 0 vol='v(clk)*v(vlogic)'
Rin src srcb 1k
Xbin srcb 0 0 vlogic vlogic inl sky130_fd_sc_hd__buf_1

Xok vlogic ok vbok 0 vlogic_ok
* ok fan-out stand-in: 13 more shifters' ok inputs (~20 fF each: the enable
* NMOS W=10 L=0.5 at ~3 fF/um2 plus overlap, and the W=1 PMOS) and ~40 fF of
* route
Cok ok 0 300f

Xref inl vbat rout routb vlogic vbat 0 ls_up
Xdut inl ok out outb vlogic vbat 0 ls_up
Crout rout 0 200f
Croutb routb 0 200f
Cout out 0 200f
Coutb outb 0 200f

.tran 10n 550u
.save v(vlogic) v(ok) v(inl) v(rout) v(out) v(xok.x) i(Vbok)

* ls_up (ok tied high) follows both edges from the later of its first
* rising and first falling output crossing during the rail's rise
.meas tran trr when v(rout)={vdd/2} rise=1 from={tr0}
.meas tran trf when v(rout)={vdd/2} fall=1 from={tr0}
.meas tran ls_min_v param='max(trr,trf)>tr0 ? (max(trr,trf)-tr0)/tramp*vlogic : vlogic'
* detector trip points, as the rail voltage at ok's crossing of vdd/2
.meas tran tup when v(ok)={vdd/2} rise=1
.meas tran tokdn when v(ok)={vdd/2} fall=1
.meas tran trip_up_v param='(tup-tr0)/tramp*vlogic'
.meas tran trip_dn_v param='vlogic-(tokdn-tf0)/tramp*vlogic'
.meas tran trip_margin_mv param='(trip_up_v-ls_min_v)*1000'
.meas tran trip_headroom_mv param='(vlogic-trip_up_v)*1000'
* the gated shifter must not raise out before ok starts to rise (figure > 0)
.meas tran tok10 when v(ok)={0.1*vdd} rise=1
.meas tran tout1 when v(out)={vdd/2} rise=1
.meas tran out_after_ok_us param='(tout1-tok10)*1e6'
* detector current from vbat: rail absent (20-50 us) and rail up (260-300 us)
.meas tran iok_off avg i(Vbok) from=30u to=50u
.meas tran iok_on avg i(Vbok) from=270u to=300u
.meas tran iok_off_na param='-iok_off*1e9'
.meas tran iok_on_na param='-iok_on*1e9'
.end
