blk_ls_up: ls_up delay, edges, gating by ok, logic-node kick and idle current
* Input from a pulse source (5 ns edges) through 1 kOhm into a kit buffer on
* the logic rail, as from the controller. ok from a VBAT-level pulse (20 ns
* edges) through 10 kOhm. out and outb each loaded with 200 fF (stand-in for
* one gate driver input plus ~300 um of route).
* Sequence: ok low 0-300 ns while in toggles (out must stay 0, outb high);
* ok rises at 300 ns; in rises at 500 and 900 ns, falls at 600 and 1000 ns;
* quiet (in low) from about 1 us.

Vbat vbat 0 {vdd}
Vlog vlogic 0 {vlogic}

Vin src 0 pulse(0 {vlogic} 100n 5n 5n 95n 400n 3)
Rin src srcb 1k
Xbin srcb 0 0 vlogic vlogic inl sky130_fd_sc_hd__buf_1

Vok oksrc 0 pwl(0 0 300n 0 320n {vdd})
Rok oksrc ok 10k
* ok wire: one vlogic_ok output shared by all shifters: ~20 fF of route
Cok ok 0 20f

Xdut inl ok out outb vlogic vbat 0 ls_up
* next stage stand-ins (see title)
Cout out 0 200f
Coutb outb 0 200f

.tran 0.05n 1.6u
.save v(inl) v(ok) v(out) v(outb) v(xdut.inb) v(xdut.ma) v(xdut.mb) i(Vbat)

* gating: in toggles at 100-200 ns with ok low
.meas tran out_gated_max_v max v(out) from=50n to=290n
.meas tran outb_gated_min_v min v(outb) from=50n to=290n
* propagation delays: input crossing vlogic/2 to output crossing vdd/2
.meas tran tlh trig v(inl) val={vlogic/2} rise=2 targ v(out) val={vdd/2} rise=1
.meas tran thl trig v(inl) val={vlogic/2} fall=2 targ v(out) val={vdd/2} fall=1
.meas tran tblh trig v(inl) val={vlogic/2} fall=2 targ v(outb) val={vdd/2} rise=1
.meas tran tbhl trig v(inl) val={vlogic/2} rise=2 targ v(outb) val={vdd/2} fall=1
.meas tran tpd_lh_ns param='tlh*1e9'
.meas tran tpd_hl_ns param='thl*1e9'
.meas tran tpdb_lh_ns param='tblh*1e9'
.meas tran tpdb_hl_ns param='tbhl*1e9'
* 10-90 % edges at the 200 fF load
.meas tran tr trig v(out) val={0.1*vdd} rise=1 targ v(out) val={0.9*vdd} rise=1
.meas tran tf trig v(out) val={0.9*vdd} fall=1 targ v(out) val={0.1*vdd} fall=1
.meas tran tr_out_ns param='tr*1e9'
.meas tran tf_out_ns param='tf*1e9'
* kick on logic-rail nodes (must stay under 1.98 V)
.meas tran inl_max_v max v(inl)
.meas tran inb_max_v max v(xdut.inb)
.meas tran mid_max_v max v(xdut.ma)
* idle current from vbat, latch settled, inputs quiet
.meas tran ivbat avg i(Vbat) from=1.2u to=1.6u
.meas tran idle_na param='-ivbat*1e9'
.end
