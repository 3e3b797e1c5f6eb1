* hbridge: four-phase H-bridge driving the LC electrode from vdc.
*   hsp lsp hsn lsn  VBAT-level controls, active high = that switch on
*                    (hs: high side vdc -> out, ls: low side out -> vss);
*                    safe state lsp = lsn = 1, hsp = hsn = 0
*   outp outn        electrode terminals (LC: 10 pF || 10 MOhm between them)
*   vdc              pump output, 0.9 to 7.5 V
* Two equal legs (hbridge_leg below). Each leg: NMOS low side to vss; NMOS
* high side in a deep n-well (tied to vdc) with body = out. Its gate g comes
* from a floating domain between out and a bootstrap node bt (2 pF MIM above
* out): a latch (q high = on) and a two-inverter driver.
*
* Refresh of the bootstrap (no forward junction): a PMOS switch Pr from vbat
* to bt, in the n-well of bt, conducts while the low side is on (out at 0),
* so bt - out = vbat in full. Its gate gr lives in the floating domain:
*   - pulled up to bt by Pu (gate qb) while the high side is on, so the
*     switch is off (Vgs = 0) whenever out can rise;
*   - pulled down while the low side is on, from the vbat domain, through a
*     PMOS Pc whose gate is out: gr cannot be pulled below out + |Vtp|, so
*     Pr never sees more than vbat across its gate, even while out is still
*     falling from vdc; with out at 0, gr sits at |Vtp| and Pr is on with
*     Vgs ~ -(vbat - |Vtp|).
*   - in the break-before-make period after the high side went off (out
*     still at vdc, neither switch on) gr holds bt on its own capacitance for
*     that one pump period; its p+ junctions leak toward bt, not away.
* Pr's terminals swap order only by its own on-drop (bt below vbat while it
* replaces the charge used in the last half period, tens of mV): its n-well
* stays on bt and no selector is needed; with out high bt stands vdc above
* vbat and the switch is off.
*
* Latch set and reset: cascoded NMOS pull-downs from the vbat domain, each
* switched by a short pulse made by an RC differentiator (MIM 100 fF into
* res_high_po 200 kOhm, tau ~20 ns) on the edge of hs: set on the rising
* edge (out is at 0 then: its low side went off one pump period before),
* reset on the falling edge. The latch flips in ~1 ns, so the pulse only
* needs to outlast that; the edge of the pulse gate is the only slow node
* (an exponential of ~20 ns) and no delay line, ramp or current-starved
* stage remains. The opposite edge kicks the pulse gate to ~ -vbat: it is a
* poly and MIM node with no junction, and the switch sees |Vgs| <= vbat.
* A level reset (a second switch, gate = the low-side gate) holds q at out
* while the low side is on: out is at 0 then, so no current flows; it
* defines the latch at power-up and re-imposes the off state every cycle.
*
* Ratings at vdc 7.5 V, vbat 3.3 V: bt reaches vdc + vbat = 10.8 V. Every
* device touching bt or a floating node either lies inside the floating
* domain (|V| <= bt - out = vbat) or is a cascode whose p-well and deep
* n-well are tied to its source, which a weak NMOS holds at >= ~1 V while it
* pulls (switch W/L one fifth of the cascode's), so drain - source stays
* <= ~9.8 V. Pc has its own n-well on gr (not on bt), so its drain node,
* pulled to ~0 while the low side is on, never stands 10.8 V below a well.
* The floating p+ on bt and the well junctions are 11 V parts.
*
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.
* Well junctions use diode_pw2nd_11v0 (rs_int=0), not the kit's parasitic
* ps2dn/pw2dn models, which drive ngspice to sub-ns steps on nodes held by
* capacitance alone (pump_core's notes).
* MIM plate order: first terminal (c0) = top plate, second (c1) = bottom
* plate, which carries the parasitic to substrate (~0.04 fF/um2).

* ================================================================ one leg
.subckt hbridge_leg hs ls out vdc vbat vss
* ---- low side: gate buffer (two vbat inverters) and switches
XPl1 l1 ls vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1 l1 ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPl2 lg l1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2 lg l1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Low side in two steps, so that the electrode never pulls the other output
* below vss: when a low side turns on with out at vdc, the 10 pF discharges
* through this low side and, in series, through the low side of the other
* leg that holds it; with equal strong switches the held output dips by half
* of vdc (seen: -0.39 V at 7.5 V, tt, with W=4 alone, and the simulator
* collapsed on the forward junctions there).
* MLw: W=0.42 L=1, saturated at ~30-100 uA over the corners, discharges
* 10 pF from 7.5 V in ~1-2 us; the held output then dips by <= 0.1 mA x
* 0.4 kOhm = 40 mV.
XMLw out lg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* MLs: W=4 L=0.5, ~0.4 kOhm at Vgs 2.7 V, holds out while the other leg's
* high side charges the electrode (~10 ns edge) or its weak low side
* discharges it. It turns on only once out is low, and then stays on while
* ls is on, whatever the electrode does to out:
*   lgs = NOT(l1 OR (so AND lgsb)),  lgsb = NOT lgs   (AOI21 + inverter)
* so = min(out, vbat - Vtn) is out seen through an NMOS with its gate on vbat
* (a handshake on out itself, no delay). At DC out is at 0 whenever ls is on,
* so the state is unique. At vdc 0.9 V (so <= 0.9 V, near Vtn) MLs may come
* on while out is still high; the held output then dips by a part of vdc.
XMLs out lgs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNso out vbat so vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPo1 lo1 l1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPo2 lgs so lo1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPo3 lgs lgsb lo1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNo1 lgs l1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNo2 lgs so lo2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNo3 lo2 lgsb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPo4 lgsb lgs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNo4 lgsb lgs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- high-side command: hb = not hs, hi = hs (minimum inverters, they
* drive only the 100 fF pulse capacitors)
XPh1 hb hs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1 hb hs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPh2 hi hb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2 hi hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- edge pulses: 100 fF (7 x 7 um MIM, top plate on the pulse gate, bottom
* plate on the driving inverter) into 200 kOhm of res_high_po (w=0.35 l=200,
* ~350 Ohm/sq: 100 kOhm per 100 um, own sweep): tau ~20 ns at tt, ~10 ns
* at res/cap low, ~32 ns at high; the gate stays above Vt for ~1.2 tau.
* sp: set pulse, rises with hs (through hi); rp: reset pulse, rises as hs
* falls (through hb)
XCs sp hi sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRs sp vss vss sky130_fd_pr__res_high_po w=0.35 l=200
XCr rp hb sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XRr rp vss vss sky130_fd_pr__res_high_po w=0.35 l=200
* ---- pull-downs into the floating domain: a switch (W=0.42 L=1, L=2 for
* the pulses: at L=1 the reset pulse drove q 0.7 V under out before qb
* rose) under a cascode NMOS (gate vbat, W=1 L=0.5, >= 5x the switch's W/L): while
* the cascode pulls a node from up to 10.8 V its source stays ~1 V up, so
* its drain - source stays inside 10.5 V. Each cascode sits in its own
* p-well in its own deep n-well, both tied to its source. The deep n-well to
* substrate junction (estimated 8 x 8 um, 32 um of edge: ~26 fF) is carried
* as extra drain area of the NMOS that drives the source (+28 um2, +20 um of
* n+: ~25 fF), whose drain junction joins the same two nodes; the kit's
* pw2nd diode there, forward-biased by a few hundred mV when an output
* dipped, collapsed ngspice's step.
* set: pulls qb down during sp (out is at 0)
XCss qb vbat css css sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMss css sp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=28.122 as=0.122 pd=21.42 ps=1.42
* reset: pulls q down during rp (out still at vdc) and while the low side is
* on (level: out is at 0 then, so q meets out and no current flows)
XCsr q vbat csr csr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsr csr rp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=28.122 as=0.122 pd=21.42 ps=1.42
XMsl csr lg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* refresh gate: pulls df (and through Pc, gr) down while the low side is on.
* (A first cut took l1 as the cascode's source and well: when ls went off,
* l1 rose under a df left at 0 and the drain junction conducted, 1.04 V.)
XCsf df vbat csf csf sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsf csf lg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=28.122 as=0.122 pd=21.42 ps=1.42
* ---- floating latch between out and bt: q high = high side on. PMOS
* W=0.42 L=2 (~6 uA at slow, ~1/4 of a pull-down path), so a pull-down wins
* at every corner and the latch flips in ~1 ns; NMOS W=2 L=1 (~2.5 kOhm):
* holds the low node within ~0.1 V of out while a pulse still pulls after
* the flip (its n+ sits in the p-well on out). L >= 1 throughout the
* floating domain: with the high side on, every off device there leaks from
* bt to out for half a period, and at 125 C L=0.5 devices drooped the gate
* drive by ~1 V per half period. PMOS in the n-well on bt, NMOS in the
* p-well (out) inside the deep n-well on vdc.
XPq q qb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNq q qb out out sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPqb qb q bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqb qb q out out sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- gate driver g = q through two inverters: the first minimum (light load
* on q), the second W=1 (~20-60 uA) moves the high-side gate (~15 fF) in a
* few ns and holds it against the Cgd kicks of vdc
XPx xg q bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNx xg q out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPg g xg bt bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNg g xg out out sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high-side switch in the deep n-well, body = out. W=4 L=0.5: ~1 kOhm at
* Vgs 2.7 V (slow), 10 ns into 10 pF. The deep n-well is tied to vdc, so the
* p-well (out) to deep n-well junction lies in parallel with this device's
* drain junction: its estimated area (p-well 20 x 15 um, perimeter 70 um) is
* added to ad and pd.
XMH vdc g out out sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=301.16 as=1.16 pd=78.58 ps=8.58
* ---- bootstrap refresh. Pr: W=1 L=2; L=2 keeps its off-leakage from bt to
* vbat (Vds up to vdc, 125 C) small against 2 pF over half a period; on, it
* refills 2 pF with tau < 0.5 us even with the weak gate drive of slow.
XPr vbat gr bt bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Pu: holds gr at bt while the high side is on (qb at out)
XPu gr qb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* Pc: passes the pull-down to gr only down to out + |Vtp|; in its own
* n-well (estimated 4 x 3 um) on gr
XPc df out gr gr sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDwc vss gr sky130_fd_pr__diode_pw2nd_11v0 area=12 perim=14 rs_int=0
* bootstrap: 2 pF MIM (32 x 32 um). Top plate (c0) on bt, bottom plate (c1)
* on out: out is driven by the switches and carries the ~40 fF of the bottom
* plate to substrate at no cost, while every fF on bt would be recharged
* from the bootstrap on each rise of out.
XCb bt out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side, latch and driver NMOS and is tied to vdc: its
* leakage to the substrate is drawn from vdc, not from the bootstrap. The
* PMOS of the latch, driver and refresh sit in a plain n-well on bt
* (estimated 12 x 8 um).
XDdn vss vdc sky130_fd_pr__diode_pw2nd_11v0 area=500 perim=90 rs_int=0
XDnw vss bt sky130_fd_pr__diode_pw2nd_11v0 area=96 perim=40 rs_int=0
* wire loads (estimates): bootstrap MIM bottom plate to substrate ~40 fF
* (1024 um2 of metal 3 at ~0.04 fF/um2) and route to the pad ~50 fF, both on
* out; ~2 fF on each latch node, the gate and the refresh gate; pulse MIM
* bottom plates (~2 fF) on hi and hb
Cbp out vss 40f
Cw out vss 50f
Cwq q vss 2f
Cwqb qb vss 2f
Cwg g vss 2f
Cwr gr vss 2f
Cwhi hi vss 2f
Cwhb hb vss 2f
.ends hbridge_leg

* ================================================================ bridge
.subckt hbridge hsp lsp hsn lsn outp outn vdc vbat vss
XLp hsp lsp outp vdc vbat vss hbridge_leg
XLn hsn lsn outn vdc vbat vss hbridge_leg
.ends hbridge
