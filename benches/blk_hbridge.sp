blk_hbridge: four-phase H-bridge at vdc 0.9, 4.5 and 7.5 V, LC load, 1 kHz
* Three copies of the bridge, one per vdc, share the control lines. Each vdc
* comes from a bench source through 20 Ohm with a local 800 pF stand-in for
* the reservoir. Each electrode is 10 pF || 10 MOhm between outp and outn.
* 7.5 V is the top of the bridge's range (the pump's 3 x 2.4 V plus margin):
* there the bootstrap nodes reach their highest and the drain ratings are
* read. The gate ratings are read on all three copies (vgs_all_max_v): the
* floating input nodes stop one clamp drop under out, with the body effect
* of bt - out, which droops least at a middle VDC.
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

.tran 100n 2.05m 0 1u
* maximum step 1 us, as the whole-driver decks: between edges the bridge
* should cost ~10 points per 10 us
.save v(op75) v(on75) v(op45) v(on45) v(op09) v(on09) v(vdc75) v(vdc45) v(vdc09) v(hsp) v(hsn) v(vbat)
+ v(x75.xlp.g) v(x75.xlp.bt) v(x75.xln.g) v(x75.xln.bt) v(x09.xlp.g) v(x09.xln.g)
+ v(x09.xlp.bt) v(x09.xln.bt)
+ i(Vd75) i(Vd45) i(Vd09) i(Vbat)
+ @m.x75.xlp.xpr.msky130_fd_pr__pfet_g5v0d10v5[id] @m.x09.xlp.xpr.msky130_fd_pr__pfet_g5v0d10v5[id]
* nodes read by the junction and rating figures
+ v(x75.xlp.q) v(x75.xlp.qb) v(x75.xlp.xg) v(x75.xlp.gr) v(x75.xlp.sb) v(x75.xlp.rb) v(x75.xlp.fb) v(x75.xlp.fbn) v(x75.xlp.css) v(x75.xlp.csr) v(x75.xlp.csf) v(x75.xlp.sg) v(x75.xlp.so)
+ v(x75.xln.q) v(x75.xln.qb) v(x75.xln.xg) v(x75.xln.gr) v(x75.xln.sb) v(x75.xln.rb) v(x75.xln.fb) v(x75.xln.fbn) v(x75.xln.css) v(x75.xln.csr) v(x75.xln.csf) v(x75.xln.sg) v(x75.xln.so)
+ v(x09.xlp.q) v(x09.xlp.qb) v(x09.xlp.xg) v(x09.xlp.gr) v(x09.xlp.sb) v(x09.xlp.rb) v(x09.xlp.fb) v(x09.xlp.fbn) v(x09.xlp.css) v(x09.xlp.csr) v(x09.xlp.csf) v(x09.xlp.sg) v(x09.xlp.so)
+ v(x09.xln.q) v(x09.xln.qb) v(x09.xln.xg) v(x09.xln.gr) v(x09.xln.sb) v(x09.xln.rb) v(x09.xln.fb) v(x09.xln.fbn) v(x09.xln.css) v(x09.xln.csr) v(x09.xln.csf) v(x09.xln.sg) v(x09.xln.so)
+ v(x45.xlp.g) v(x45.xlp.bt) v(x45.xlp.gr) v(x45.xlp.sb) v(x45.xlp.rb) v(x45.xlp.fb) v(x45.xlp.css) v(x45.xlp.csr) v(x45.xlp.csf) v(x45.xlp.sg) v(x45.xlp.so)
+ v(x45.xln.g) v(x45.xln.bt) v(x45.xln.gr) v(x45.xln.sb) v(x45.xln.rb) v(x45.xln.fb) v(x45.xln.css) v(x45.xln.csr) v(x45.xln.csf) v(x45.xln.sg) v(x45.xln.so)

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
.meas tran vgsp_on find par('v(x75.xlp.g)-v(op75)') at={t1+40u}
.meas tran vgsp_off find par('v(x75.xlp.g)-v(op75)') at={t1+499u}
.meas tran vgsn_on find par('v(x75.xln.g)-v(on75)') at={t1+540u}
.meas tran vgsn_off find par('v(x75.xln.g)-v(on75)') at={t1+999u}
.meas tran vgs_hs_on_v param='min(vgsp_on,vgsn_on)'
.meas tran vgs_hs_end_v param='min(vgsp_off,vgsn_off)'
.meas tran droop_p_mv param='(vgsp_on-vgsp_off)*1000'
.meas tran droop_n_mv param='(vgsn_on-vgsn_off)*1000'
* lowest high-side gate drive at 0.9 V (phase A and C)
.meas tran vgsp09 find par('v(x09.xlp.g)-v(op09)') at={t1+499u}
.meas tran vgsn09 find par('v(x09.xln.g)-v(on09)') at={t1+999u}
.meas tran vgs_hs_0v9_v param='min(vgsp09,vgsn09)'
* bootstrap (bt - out) with the low side on, just before the high side
* turns on: the refresh gives the full vbat
.meas tran btp75 find par('v(x75.xlp.bt)-v(op75)') at={t1+29u}
.meas tran btp09 find par('v(x09.xlp.bt)-v(op09)') at={t1+29u}
.meas tran boot_min_v param='min(btp75,btp09)'
* turn-on: out reaching half of vdc after hs rose (hs at half vbat), 7.5 V
.meas tran thsp when v(hsp)={vdd/2} rise=2
.meas tran topp when v(op75)=3.75 rise=2
.meas tran thsn when v(hsn)={vdd/2} rise=2
.meas tran tonn when v(on75)=3.75 rise=2
.meas tran t_on_ns param='max(topp-thsp,tonn-thsn)*1e9'
* turn-off: high-side gate within 0.5 V of out after hs fell, 7.5 V, P leg
.meas tran thfp when v(hsp)={vdd/2} fall=2
.meas tran tgfp when par('v(x75.xlp.g)-v(op75)')=0.5 fall=2
.meas tran t_off_ns param='(tgfp-thfp)*1e9'
* refresh charge: what the refresh switch of the P leg passes between vbat
* and its bootstrap over one off interval of the first period (the refresh
* starts once out has been discharged under ~1 V after hsp fell at 500 us
* and ends as hsp rises at 1030 us), 7.5 V and 0.9 V copies
.meas tran qr75 integ @m.x75.xlp.xpr.msky130_fd_pr__pfet_g5v0d10v5[id] from={t0+500u} to={t0+1025u}
.meas tran qr09 integ @m.x09.xlp.xpr.msky130_fd_pr__pfet_g5v0d10v5[id] from={t0+500u} to={t0+1025u}
.meas tran q_refresh_pc param='max(abs(qr75),abs(qr09))*1e12'
* the same switch while the high side is on (phase A): its leakage, which
* the bootstrap pays, 7.5 V copy
.meas tran qrl75 integ @m.x75.xlp.xpr.msky130_fd_pr__pfet_g5v0d10v5[id] from={t1+40u} to={t1+500u}
.meas tran q_refresh_leak_pc param='abs(qrl75)*1e12'
* largest forward bias of any junction of the four legs at 7.5 V and 0.9 V:
*   a: n+ of the floating NMOS (q, qb, xg, g, gr, fbn) in the p-well on out
*   b: p+ of the floating PMOS (q, qb, xg, g, gr, fbn and the input nodes
*      sb, rb, fb, which carry only p+) and the refresh switch's vbat side
*      in the n-well on bt
*   c: the drains of the cascodes (sb, rb, fb) and of the gate sense NMOS
*      (g) in their p-wells (css, csr, csf, sg); the p-well (out) to the deep
*      n-well (vdc); n+ in the substrate: out (low side), sg, css, csr, csf
*      (the deep n-wells of the cascodes and the gate sense NMOS) and so
* (the n-wells on bt and vbat and the deep n-well on vdc sit at >= 0)
.meas tran fwp75a max par('max(max(max(v(op75)-v(x75.xlp.q),v(op75)-v(x75.xlp.qb)),max(v(op75)-v(x75.xlp.xg),v(op75)-v(x75.xlp.g))),max(v(op75)-v(x75.xlp.gr),v(op75)-v(x75.xlp.fbn)))') from={t0} to={t1+tp}
.meas tran fwp75b max par('max(max(max(max(v(x75.xlp.q)-v(x75.xlp.bt),v(x75.xlp.qb)-v(x75.xlp.bt)),max(v(x75.xlp.xg)-v(x75.xlp.bt),v(x75.xlp.g)-v(x75.xlp.bt))),max(max(v(x75.xlp.gr)-v(x75.xlp.bt),v(x75.xlp.fbn)-v(x75.xlp.bt)),max(v(x75.xlp.sb)-v(x75.xlp.bt),v(x75.xlp.rb)-v(x75.xlp.bt)))),max(v(x75.xlp.fb)-v(x75.xlp.bt),v(vbat)-v(x75.xlp.bt)))') from={t0} to={t1+tp}
.meas tran fwp75c max par('max(max(max(max(v(x75.xlp.css)-v(x75.xlp.sb),v(x75.xlp.csr)-v(x75.xlp.rb)),max(v(x75.xlp.csf)-v(x75.xlp.fb),v(x75.xlp.sg)-v(x75.xlp.g))),max(max(-v(x75.xlp.sg),v(op75)-v(vdc75)),max(-v(op75),-v(x75.xlp.css)))),max(max(-v(x75.xlp.csr),-v(x75.xlp.csf)),-v(x75.xlp.so)))') from={t0} to={t1+tp}
.meas tran fwn75a max par('max(max(max(v(on75)-v(x75.xln.q),v(on75)-v(x75.xln.qb)),max(v(on75)-v(x75.xln.xg),v(on75)-v(x75.xln.g))),max(v(on75)-v(x75.xln.gr),v(on75)-v(x75.xln.fbn)))') from={t0} to={t1+tp}
.meas tran fwn75b max par('max(max(max(max(v(x75.xln.q)-v(x75.xln.bt),v(x75.xln.qb)-v(x75.xln.bt)),max(v(x75.xln.xg)-v(x75.xln.bt),v(x75.xln.g)-v(x75.xln.bt))),max(max(v(x75.xln.gr)-v(x75.xln.bt),v(x75.xln.fbn)-v(x75.xln.bt)),max(v(x75.xln.sb)-v(x75.xln.bt),v(x75.xln.rb)-v(x75.xln.bt)))),max(v(x75.xln.fb)-v(x75.xln.bt),v(vbat)-v(x75.xln.bt)))') from={t0} to={t1+tp}
.meas tran fwn75c max par('max(max(max(max(v(x75.xln.css)-v(x75.xln.sb),v(x75.xln.csr)-v(x75.xln.rb)),max(v(x75.xln.csf)-v(x75.xln.fb),v(x75.xln.sg)-v(x75.xln.g))),max(max(-v(x75.xln.sg),v(on75)-v(vdc75)),max(-v(on75),-v(x75.xln.css)))),max(max(-v(x75.xln.csr),-v(x75.xln.csf)),-v(x75.xln.so)))') from={t0} to={t1+tp}
.meas tran fwp09a max par('max(max(max(v(op09)-v(x09.xlp.q),v(op09)-v(x09.xlp.qb)),max(v(op09)-v(x09.xlp.xg),v(op09)-v(x09.xlp.g))),max(v(op09)-v(x09.xlp.gr),v(op09)-v(x09.xlp.fbn)))') from={t0} to={t1+tp}
.meas tran fwp09b max par('max(max(max(max(v(x09.xlp.q)-v(x09.xlp.bt),v(x09.xlp.qb)-v(x09.xlp.bt)),max(v(x09.xlp.xg)-v(x09.xlp.bt),v(x09.xlp.g)-v(x09.xlp.bt))),max(max(v(x09.xlp.gr)-v(x09.xlp.bt),v(x09.xlp.fbn)-v(x09.xlp.bt)),max(v(x09.xlp.sb)-v(x09.xlp.bt),v(x09.xlp.rb)-v(x09.xlp.bt)))),max(v(x09.xlp.fb)-v(x09.xlp.bt),v(vbat)-v(x09.xlp.bt)))') from={t0} to={t1+tp}
.meas tran fwp09c max par('max(max(max(max(v(x09.xlp.css)-v(x09.xlp.sb),v(x09.xlp.csr)-v(x09.xlp.rb)),max(v(x09.xlp.csf)-v(x09.xlp.fb),v(x09.xlp.sg)-v(x09.xlp.g))),max(max(-v(x09.xlp.sg),v(op09)-v(vdc09)),max(-v(op09),-v(x09.xlp.css)))),max(max(-v(x09.xlp.csr),-v(x09.xlp.csf)),-v(x09.xlp.so)))') from={t0} to={t1+tp}
.meas tran fwn09a max par('max(max(max(v(on09)-v(x09.xln.q),v(on09)-v(x09.xln.qb)),max(v(on09)-v(x09.xln.xg),v(on09)-v(x09.xln.g))),max(v(on09)-v(x09.xln.gr),v(on09)-v(x09.xln.fbn)))') from={t0} to={t1+tp}
.meas tran fwn09b max par('max(max(max(max(v(x09.xln.q)-v(x09.xln.bt),v(x09.xln.qb)-v(x09.xln.bt)),max(v(x09.xln.xg)-v(x09.xln.bt),v(x09.xln.g)-v(x09.xln.bt))),max(max(v(x09.xln.gr)-v(x09.xln.bt),v(x09.xln.fbn)-v(x09.xln.bt)),max(v(x09.xln.sb)-v(x09.xln.bt),v(x09.xln.rb)-v(x09.xln.bt)))),max(v(x09.xln.fb)-v(x09.xln.bt),v(vbat)-v(x09.xln.bt)))') from={t0} to={t1+tp}
.meas tran fwn09c max par('max(max(max(max(v(x09.xln.css)-v(x09.xln.sb),v(x09.xln.csr)-v(x09.xln.rb)),max(v(x09.xln.csf)-v(x09.xln.fb),v(x09.xln.sg)-v(x09.xln.g))),max(max(-v(x09.xln.sg),v(on09)-v(vdc09)),max(-v(on09),-v(x09.xln.css)))),max(max(-v(x09.xln.csr),-v(x09.xln.csf)),-v(x09.xln.so)))') from={t0} to={t1+tp}
.meas tran fwd_max_v param='max(max(max(max(fwp75a,fwp75b),max(fwp75c,fwn75a)),max(max(fwn75b,fwn75c),max(fwp09a,fwp09b))),max(max(fwp09c,fwn09a),max(fwn09b,fwn09c)))'
* ratings at 7.5 V (rows hbridge_vds, hbridge_vgs). Only the devices that span
* the floating and the vbat domains, or the switches, can see more than
* vbat; the others lie inside one domain (|V| <= bt - out or vbat).
*   vds: |Vds| and |Vdb| of the high and low side (vdc - out, out), the three
*        cascodes and the gate sense NMOS (body = source), the refresh
*        switch (bt - vbat; body bt) and the out sense NMOS (out - so; its
*        Vdb is out)
*   vgs: |Vgs| and |Vgb| of the high side (g - out), the floating domain
*        (bt - out, and bt against the input nodes sb, rb, fb, the gates
*        of its input PMOS and clamps), the refresh switch (gr against the
*        higher of bt and vbat, and against its body bt), the cascodes, the
*        gate sense and the out sense NMOS (vbat against the lower of drain
*        and source)
.meas tran vdsp75 max par('max(max(max(abs(v(vdc75)-v(op75)),abs(v(op75))),max(abs(v(x75.xlp.rb)-v(x75.xlp.csr)),abs(v(x75.xlp.sb)-v(x75.xlp.css)))),max(max(abs(v(x75.xlp.fb)-v(x75.xlp.csf)),abs(v(x75.xlp.g)-v(x75.xlp.sg))),max(abs(v(x75.xlp.bt)-v(vbat)),abs(v(op75)-v(x75.xlp.so)))))') from={t0} to={t1+tp}
.meas tran vgsp75 max par('max(max(max(max(abs(v(x75.xlp.g)-v(op75)),abs(v(x75.xlp.bt)-v(op75))),max(abs(v(x75.xlp.gr)-max(v(x75.xlp.bt),v(vbat))),abs(v(x75.xlp.gr)-v(x75.xlp.bt)))),max(max(abs(v(x75.xlp.bt)-v(x75.xlp.sb)),abs(v(x75.xlp.bt)-v(x75.xlp.rb))),max(abs(v(x75.xlp.bt)-v(x75.xlp.fb)),abs(v(vbat)-min(v(x75.xlp.rb),v(x75.xlp.csr)))))),max(max(abs(v(vbat)-min(v(x75.xlp.sb),v(x75.xlp.css))),abs(v(vbat)-min(v(x75.xlp.fb),v(x75.xlp.csf)))),max(abs(v(vbat)-min(v(x75.xlp.g),v(x75.xlp.sg))),abs(v(vbat)-min(v(op75),v(x75.xlp.so))))))') from={t0} to={t1+tp}
.meas tran vdsn75 max par('max(max(max(abs(v(vdc75)-v(on75)),abs(v(on75))),max(abs(v(x75.xln.rb)-v(x75.xln.csr)),abs(v(x75.xln.sb)-v(x75.xln.css)))),max(max(abs(v(x75.xln.fb)-v(x75.xln.csf)),abs(v(x75.xln.g)-v(x75.xln.sg))),max(abs(v(x75.xln.bt)-v(vbat)),abs(v(on75)-v(x75.xln.so)))))') from={t0} to={t1+tp}
.meas tran vgsn75 max par('max(max(max(max(abs(v(x75.xln.g)-v(on75)),abs(v(x75.xln.bt)-v(on75))),max(abs(v(x75.xln.gr)-max(v(x75.xln.bt),v(vbat))),abs(v(x75.xln.gr)-v(x75.xln.bt)))),max(max(abs(v(x75.xln.bt)-v(x75.xln.sb)),abs(v(x75.xln.bt)-v(x75.xln.rb))),max(abs(v(x75.xln.bt)-v(x75.xln.fb)),abs(v(vbat)-min(v(x75.xln.rb),v(x75.xln.csr)))))),max(max(abs(v(vbat)-min(v(x75.xln.sb),v(x75.xln.css))),abs(v(vbat)-min(v(x75.xln.fb),v(x75.xln.csf)))),max(abs(v(vbat)-min(v(x75.xln.g),v(x75.xln.sg))),abs(v(vbat)-min(v(on75),v(x75.xln.so))))))') from={t0} to={t1+tp}
.meas tran vds_max_v param='max(vdsp75,vdsn75)'
.meas tran vgs_max_v param='max(vgsp75,vgsn75)'
* the same gate terms on the 4.5 V and 0.9 V copies (see the header; row
* rating_gate_hbridge, read with a 3.3 V cell)
.meas tran vgrp45 max par('max(max(max(max(abs(v(x45.xlp.g)-v(op45)),abs(v(x45.xlp.bt)-v(op45))),max(abs(v(x45.xlp.gr)-max(v(x45.xlp.bt),v(vbat))),abs(v(x45.xlp.gr)-v(x45.xlp.bt)))),max(max(abs(v(x45.xlp.bt)-v(x45.xlp.sb)),abs(v(x45.xlp.bt)-v(x45.xlp.rb))),max(abs(v(x45.xlp.bt)-v(x45.xlp.fb)),abs(v(vbat)-min(v(x45.xlp.rb),v(x45.xlp.csr)))))),max(max(abs(v(vbat)-min(v(x45.xlp.sb),v(x45.xlp.css))),abs(v(vbat)-min(v(x45.xlp.fb),v(x45.xlp.csf)))),max(abs(v(vbat)-min(v(x45.xlp.g),v(x45.xlp.sg))),abs(v(vbat)-min(v(op45),v(x45.xlp.so))))))') from={t0} to={t1+tp}
.meas tran vgrn45 max par('max(max(max(max(abs(v(x45.xln.g)-v(on45)),abs(v(x45.xln.bt)-v(on45))),max(abs(v(x45.xln.gr)-max(v(x45.xln.bt),v(vbat))),abs(v(x45.xln.gr)-v(x45.xln.bt)))),max(max(abs(v(x45.xln.bt)-v(x45.xln.sb)),abs(v(x45.xln.bt)-v(x45.xln.rb))),max(abs(v(x45.xln.bt)-v(x45.xln.fb)),abs(v(vbat)-min(v(x45.xln.rb),v(x45.xln.csr)))))),max(max(abs(v(vbat)-min(v(x45.xln.sb),v(x45.xln.css))),abs(v(vbat)-min(v(x45.xln.fb),v(x45.xln.csf)))),max(abs(v(vbat)-min(v(x45.xln.g),v(x45.xln.sg))),abs(v(vbat)-min(v(on45),v(x45.xln.so))))))') from={t0} to={t1+tp}
.meas tran vgrp09 max par('max(max(max(max(abs(v(x09.xlp.g)-v(op09)),abs(v(x09.xlp.bt)-v(op09))),max(abs(v(x09.xlp.gr)-max(v(x09.xlp.bt),v(vbat))),abs(v(x09.xlp.gr)-v(x09.xlp.bt)))),max(max(abs(v(x09.xlp.bt)-v(x09.xlp.sb)),abs(v(x09.xlp.bt)-v(x09.xlp.rb))),max(abs(v(x09.xlp.bt)-v(x09.xlp.fb)),abs(v(vbat)-min(v(x09.xlp.rb),v(x09.xlp.csr)))))),max(max(abs(v(vbat)-min(v(x09.xlp.sb),v(x09.xlp.css))),abs(v(vbat)-min(v(x09.xlp.fb),v(x09.xlp.csf)))),max(abs(v(vbat)-min(v(x09.xlp.g),v(x09.xlp.sg))),abs(v(vbat)-min(v(op09),v(x09.xlp.so))))))') from={t0} to={t1+tp}
.meas tran vgrn09 max par('max(max(max(max(abs(v(x09.xln.g)-v(on09)),abs(v(x09.xln.bt)-v(on09))),max(abs(v(x09.xln.gr)-max(v(x09.xln.bt),v(vbat))),abs(v(x09.xln.gr)-v(x09.xln.bt)))),max(max(abs(v(x09.xln.bt)-v(x09.xln.sb)),abs(v(x09.xln.bt)-v(x09.xln.rb))),max(abs(v(x09.xln.bt)-v(x09.xln.fb)),abs(v(vbat)-min(v(x09.xln.rb),v(x09.xln.csr)))))),max(max(abs(v(vbat)-min(v(x09.xln.sb),v(x09.xln.css))),abs(v(vbat)-min(v(x09.xln.fb),v(x09.xln.csf)))),max(abs(v(vbat)-min(v(x09.xln.g),v(x09.xln.sg))),abs(v(vbat)-min(v(on09),v(x09.xln.so))))))') from={t0} to={t1+tp}
.meas tran vgs_all_max_v param='max(max(vgs_max_v,max(vgrp45,vgrn45)),max(vgrp09,vgrn09))'
.meas tran btp_max max v(x75.xlp.bt) from={t0} to={t1+tp}
.meas tran btn_max max v(x75.xln.bt) from={t0} to={t1+tp}
.meas tran bt_max_v param='max(btp_max,btn_max)'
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
