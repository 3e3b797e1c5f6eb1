blk_ls_down: ls_down delay, output levels and idle current
* Input from a VBAT-level pulse source (10 ns edges) through 10 kOhm, as from
* a comparator output. out loaded with a kit D flip-flop input (the
* controller's synchroniser) plus 10 fF of route.

Vbat vbat 0 {vdd}
Vlog vlogic 0 {vlogic}

Vin src 0 pulse(0 {vdd} 100n 10n 10n 290n 600n 2)
Rin src in 10k
* comparator output wire: ~10 fF
Cin in 0 10f

Xdut in out vlogic vbat 0 ls_down
* next stage: a synchroniser flop's D input (clock held low) and its route
Xff out clk 0 0 vlogic vlogic q sky130_fd_sc_hd__dfxtp_1
Vclk clk 0 0
Cout out 0 10f

.tran 0.05n 1.3u
.save v(in) v(out) v(xdut.x) v(xdut.ib) i(Vbat) i(Vlog)

.meas tran tlh trig v(in) val={vdd/2} rise=1 targ v(out) val={vlogic/2} rise=1
.meas tran thl trig v(in) val={vdd/2} fall=1 targ v(out) val={vlogic/2} fall=1
.meas tran tpd_lh_ns param='tlh*1e9'
.meas tran tpd_hl_ns param='thl*1e9'
* output levels while the input is held
.meas tran out_hi_v avg v(out) from=300n to=380n
.meas tran out_lo_v avg v(out) from=500n to=680n
* largest level on the node that feeds the kit buffer (must stay <= vlogic)
.meas tran x_max_v max v(xdut.x)
.meas tran out_max_v max v(out)
* idle current, input low, from both rails (the flop's leakage included)
.meas tran ivbat avg i(Vbat) from=1.1u to=1.3u
.meas tran ivlog avg i(Vlog) from=1.1u to=1.3u
.meas tran idle_vbat_na param='-ivbat*1e9'
.meas tran idle_vlogic_na param='-ivlog*1e9'
.end
