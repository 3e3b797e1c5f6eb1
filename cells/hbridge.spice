* hbridge: four-phase H-bridge driving the LC electrode from vdc.
*   hsp lsp hsn lsn  VBAT-level controls, active high = that switch on
*                    (hs: high side vdc -> out, ls: low side out -> vss);
*                    safe state lsp = lsn = 1, hsp = hsn = 0
*   outp outn        electrode terminals (LC: 10 pF || 10 MOhm between them)
*   vdc              pump output, 0.9 to 7.5 V
* Each leg: NMOS low side to vss; NMOS high side in a deep n-well (tied to
* vdc) with body = out. Its gate g comes from a floating domain between out
* and a bootstrap node bt: a weak latch (q high = on) and a two-inverter
* driver. bt sits on a 2 pF MIM above out and is refreshed from vbat through
* a diode_pd2nw_11v0 whenever out is low (bt - out = vbat less the diode:
* 1.9 V slow, 2.65 V tt, 3.1 V fast); with out at vdc it holds off ~vdc.
* The latch is flipped from the vbat domain by cascoded, current-limited
* NMOS pull-downs:
*   set   (qb down): a pulse of Td ~0.5 us after hs rises (out is low then:
*         its low side went off one pump period before);
*   reset (q down):  a pulse of Td after hs falls, and a level while ls is
*         on (out held at 0 by the low side, so q meets out and no current
*         flows). The level defines the latch at power-up, re-imposes the
*         off state every cycle, and blocks the set pulse should both lines
*         ever be high.
* Td comes from a current-starved inverter into a MIM, squared by two
* inverters, so each pulse has sharp edges and lasts ~0.5 us against a latch
* that flips in 15-75 ns: the pull-down outlasts the flip ~7x at the worst
* corner, and wins over the latch PMOS by >= 5x at every corner. A first
* cut with ~100 ns pulses whose end was the slow ramp of the delay node
* itself set or failed to set in the whole driver depending on the
* simulator's maximum step.
* Each pulse costs ~20 uA x Td ~ 10 pC from out after the flip (from vdc
* through the high side on a set; from the floating electrode on a reset,
* which lowers it by ~1 V during the break-before-make period).
* Ratings (blk_hbridge at vdc 7.5 V, fast): bt reaches vdc + 3.1 = 10.6 V;
* the only vbat-domain devices that see a floating node are the cascodes,
* each in its own p-well and deep n-well tied to its source, so their
* drain stands off against a source at >= ~1.5 V, never against vss.
* Floating devices see |Vgs|, |Vgb| <= bt - out (< vbat); switches see
* Vds <= vdc.
* Break-before-make and the zero phases come from the controller.
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.
* The refresh diodes carry rs_int=0, as the kit's own ESD diodes pass it: the default series
* resistance (a fraction of a pOhm after area scaling) only adds an internal node, which
* collapsed ngspice's step in the pump core's precharge path (docs/failures.md).
.subckt hbridge hsp lsp hsn lsn outp outn vdc vbat vss

* ================================================================ leg p
* ---- low side: gate buffer (two vbat inverters) and switch
XPl1p l1p lsp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1p l1p lsp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPl2p lgp l1p vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2p lgp l1p vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-side switch: W=4 L=0.5, ~0.4 kOhm at Vgs 2.7 V: the 10 pF electrode
* settles in ~10 ns, far inside a 10 us zero phase
XMLp outp lgp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- high side command on vbat: hbp = not hsp, hip = hsp (minimum inverters)
XPh1p hbp hsp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1p hbp hsp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPh2p hip hbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2p hip hbp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- delay Td ~0.5 us: current-starved inverter into a 1.25 pF MIM, then two
* inverters that square its ramp. NMOS W=0.42 L=20 (~4 uA at Vgs 3 V) and
* PMOS W=1.26 L=20 (~4 uA) discharge / charge 1.25 pF through the next
* inverter's threshold (~1.5 V) in ~0.5 us (own sweep of L=4 and L=8
* devices, scaled to L=20; docs/tables did not exist yet).
* xdp = not hip, late; dlp = hip late (sharp); dbp = not dlp
XPd1p xdp hip vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNd1p xdp hip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1.25 pF: 25 x 25 um of MIM, bottom plate (c0) on vss
XCdp vss xdp sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPd2p dlp xdp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd2p dlp xdp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPd3p dbp dlp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd3p dbp dlp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- set pulse spp = hsp AND NOT(hsp late) AND NOT lsp = NOR3(hbp, dlp, lgp):
* high for Td after hs rises; the low-side term lets the level reset win
* should both lines ever be high. Series PMOS W=1.5 each, NMOS W=0.5.
XPs1p sa1p hbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPs2p sa2p dlp sa1p vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPs3p spp lgp sa2p vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNs1p spp hbp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs2p spp dlp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs3p spp lgp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- reset pulse rpp = NOT hsp AND (hsp late) = NOR(hip, dbp): high for Td
* after hs falls
XPr1p ra1p hip vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPr2p rpp dbp ra1p vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNr1p rpp hip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr2p rpp dbp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- pull-downs into the floating latch: a current-limiting switch
* (W=0.42 L=4: 13-27 uA at Vgs 2.7-3.3 V over the corners, own sweep) under
* a cascode NMOS (gate vbat, W=1 L=0.5: carries 20 uA at Vgs ~1.2 V, so its
* source stays ~1.5 V up while its drain is high). Each cascode sits in its own p-well in its own
* deep n-well, both tied to its source (node cs*): its drain (a latch node,
* up to vdc + vbat = 10.6 V at vdc 7.5 V, fast) then stands off against the
* source (>= vbat - Vt while idle, ~1.5 V while pulling), never against
* vss. The deep n-well to substrate junction (estimated 8 x 8 um, 32 um of
* edge: ~26 fF at 0.12 fF/um2 and 0.57 fF/um) is carried as extra drain area
* of the switch below, whose drain junction joins the same two nodes:
* +28 um2 and +20 um of n+ (0.83 fF/um2, 0.09 fF/um: ~25 fF at 0 V).
* set: pulls qbp down while spp is high
XCsp qbp vbat csp csp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsp csp spp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=28.122 as=0.122 pd=21.42 ps=1.42
* reset: pulls qp down while rpp is high (pulse) or while the low side is
* on (level: out is held at 0 then, so qp meets out and no current flows;
* it defines the latch at power-up and re-imposes the off state each cycle)
XCrp qp vbat crp crp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp crp rpp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=28.122 as=0.122 pd=21.42 ps=1.42
XMrlp crp lgp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- floating latch between outp and btp: qp high = high side on.
* Each node is pulled up by a switch PMOS (gate on the other node, W=0.42
* L=1: light gate) under a current-limiting PMOS with its gate on out
* (W=0.42 L=8, Vsg = bt - out: 0.7 uA slow, ~2.4 uA tt, 3.6 uA fast; own
* sweep): at least 5x weaker than a pull-down at every corner, so a
* pull-down flips the latch with margin, while each node stays light
* (~7 fF) and moves in a few ns. NMOS W=1 L=1 (~60 uA at Vgs 1.9 V) holds
* its node within ~0.2 V of out while a pull-down still pulls after the
* flip. L=1 (not 0.5) throughout the floating domain: with the high side
* on, every off device there leaks from bt to out, and at 125 C short
* channels drooped the gate drive by ~1 V per half period (blk_hbridge,
* fast). Bodies: PMOS in the n-well on bt, NMOS in the p-well (out) inside
* the deep n-well on vdc.
XPlqp mqp outp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPqp qp qbp mqp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqp qp qbp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPlqbp mqbp outp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPqbp qbp qp mqbp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqbp qbp qp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- floating gate driver gp = qp through two inverters: the reset pulls
* qp down hard, so the high side turns off within a few ns. The first
* inverter is minimum width (light load on qp, little crowbar current from
* bt while qp crosses), the second W=1 (~20-60 uA) moves the high-side
* gate (~15 fF) in a few ns and holds it hard against the Cgd kicks of vdc
XPxp xgp qp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNxp xgp qp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPgp gp xgp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgp gp xgp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high-side switch in the deep n-well, body = out. W=4 L=0.5: ~2 kOhm at
* Vgs 1.9 V (slow: vbat 2.7 V less a 0.7 V diode), 20 ns into 10 pF.
* The deep n-well is tied to vdc, so the p-well (out) to deep n-well junction
* lies in parallel with this device's drain junction: its estimated area
* (p-well 20 x 15 um, perimeter 70 um) is added to ad and pd.
XMHp vdc gp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=301.16 as=1.16 pd=78.58 ps=8.58
* bootstrap: 2 pF MIM (32 x 32 um), top plate (c1) on bt, metal 3
* bottom plate (c0) on out; refresh diode from vbat
XCbp outp btp sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* refresh diode: a minimum p+ diffusion (0.5 x 0.5 um) in the n-well of bt.
* The refresh current is tiny (it replaces leakage; ~10 pA gives 0.55 V of
* drop). Small also for the simulator: the kit's diode carries a series
* resistance of ~600e-12/area Ohm; at 10 um2 (6e-11 Ohm) on a node tied to
* the 3 V supply ngspice reported ~3 uA per diode of supply current that is
* only rounding; at 0.25 um2 that error is ~40x smaller.
XDbp vbat btp sky130_fd_pr__diode_pd2nw_11v0 area=0.25 perim=2 rs_int=0
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side, latch and driver NMOS and is tied to vdc: its
* leakage to the substrate is drawn from vdc, not from the bootstrap.
XDdnp vss vdc sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
* The PMOS of the latch and driver and the refresh diode sit in a plain
* n-well on bt (estimated 12 x 6 um); the kit's ngspice library has no
* n-well to substrate parasitic model, so its DNW one (ps2dn, anode on vss)
* stands in.
XDnwp vss btp sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=36
* wire loads (estimates): MIM bottom plate to substrate ~40 fF (1024 um2
* of metal 3 at ~0.04 fF/um2); route to the pad ~50 fF on out; ~2 fF on
* each latch node and the gate
Cbpp outp vss 40f
Cwp outp vss 50f
Cwqp qp vss 2f
Cwqbp qbp vss 2f
Cwgp gp vss 2f

* ================================================================ leg n
* ---- low side: gate buffer (two vbat inverters) and switch
XPl1n l1n lsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1n l1n lsn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPl2n lgn l1n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2n lgn l1n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-side switch: W=4 L=0.5, ~0.4 kOhm at Vgs 2.7 V: the 10 pF electrode
* settles in ~10 ns, far inside a 10 us zero phase
XMLn outn lgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- high side command on vbat: hbn = not hsn, hin = hsn (minimum inverters)
XPh1n hbn hsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1n hbn hsn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPh2n hin hbn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2n hin hbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- delay Td ~0.5 us: current-starved inverter into a 1.25 pF MIM, then two
* inverters that square its ramp. NMOS W=0.42 L=20 (~4 uA at Vgs 3 V) and
* PMOS W=1.26 L=20 (~4 uA) discharge / charge 1.25 pF through the next
* inverter's threshold (~1.5 V) in ~0.5 us (own sweep of L=4 and L=8
* devices, scaled to L=20; docs/tables did not exist yet).
* xdn = not hin, late; dln = hin late (sharp); dbn = not dln
XPd1n xdn hin vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.26 l=20 ad=0.365 as=0.365 pd=3.1 ps=3.1
XNd1n xdn hin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 1.25 pF: 25 x 25 um of MIM, bottom plate (c0) on vss
XCdn vss xdn sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XPd2n dln xdn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd2n dln xdn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPd3n dbn dln vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd3n dbn dln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- set pulse spn = hsn AND NOT(hsn late) AND NOT lsn = NOR3(hbn, dln, lgp):
* high for Td after hs rises; the low-side term lets the level reset win
* should both lines ever be high. Series PMOS W=1.5 each, NMOS W=0.5.
XPs1n sa1n hbn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPs2n sa2n dln sa1n vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPs3n spn lgn sa2n vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNs1n spn hbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs2n spn dln vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNs3n spn lgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- reset pulse rpn = NOT hsn AND (hsn late) = NOR(hin, dbn): high for Td
* after hs falls
XPr1n ra1n hin vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPr2n rpn dbn ra1n vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNr1n rpn hin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNr2n rpn dbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- pull-downs into the floating latch: a current-limiting switch
* (W=0.42 L=4: 13-27 uA at Vgs 2.7-3.3 V over the corners, own sweep) under
* a cascode NMOS (gate vbat, W=1 L=0.5: carries 20 uA at Vgs ~1.2 V, so its
* source stays ~1.5 V up while its drain is high). Each cascode sits in its own p-well in its own
* deep n-well, both tied to its source (node cs*): its drain (a latch node,
* up to vdc + vbat = 10.6 V at vdc 7.5 V, fast) then stands off against the
* source (>= vbat - Vt while idle, ~1.5 V while pulling), never against
* vss. The deep n-well to substrate junction (estimated 8 x 8 um, 32 um of
* edge: ~26 fF at 0.12 fF/um2 and 0.57 fF/um) is carried as extra drain area
* of the switch below, whose drain junction joins the same two nodes:
* +28 um2 and +20 um of n+ (0.83 fF/um2, 0.09 fF/um: ~25 fF at 0 V).
* set: pulls qbn down while spn is high
XCsn qbn vbat csn csn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMsn csn spn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=28.122 as=0.122 pd=21.42 ps=1.42
* reset: pulls qn down while rpn is high (pulse) or while the low side is
* on (level: out is held at 0 then, so qn meets out and no current flows;
* it defines the latch at power-up and re-imposes the off state each cycle)
XCrn qn vbat crn crn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrn crn rpn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=28.122 as=0.122 pd=21.42 ps=1.42
XMrln crn lgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- floating latch between outn and btn: qn high = high side on.
* Each node is pulled up by a switch PMOS (gate on the other node, W=0.42
* L=1: light gate) under a current-limiting PMOS with its gate on out
* (W=0.42 L=8, Vsg = bt - out: 0.7 uA slow, ~2.4 uA tt, 3.6 uA fast; own
* sweep): at least 5x weaker than a pull-down at every corner, so a
* pull-down flips the latch with margin, while each node stays light
* (~7 fF) and moves in a few ns. NMOS W=1 L=1 (~60 uA at Vgs 1.9 V) holds
* its node within ~0.2 V of out while a pull-down still pulls after the
* flip. L=1 (not 0.5) throughout the floating domain: with the high side
* on, every off device there leaks from bt to out, and at 125 C short
* channels drooped the gate drive by ~1 V per half period (blk_hbridge,
* fast). Bodies: PMOS in the n-well on bt, NMOS in the p-well (out) inside
* the deep n-well on vdc.
XPlqn mqn outn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPqn qn qbn mqn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqn qn qbn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPlqbn mqbn outn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPqbn qbn qn mqbn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqbn qbn qn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- floating gate driver gn = qn through two inverters: the reset pulls
* qn down hard, so the high side turns off within a few ns. The first
* inverter is minimum width (light load on qn, little crowbar current from
* bt while qn crosses), the second W=1 (~20-60 uA) moves the high-side
* gate (~15 fF) in a few ns and holds it hard against the Cgd kicks of vdc
XPxn xgn qn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNxn xgn qn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPgn gn xgn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNgn gn xgn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high-side switch in the deep n-well, body = out. W=4 L=0.5: ~2 kOhm at
* Vgs 1.9 V (slow: vbat 2.7 V less a 0.7 V diode), 20 ns into 10 pF.
* The deep n-well is tied to vdc, so the p-well (out) to deep n-well junction
* lies in parallel with this device's drain junction: its estimated area
* (p-well 20 x 15 um, perimeter 70 um) is added to ad and pd.
XMHn vdc gn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=301.16 as=1.16 pd=78.58 ps=8.58
* bootstrap: 2 pF MIM (32 x 32 um), top plate (c1) on bt, metal 3
* bottom plate (c0) on out; refresh diode from vbat
XCbn outn btn sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* refresh diode: a minimum p+ diffusion (0.5 x 0.5 um) in the n-well of bt.
* The refresh current is tiny (it replaces leakage; ~10 pA gives 0.55 V of
* drop). Small also for the simulator: the kit's diode carries a series
* resistance of ~600e-12/area Ohm; at 10 um2 (6e-11 Ohm) on a node tied to
* the 3 V supply ngspice reported ~3 uA per diode of supply current that is
* only rounding; at 0.25 um2 that error is ~40x smaller.
XDbn vbat btn sky130_fd_pr__diode_pd2nw_11v0 area=0.25 perim=2 rs_int=0
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side, latch and driver NMOS and is tied to vdc: its
* leakage to the substrate is drawn from vdc, not from the bootstrap.
XDdnn vss vdc sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
* The PMOS of the latch and driver and the refresh diode sit in a plain
* n-well on bt (estimated 12 x 6 um); the kit's ngspice library has no
* n-well to substrate parasitic model, so its DNW one (ps2dn, anode on vss)
* stands in.
XDnwn vss btn sky130_fd_pr__model__parasitic__diode_ps2dn area=72 perim=36
* wire loads (estimates): MIM bottom plate to substrate ~40 fF (1024 um2
* of metal 3 at ~0.04 fF/um2); route to the pad ~50 fF on out; ~2 fF on
* each latch node and the gate
Cbpn outn vss 40f
Cwn outn vss 50f
Cwqn qn vss 2f
Cwqbn qbn vss 2f
Cwgn gn vss 2f

.ends hbridge
