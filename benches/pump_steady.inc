* Stimulus, core and load of the pump_core steady-mode benches (blk_pump_3x, blk_pump_2x): the
* including deck sets .param m3x=1 (3x: t_abot, t_abb, t_bvdc and par) or m3x=0 (2x: t_abot,
* t_avdc), its bench load Rld from vdc and its vdc preset (.ic), and runs the transient.
.param tper=10u t0=1u

* ---- supplies
Vbat vbat 0 {vdd}
Vss vss 0 0

* ---- phase clocks (bench): phase 1 [t0, t0+4.97u], phase 2 [t0+5.0u, t0+9.97u], 10 ns edges
Vph1 ph1 0 PULSE(0 {vdd} {t0} 10n 10n 4.95u {tper})
Vph2 ph2 0 PULSE(0 {vdd} {t0+5u} 10n 10n 4.95u {tper})
* safe state (c_bot alone) until the first phase 1; the mode from just before it
Vsafe safe 0 PWL(0 {vdd} {t0-20n} {vdd} {t0-10n} 0)
Vmd md 0 PWL(0 0 {t0-40n} 0 {t0-30n} {vdd})
* line patterns of the switch map (bench logic, ideal), then real 5 V buffers. The handshake
* of ctrl_ch: group 1 rises only while ack2 is low, group 2 only while ack1 is low (the
* controller adds its own latency, ls_down and ls_up to that, so these gaps are the shortest
* the driver can make)
Bs_top s_top 0 V = v(ph1)*(1-v(ack2)/{vdd})
Bs_bot s_bot 0 V = max(v(ph1)*(1-v(ack2)/{vdd}),v(safe))
Bg2 g2 0 V = v(ph2)*v(md)/{vdd}*(1-v(ack1)/{vdd})
Bs_abot s_abot 0 V = v(g2)
Bs_avdc s_avdc 0 V = v(g2)*(1-{m3x})
Bs_abb s_abb 0 V = v(g2)*{m3x}
Bs_bvdc s_bvdc 0 V = v(g2)*{m3x}
Bs_par s_par 0 V = v(md)*{m3x}
Vs_bbot s_bbot 0 0
Vs_pre s_pre 0 0

* Bench buffer standing in for ls_up's output: two 5 V inverters, the last ~2 kOhm up and down
.subckt bench_buf a y vdd vss
XN1 n a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 n a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 y n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP2 y n vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends bench_buf
XBtop s_top c_top vbat vss bench_buf
XBbot s_bot c_bot vbat vss bench_buf
XBpre s_pre c_pre vbat vss bench_buf
XBabot s_abot t_abot vbat vss bench_buf
XBavdc s_avdc t_avdc vbat vss bench_buf
XBabb s_abb t_abb vbat vss bench_buf
XBbbot s_bbot t_bbot vbat vss bench_buf
XBbvdc s_bvdc t_bvdc vbat vss bench_buf
XBpar s_par par vbat vss bench_buf
* ack outputs loaded by an ls_down input (stand-in: ~10 fF of gate)
Cack1 ack1 0 10f
Cack2 ack2 0 10f

* ---- device under test
Xdut c_top c_bot c_pre t_abot t_avdc t_abb t_bbot t_bvdc par ack1 ack2 vdc vbat vss pump_core

* ---- load: reservoir stand-in and LC cell (the deck adds its bench load Rld)
* Stand-in for the reservoir block (two series cap_mim_m3_1 banks of 1.6 nF: 800 pF, each bank
* under its 5 V range); 100 MOhm bench resistors only give the midpoint a DC path.
XCr1 vdc rmid sky130_fd_pr__cap_mim_m3_1 w=894 l=894
XCr2 rmid vss sky130_fd_pr__cap_mim_m3_1 w=894 l=894
Rr1 vdc rmid 100Meg
Rr2 rmid vss 100Meg
* LC cell model (bench elements): 10 pF || 10 MOhm
Clc vdc vss 10p
Rlc vdc vss 10Meg

* flying units and bootstraps as after a phase 1 (tops at vbat, bottoms at 0), so that the
* operating point does not settle the idle tops at vdc through leakage
.ic v(xdut.at1)={vdd} v(xdut.at23)={vdd} v(xdut.bt1)={vdd} v(xdut.bt23)={vdd} v(xdut.ab)=0 v(xdut.bb)=0
.ic v(xdut.mca)={vdd} v(xdut.la)=0 v(xdut.mcb)={vdd} v(xdut.lb)=0
