pump_core step bench: 3x -> 1x with vdc held near 7.2 V (R3), run at the fast corner
* vdc preset to 7.2 V; 3 cycles of 3x, then the mode drops to 1x while vdc is far above its 1x
* target, so every transfer is skipped: group 1 (c_top, c_bot) stays on for 5 periods, the tops
* sit at vbat and the vdc switches must block vdc (7.2 V) against B1 top (vbat).
* Figures: vdc_step_v (vdc when the skip starts), vdc_drop_mv (vdc lost over the 50 us skip),
* load_drop_mv (what the 10 MOhm LC model alone takes over that time, from the mean vdc),
* leak_mv = vdc_drop_mv - load_drop_mv (charge lost through the pump; a wrongly conducting switch
* would show here), vgs_sw_max_v, vboot_max_v, vfly_max_v (as in blk_pump).

.param tper=10u t0=1u
.param t12={t0-50n} t23={t0-40n} t31={t0+3*tper+2.5u}

* ---- supplies
Vbat vbat 0 {vdd}
Vss vss 0 0

* ---- phase clocks (bench): phase 1 [t0, t0+4.97u], phase 2 [t0+5.0u, t0+9.97u], 10 ns edges
Vph1 ph1 0 PULSE(0 {vdd} {t0} 10n 10n 4.95u {tper})
Vph2 ph2 0 PULSE(0 {vdd} {t0+5u} 10n 10n 4.95u {tper})
* mode enables change in the middle of a phase 1
* safe state (c_bot alone) until the first phase 1
Vsafe safe 0 PWL(0 {vdd} {t0-20n} {vdd} {t0-10n} 0)
Vm1 m1 0 0
Vm2 m2 0 0
Vm3 m3 0 PWL(0 0 {t23} 0 {t23+10n} {vdd} {t31} {vdd} {t31+10n} 0)
* skip window: group 1 held on from the 4th phase 1 onwards
Vsk sk 0 PWL(0 0 {t31} 0 {t31+10n} {vdd})
* line patterns of the switch map (bench logic, ideal), then real 5 V buffers
Bs_top s_top 0 V = max(v(ph1),v(sk))
Bs_bot s_bot 0 V = max(max(v(ph1),v(safe)),v(sk))
Bs_abot s_abot 0 V = v(ph2)*(v(m2)+v(m3))/{vdd}
Bs_avdc s_avdc 0 V = v(ph2)*v(m2)/{vdd}
Bs_abb s_abb 0 V = v(ph2)*v(m3)/{vdd}
Bs_bbot s_bbot 0 V = v(ph2)*v(m1)/{vdd}
Bs_bvdc s_bvdc 0 V = v(ph2)*(v(m1)+v(m3))/{vdd}
Bs_par s_par 0 V = v(m3)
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

* ---- load: reservoir stand-in and LC cell
* Stand-in for the reservoir block (two series cap_mim_m3_1 banks of 1.6 nF: 800 pF, each bank
* under its 5 V range); 100 MOhm bench resistors only give the midpoint a DC path.
XCr1 vdc rmid sky130_fd_pr__cap_mim_m3_1 w=894 l=894
XCr2 rmid vss sky130_fd_pr__cap_mim_m3_1 w=894 l=894
Rr1 vdc rmid 100Meg
Rr2 rmid vss 100Meg
* LC cell model (bench elements): 10 pF || 10 MOhm
Clc vdc vss 10p
Rlc vdc vss 10Meg

* ---- probes (bench B-sources reading differences; they load nothing)
* switch overdrive |Vgs| as the rating reads it: PMOS from its higher terminal, NMOS from its lower
Bov_cta ov_cta 0 V = max(v(vbat),v(xdut.at1))-v(xdut.g_cta)
Bov_ctb ov_ctb 0 V = max(v(vbat),v(xdut.bt1))-v(xdut.g_ctb)
Bov_av ov_av 0 V = max(v(xdut.at1),v(vdc))-v(xdut.g_av)
Bov_bv ov_bv 0 V = max(v(xdut.bt1),v(vdc))-v(xdut.g_bv)
Bov_abb ov_abb 0 V = max(v(xdut.at1),v(xdut.bb))-v(xdut.g_abb)
Bov_pa ov_pa 0 V = max(v(xdut.at1),v(xdut.at23))-v(xdut.g_pa)
Bov_pb ov_pb 0 V = max(v(xdut.bt1),v(xdut.bt23))-v(xdut.g_pb)
Bov_ab ov_ab 0 V = v(vbat)-v(xdut.g_ab)
Bov_bvn ov_bvn 0 V = v(xdut.g_bvn)-min(v(xdut.bt1),v(vdc))
* bootstrap and flying MIM voltages
Bvba vba 0 V = v(xdut.mca)-v(xdut.la)
Bvbb vbb 0 V = v(xdut.mcb)-v(xdut.lb)
Bvfa1 vfa1 0 V = abs(v(xdut.at1)-v(xdut.ab))
Bvfa2 vfa2 0 V = abs(v(xdut.at23)-v(xdut.ab))
Bvfb1 vfb1 0 V = abs(v(xdut.bt1)-v(xdut.bb))
Bvfb2 vfb2 0 V = abs(v(xdut.bt23)-v(xdut.bb))

.ic v(vdc)=7.2 v(rmid)=3.6
* flying units and bootstraps as after a phase 1 (tops at vbat, bottoms at 0), so that the
* operating point does not settle the idle tops at vdc through leakage
.ic v(xdut.at1)={vdd} v(xdut.at23)={vdd} v(xdut.bt1)={vdd} v(xdut.bt23)={vdd} v(xdut.ab)=0 v(xdut.bb)=0
.ic v(xdut.mca)={vdd} v(xdut.la)=0 v(xdut.mcb)={vdd} v(xdut.lb)=0
.tran 5n 85u
.save v(vdc) v(vbat) v(xdut.g_cba) v(ov_cta) v(ov_ctb) v(ov_av) v(ov_bv) v(ov_abb) v(ov_pa) v(ov_pb)
+ v(ov_ab) v(ov_bvn) v(vba) v(vbb) v(vfa1) v(vfa2) v(vfb1) v(vfb2) v(ack1) v(ack2)

* ---- skip window t31+1u .. t31+51u
.meas tran vdc_step_v find v(vdc) at={t31+1u}
.meas tran vend find v(vdc) at={t31+51u}
.meas tran vmean avg v(vdc) from={t31+1u} to={t31+51u}
.meas tran vdc_drop_mv param='1000*(vdc_step_v-vend)'
.meas tran load_drop_mv param='1000*vmean/10e6*50e-6/810e-12'
* ^ at the nominal 800 pF + 10 pF: at cap low (fast corner, -11%) the load alone takes ~12% more
.meas tran leak_mv param='vdc_drop_mv-load_drop_mv'
* ---- stress on MIMs and main switches over the whole run
.meas tran vboota max v(vba)
.meas tran vbootb max v(vbb)
.meas tran vboot_max_v param='max(vboota,vbootb)'
.meas tran vfa1 max v(vfa1)
.meas tran vfa2 max v(vfa2)
.meas tran vfb1 max v(vfb1)
.meas tran vfb2 max v(vfb2)
.meas tran vfly_max_v param='max(max(vfa1,vfa2),max(vfb1,vfb2))'
.meas tran s1 max v(ov_cta)
.meas tran s2 max v(ov_ctb)
.meas tran s3 max v(ov_av)
.meas tran s4 max v(ov_bv)
.meas tran s5 max v(ov_abb)
.meas tran s6 max v(ov_pa)
.meas tran s7 max v(ov_pb)
.meas tran vgs_sw_max_v param='max(max(max(s1,s2),max(s3,s4)),max(max(s5,s6),s7))'
.end
