pump_core start-up bench: 3x from vdc = 0 and empty capacitors (R4), run at the slow corner
* The pump starts from the safe state (c_bot alone) with vdc, every flying unit and both
* bootstrap MIMs at 0 V, and runs 12 cycles of 3x (no precharge). The drivers must keep working
* while the flying caps reverse (tops below vbat in phase 2), and vdc must rise every cycle.
* Figures: vdc_c4_v, vdc_c8_v, vdc_c12_v (vdc after 4, 8, 12 cycles), rise_min_mv (smallest
* rise of vdc over one of the last four cycles), vboot_max_v, vfly_max_v, vgs_sw_max_v (as in
* blk_pump), gap3x_ns (non-overlap at the last cycle).

.param tper=10u t0=1u
.param t12={t0-50n} t23={t0-40n}

* ---- supplies
Vbat vbat 0 {vdd}
Vss vss 0 0

* ---- phase clocks (bench): phase 1 [t0, t0+4.97u], phase 2 [t0+5.0u, t0+9.97u], 10 ns edges
Vph1 ph1 0 PULSE(0 {vdd} {t0} 10n 10n 4.95u {tper})
Vph2 ph2 0 PULSE(0 {vdd} {t0+5u} 10n 10n 4.95u {tper})
* mode enables change in the middle of a phase 1
* safe state (c_bot alone) until the first phase 1
Vsafe safe 0 PWL(0 {vdd} {t0-20n} {vdd} {t0-10n} 0)
Vm1 m1 0 PWL(0 {vdd} {t12} {vdd} {t12+10n} 0)
Vm2 m2 0 PWL(0 0 {t12} 0 {t12+10n} {vdd} {t23} {vdd} {t23+10n} 0)
Vm3 m3 0 PWL(0 0 {t23} 0 {t23+10n} {vdd})
* line patterns of the switch map (bench logic, ideal), then real 5 V buffers
Bs_top s_top 0 V = v(ph1)
Bs_bot s_bot 0 V = max(v(ph1),v(safe))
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

.ic v(vdc)=0 v(rmid)=0
.tran 5n 122u
.save v(vdc) v(vbat) v(xdut.g_cba) v(ov_cta) v(ov_ctb) v(ov_av) v(ov_bv) v(ov_abb) v(ov_pa) v(ov_pb)
+ v(ov_ab) v(ov_bvn) v(vba) v(vbb) v(vfa1) v(vfa2) v(vfb1) v(vfb2) v(ack1) v(ack2)

* ---- vdc after 4, 8, 12 cycles (sampled at the end of each transfer)
.meas tran vdc_c4_v find v(vdc) at={t0+3*tper+9.9u}
.meas tran vdc_c8_v find v(vdc) at={t0+7*tper+9.9u}
.meas tran vdc_c12_v find v(vdc) at={t0+11*tper+9.9u}
.meas tran v9 find v(vdc) at={t0+8*tper+9.9u}
.meas tran v10 find v(vdc) at={t0+9*tper+9.9u}
.meas tran v11 find v(vdc) at={t0+10*tper+9.9u}
.meas tran v7 find v(vdc) at={t0+6*tper+9.9u}
.meas tran rise_min_mv param='1000*min(min(vdc_c8_v-v7,v9-vdc_c8_v),min(v10-v9,min(v11-v10,vdc_c12_v-v11)))'
* ---- non-overlap at the last cycle (k = 11)
.meas tran c1 WHEN v(xdut.g_cba)=0.6 FALL=1 TD={t0+11*tper+4.9u}
.meas tran c2 WHEN v(ov_ab)=0.6 RISE=1 TD={t0+11*tper+4.9u}
.meas tran c3 WHEN v(ov_abb)=0.6 RISE=1 TD={t0+11*tper+4.9u}
.meas tran c4 WHEN v(ov_cta)=0.6 FALL=1 TD={t0+11*tper+4.9u}
.meas tran c5 WHEN v(ov_ctb)=0.6 FALL=1 TD={t0+11*tper+4.9u}
.meas tran c6 WHEN v(ov_bv)=0.6 RISE=1 TD={t0+11*tper+4.9u}
.meas tran c7 WHEN v(ov_ab)=0.6 FALL=1 TD={t0+11*tper+9.9u}
.meas tran c8 WHEN v(ov_abb)=0.6 FALL=1 TD={t0+11*tper+9.9u}
.meas tran c9 WHEN v(ov_bv)=0.6 FALL=1 TD={t0+11*tper+9.9u}
.meas tran c10 WHEN v(xdut.g_cba)=0.6 RISE=1 TD={t0+11*tper+9.9u}
.meas tran c11 WHEN v(ov_cta)=0.6 RISE=1 TD={t0+11*tper+9.9u}
.meas tran c12 WHEN v(ov_ctb)=0.6 RISE=1 TD={t0+11*tper+9.9u}
.meas tran gap3x_a param='min(min(c2-c1,c3-c1),min(c3-c4,c6-c5))'
.meas tran gap3x_b param='min(min(c10-c7,c10-c8),min(c11-c8,c12-c9))'
.meas tran gap3x_ns param='1e9*min(gap3x_a,gap3x_b)'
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
