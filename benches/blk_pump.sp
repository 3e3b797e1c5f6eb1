pump_core block bench: 1x, 2x, 3x transfers into the reservoir stand-in, C_eff per mode, non-overlap
* Sequence (100 kHz, phases of 4.96 us with 30 ns gaps between group 1 off and group 2 on and
* back, mimicking the ack handshake): vdc preset to 0.6 V, then 8 cycles in 1x, 8 in 2x, 10 in
* 3x, every transfer taken (no skip). Figures:
*   vdc_1x_v, vdc_2x_v, vdc_3x_v   vdc after each mode's last transfer
*   ceff_1x_pf .. ceff_3x_pf      equivalent flying capacitance per mode from the rise over the
*                                 mode's N transfers: ratio r = ((g*vbat - v_end)/(g*vbat - v_start))^(1/N),
*                                 C_eff = 800 pF * (1 - r)/r (ideal charge sharing, the 10 MOhm
*                                 load neglected: it reads C_eff low by ~1-4%); referred to the
*                                 nominal 800 pF reservoir (a ratio of MIMs, so cap corners cancel)
*   vdc_end_v                     vdc at the end of the run
*   gap_min_ns                    smallest non-overlap over the conflicting switch pairs, taken at
*                                 the last cycle of each mode: a switch counts as on once its
*                                 |Vgs| (PMOS: from its higher terminal; NMOS: from its lower)
*                                 passes 0.6 V, below every corner's threshold
*   vboot_max_v, vfly_max_v       largest voltage on a bootstrap MIM and on a flying MIM (5 V range)
*   vgs_sw_max_v                  largest |Vgs| seen by the main top switches (from the higher
*                                 terminal)
*   vdcsw_p1_vgs_v                largest |Vgs| of t_bvdc / t_avdc in the first 0.3 us of the
*                                 phase 1 after the last 3x / 2x transfer, while the top falls and
*                                 vdc stands above it (must stay below the switch threshold)

.param tper=10u t0=1u
.param t12={t0+8*tper+2.5u} t23={t0+16*tper+2.5u}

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

.ic v(vdc)=0.6 v(rmid)=0.3
.tran 5n 262u
.save v(vdc) v(vbat) v(xdut.g_cba) v(ov_cta) v(ov_ctb) v(ov_av) v(ov_bv) v(ov_abb) v(ov_pa) v(ov_pb)
+ v(ov_ab) v(ov_bvn) v(vba) v(vbb) v(vfa1) v(vfa2) v(vfb1) v(vfb2) v(ack1) v(ack2)

* ---- vdc per mode
.meas tran v1s find v(vdc) at={t0+4.9u}
.meas tran vdc_1x_v find v(vdc) at={t0+7*tper+9.9u}
.meas tran v2s find v(vdc) at={t0+8*tper+4.9u}
.meas tran vdc_2x_v find v(vdc) at={t0+15*tper+9.9u}
.meas tran v3s find v(vdc) at={t0+16*tper+4.9u}
.meas tran vdc_3x_v find v(vdc) at={t0+25*tper+9.9u}
.meas tran vdc_end_v find v(vdc) at=260.9u
.meas tran r1 param='((vdd-vdc_1x_v)/(vdd-v1s))**(1/8)'
.meas tran r2 param='((2*vdd-vdc_2x_v)/(2*vdd-v2s))**(1/8)'
.meas tran r3 param='((3*vdd-vdc_3x_v)/(3*vdd-v3s))**(1/10)'
.meas tran ceff_1x_pf param='800*(1-r1)/r1'
.meas tran ceff_2x_pf param='800*(1-r2)/r2'
.meas tran ceff_3x_pf param='800*(1-r3)/r3'

* ---- non-overlap, last cycle of each mode (k = 7 in 1x, 15 in 2x, 25 in 3x)
* 1x: c_top(B1) vs t_bvdc (PMOS and NMOS pair)
.meas tran a1 WHEN v(ov_ctb)=0.6 FALL=1 TD={t0+7*tper+4.9u}
.meas tran a2 WHEN v(ov_bv)=0.6 RISE=1 TD={t0+7*tper+4.9u}
.meas tran a3 WHEN v(ov_bvn)=0.6 RISE=1 TD={t0+7*tper+4.9u}
.meas tran a4 WHEN v(ov_bv)=0.6 FALL=1 TD={t0+7*tper+9.9u}
.meas tran a5 WHEN v(ov_bvn)=0.6 FALL=1 TD={t0+7*tper+9.9u}
.meas tran a6 WHEN v(ov_ctb)=0.6 RISE=1 TD={t0+7*tper+9.9u}
.meas tran gap1x_ns param='1e9*min(min(a2-a1,a3-a1),min(a6-a4,a6-a5))'
* 2x: c_bot vs t_abot, c_top(A1) vs t_avdc
.meas tran b1 WHEN v(xdut.g_cba)=0.6 FALL=1 TD={t0+15*tper+4.9u}
.meas tran b2 WHEN v(ov_ab)=0.6 RISE=1 TD={t0+15*tper+4.9u}
.meas tran b3 WHEN v(ov_cta)=0.6 FALL=1 TD={t0+15*tper+4.9u}
.meas tran b4 WHEN v(ov_av)=0.6 RISE=1 TD={t0+15*tper+4.9u}
.meas tran b5 WHEN v(ov_ab)=0.6 FALL=1 TD={t0+15*tper+9.9u}
.meas tran b6 WHEN v(xdut.g_cba)=0.6 RISE=1 TD={t0+15*tper+9.9u}
.meas tran b7 WHEN v(ov_av)=0.6 FALL=1 TD={t0+15*tper+9.9u}
.meas tran b8 WHEN v(ov_cta)=0.6 RISE=1 TD={t0+15*tper+9.9u}
.meas tran gap2x_ns param='1e9*min(min(b2-b1,b4-b3),min(b6-b5,b8-b7))'
* 3x: c_bot vs t_abot and t_abb, c_top(A1) vs t_abb, c_top(B1) vs t_bvdc
.meas tran c1 WHEN v(xdut.g_cba)=0.6 FALL=1 TD={t0+25*tper+4.9u}
.meas tran c2 WHEN v(ov_ab)=0.6 RISE=1 TD={t0+25*tper+4.9u}
.meas tran c3 WHEN v(ov_abb)=0.6 RISE=1 TD={t0+25*tper+4.9u}
.meas tran c4 WHEN v(ov_cta)=0.6 FALL=1 TD={t0+25*tper+4.9u}
.meas tran c5 WHEN v(ov_ctb)=0.6 FALL=1 TD={t0+25*tper+4.9u}
.meas tran c6 WHEN v(ov_bv)=0.6 RISE=1 TD={t0+25*tper+4.9u}
.meas tran c7 WHEN v(ov_ab)=0.6 FALL=1 TD={t0+25*tper+9.9u}
.meas tran c8 WHEN v(ov_abb)=0.6 FALL=1 TD={t0+25*tper+9.9u}
.meas tran c9 WHEN v(ov_bv)=0.6 FALL=1 TD={t0+25*tper+9.9u}
.meas tran c10 WHEN v(xdut.g_cba)=0.6 RISE=1 TD={t0+25*tper+9.9u}
.meas tran c11 WHEN v(ov_cta)=0.6 RISE=1 TD={t0+25*tper+9.9u}
.meas tran c12 WHEN v(ov_ctb)=0.6 RISE=1 TD={t0+25*tper+9.9u}
.meas tran gap3x_a param='min(min(c2-c1,c3-c1),min(c3-c4,c6-c5))'
.meas tran gap3x_b param='min(min(c10-c7,c10-c8),min(c11-c8,c12-c9))'
.meas tran gap3x_ns param='1e9*min(gap3x_a,gap3x_b)'
.meas tran gap_min_ns param='min(min(gap1x_ns,gap2x_ns),gap3x_ns)'
* the vdc switches must stay off while the tops fall at the start of phase 1 (vdc above the top)
.meas tran ovbv_p1 max v(ov_bv) from={t0+25*tper+10.0u} to={t0+25*tper+10.3u}
.meas tran ovav_p1 max v(ov_av) from={t0+15*tper+10.0u} to={t0+15*tper+10.3u}
.meas tran vdcsw_p1_vgs_v param='max(ovbv_p1,ovav_p1)'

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
