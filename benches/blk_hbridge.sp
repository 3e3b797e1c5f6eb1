blk_hbridge: four-phase H-bridge at vdc 0.9, 4.5 and 7.5 V, LC load, 1 kHz
* Three copies of the bridge, one per vdc, share the control lines. Each vdc
* comes from a bench source through 20 Ohm with a local 800 pF stand-in for
* the reservoir. Each electrode is 10 pF || 10 MOhm between outp and outn.
* 7.5 V is the top of the bridge's range (the pump's 3 x 2.4 V plus margin):
* there the bootstrap nodes reach their highest and the ratings are read.
* Control lines: pulse sources (10 ns edges) through 1 kOhm into bench 5 V
* inverters on vbat (g5v0d10v5, as an ls_up output stage), so each source
* carries the inverse of its line.
* Sequence in each 1 ms period (pump period 10 us), times from the period start:
*   lsp off 20 us, hsp on 30 us  -> A (+vdc) from 30 us
*   hsp off 500 us, lsp on 510 us -> zero (both low sides) 510-530 us
*   lsn off 520 us, hsn on 530 us -> C (-vdc) from 530 us
*   hsn off 1000 us, lsn on 1010 us -> zero 1010-1030 us
* i.e. break-before-make of one pump period and zero phases of two.
* The first period starts at 50 us after 50 us in the safe state (both low
* sides on: bootstraps charge); figures are taken over the second period.
.param t0=50u tp=1m t1={t0+tp}

Vbat vbat 0 {vdd}

* control sources: each is the complement of its line (bench inverter follows)
Vhsp shsp 0 pulse({vdd} 0 {t0+30u} 10n 10n 470u {tp})
Vlsp slsp 0 pulse(0 {vdd} {t0+20u} 10n 10n 490u {tp})
Vhsn shsn 0 pulse({vdd} 0 {t0+530u} 10n 10n 470u {tp})
Vlsn slsn 0 pulse(0 {vdd} {t0+520u} 10n 10n 490u {tp})
Rhsp shsp rhsp 1k
Rlsp slsp rlsp 1k
Rhsn shsn rhsn 1k
Rlsn slsn rlsn 1k
XBhp hsp rhsp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBhn hsp rhsp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBlp lsp rlsp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBln lsp rlsp 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBhp2 hsn rhsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBhn2 hsn rhsn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XBlp2 lsn rlsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XBln2 lsn rlsn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
* route from the shifters to the bridge, three bridges on each line: ~30 fF
Cl1 hsp 0 30f
Cl2 lsp 0 30f
Cl3 hsn 0 30f
Cl4 lsn 0 30f

* ---- vdc 7.5 V
Vd75 s75 0 7.5
Rd75 s75 vdc75 20
* stand-in for the 800 pF reservoir
Cr75 vdc75 0 800p
X75 hsp lsp hsn lsn op75 on75 vdc75 vbat 0 hbridge
Clc75 op75 on75 10p
Rlc75 op75 on75 10meg
* ---- vdc 4.5 V
Vd45 s45 0 4.5
Rd45 s45 vdc45 20
Cr45 vdc45 0 800p
X45 hsp lsp hsn lsn op45 on45 vdc45 vbat 0 hbridge
Clc45 op45 on45 10p
Rlc45 op45 on45 10meg
* ---- vdc 0.9 V
Vd09 s09 0 0.9
Rd09 s09 vdc09 20
Cr09 vdc09 0 800p
X09 hsp lsp hsn lsn op09 on09 vdc09 vbat 0 hbridge
Clc09 op09 on09 10p
Rlc09 op09 on09 10meg

.tran 100n 2.05m
.options maxstep=2u
.save v(op75) v(on75) v(op45) v(on45) v(op09) v(on09) v(vdc75) v(vdc45) v(vdc09) v(hsp) v(hsn)
+ v(x75.gp) v(x75.btp) v(x75.gn) v(x75.btn) v(x09.gp) v(x09.gn)
+ v(x75.qp) v(x75.qbp) v(x75.csp) v(x75.crp) v(x75.qn) v(x75.qbn) v(x75.csn) v(x75.crn)
+ v(x09.qp) v(x09.qbp) v(x09.csp) v(x09.crp) v(x75.spp) v(x75.rpp)
+ i(Vd75) i(Vd45) i(Vd09) i(Vbat)

* RMS of outp - outn over the second period, against the mean vdc there
.meas tran rms75 rms par('v(op75)-v(on75)') from={t1} to={t1+tp}
.meas tran vdcm75 avg v(vdc75) from={t1} to={t1+tp}
.meas tran rms45 rms par('v(op45)-v(on45)') from={t1} to={t1+tp}
.meas tran vdcm45 avg v(vdc45) from={t1} to={t1+tp}
.meas tran rms09 rms par('v(op09)-v(on09)') from={t1} to={t1+tp}
.meas tran vdcm09 avg v(vdc09) from={t1} to={t1+tp}
.meas tran rms_err_pct_7v5 param='(rms75/vdcm75-1)*100'
.meas tran rms_err_pct_4v5 param='(rms45/vdcm45-1)*100'
.meas tran rms_err_pct_0v9 param='(rms09/vdcm09-1)*100'
* high-side gate drive (gate - out) just after turn-on and just before
* turn-off of phase A (P leg) and phase C (N leg) at 7.5 V; droop between
.meas tran vgsp_on find par('v(x75.gp)-v(op75)') at={t1+40u}
.meas tran vgsp_off find par('v(x75.gp)-v(op75)') at={t1+499u}
.meas tran vgsn_on find par('v(x75.gn)-v(on75)') at={t1+540u}
.meas tran vgsn_off find par('v(x75.gn)-v(on75)') at={t1+999u}
.meas tran vgs_hs_on_v param='min(vgsp_on,vgsn_on)'
.meas tran vgs_hs_end_v param='min(vgsp_off,vgsn_off)'
.meas tran droop_p_mv param='(vgsp_on-vgsp_off)*1000'
.meas tran droop_n_mv param='(vgsn_on-vgsn_off)*1000'
* lowest high-side gate drive at 0.9 V (phase A and C)
.meas tran vgsp09 find par('v(x09.gp)-v(op09)') at={t1+499u}
.meas tran vgsn09 find par('v(x09.gn)-v(on09)') at={t1+999u}
.meas tran vgs_hs_0v9_v param='min(vgsp09,vgsn09)'
* turn-on: out reaching half of vdc after hs rose (hs at half vbat), 7.5 V
.meas tran thsp when v(hsp)={vdd/2} rise=2
.meas tran topp when v(op75)=3.75 rise=2
.meas tran thsn when v(hsn)={vdd/2} rise=2
.meas tran tonn when v(on75)=3.75 rise=2
.meas tran t_on_ns param='max(topp-thsp,tonn-thsn)*1e9'
* set and reset pulse widths (P leg, 7.5 V copy, second period)
.meas tran tsp1 when v(x75.spp)={vdd/2} rise=2
.meas tran tsp2 when v(x75.spp)={vdd/2} fall=2
.meas tran trp1 when v(x75.rpp)={vdd/2} rise=2
.meas tran trp2 when v(x75.rpp)={vdd/2} fall=2
.meas tran set_pulse_us param='(tsp2-tsp1)*1e6'
.meas tran reset_pulse_us param='(trp2-trp1)*1e6'
* ratings at 7.5 V, from the start: highest bootstrap node, largest drain to
* source (= drain to body: p-well on the source) of the four cascodes, their
* largest gate to source, and the lowest latch node against out
.meas tran btp_max max v(x75.btp) from={t0} to={t1+tp}
.meas tran btn_max max v(x75.btn) from={t0} to={t1+tp}
.meas tran bt_max_v param='max(btp_max,btn_max)'
.meas tran vcsp max par('v(x75.qbp)-v(x75.csp)') from={t0} to={t1+tp}
.meas tran vcrp max par('v(x75.qp)-v(x75.crp)') from={t0} to={t1+tp}
.meas tran vcsn max par('v(x75.qbn)-v(x75.csn)') from={t0} to={t1+tp}
.meas tran vcrn max par('v(x75.qn)-v(x75.crn)') from={t0} to={t1+tp}
.meas tran casc_vds_max_v param='max(max(vcsp,vcrp),max(vcsn,vcrn))'
.meas tran gcsp max par('v(vbat)-v(x75.csp)') from={t0} to={t1+tp}
.meas tran gcrp max par('v(vbat)-v(x75.crp)') from={t0} to={t1+tp}
.meas tran casc_vgs_max_v param='max(gcsp,gcrp)'
* a cascode's drain (n+) under its p-well (source) forward-biases: lowest
* drain - source, 7.5 V and 0.9 V copies (P leg)
.meas tran fcsp min par('v(x75.qbp)-v(x75.csp)') from={t0} to={t1+tp}
.meas tran fcrp min par('v(x75.qp)-v(x75.crp)') from={t0} to={t1+tp}
.meas tran fcsp9 min par('v(x09.qbp)-v(x09.csp)') from={t0} to={t1+tp}
.meas tran fcrp9 min par('v(x09.qp)-v(x09.crp)') from={t0} to={t1+tp}
.meas tran casc_drain_min_v param='min(min(fcsp,fcrp),min(fcsp9,fcrp9))'
.meas tran uqp min par('v(x75.qp)-v(op75)') from={t0} to={t1+tp}
.meas tran uqbp min par('v(x75.qbp)-v(op75)') from={t0} to={t1+tp}
.meas tran ugp min par('v(x75.gp)-v(op75)') from={t0} to={t1+tp}
.meas tran float_under_out_v param='min(min(uqp,uqbp),ugp)'
* charge per period from each vdc source and from vbat (all three bridges)
.meas tran q75 integ i(Vd75) from={t1} to={t1+tp}
.meas tran q45 integ i(Vd45) from={t1} to={t1+tp}
.meas tran q09 integ i(Vd09) from={t1} to={t1+tp}
.meas tran qbat integ i(Vbat) from={t1} to={t1+tp}
.meas tran q_vdc_7v5_pc param='-q75*1e12'
.meas tran q_vdc_4v5_pc param='-q45*1e12'
.meas tran q_vdc_0v9_pc param='-q09*1e12'
.meas tran q_vbat_pc param='-qbat*1e12'
* power of the 7.5 V bridge: its vdc charge times 7.5 V plus a third of the
* vbat charge (the drivers of the three bridges are equal), per 1 ms
.meas tran power_7v5_uw param='(-q75*7.5 - qbat*vdd/3)/tp*1e6'
* shoot-through check: charge drawn from vdc while a low side turns on
* (5-25 us and 505-525 us into the period). The electrode discharges
* through the low side, not vdc; what vdc gives is the recharge of the
* p-well to deep n-well junction of the leg (~1 pC as out falls 7.5 V).
* A crossing current would draw far more (mA for tens of ns).
.meas tran qst1 integ i(Vd75) from={t1+505u} to={t1+525u}
.meas tran qst2 integ i(Vd75) from={t1+5u} to={t1+25u}
.meas tran q_shoot_pc param='-(qst1+qst2)*1e12'
.end
