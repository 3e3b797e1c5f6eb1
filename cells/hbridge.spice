* hbridge: four-phase H-bridge driving the LC electrode from vdc.
*   hsp lsp hsn lsn  VBAT-level controls, active high = that switch on
*                    (hs: high side vdc -> out, ls: low side out -> vss);
*                    safe state lsp = lsn = 1, hsp = hsn = 0
*   outp outn        electrode terminals (LC: 10 pF || 10 MOhm between them)
*   vdc              pump output, 0.9 to 7.5 V
* Each leg: NMOS low side to vss; NMOS high side in a deep n-well (tied to
* vdc) with body = out; its gate g is one node of a floating CMOS latch that runs
* between out and a bootstrap node bt. bt sits on a 2 pF MIM above out and
* is refreshed from vbat through a diode_pd2nw_11v0 whenever out is low
* (bt - out = vbat less the diode: 1.9 V slow, 2.65 V tt, 3.1 V fast, the
* diode drops only ~0.2 V at 125 C); with out at vdc it holds off ~vdc.
* The latch is flipped by cascoded NMOS pull-downs from the vbat domain that
* pull a latch node down to out:
*   set   (gb down): a ~100 ns pulse at the rising edge of hs. out is low
*         then (its low side went off one pump period before), so gb meets
*         out at ~0 V; the pulse ends soon after the high side has lifted out.
*   reset (g down):  a ~100 ns pulse at the falling edge of hs, and a level
*         while ls is on (out held at 0 by the low side, so g is pulled to
*         out exactly). The level re-imposes the off state of the high side
*         whenever its low side is on, whatever the latch held at power-up,
*         and wins over a set pulse should both lines ever be high.
* A pull-down through a PMOS cascode (gate on out) was tried first: it can
* only take a latch node to out + |Vtp| (~1 V), where the latch NMOS
* (Vtn ~0.8 V) still conducts, so the latch never flipped and the high side
* stayed half on (blk_hbridge, tt).
* Pulses are made by a current-starved inverter (L=20) into a MOS capacitor.
* Ratings: bt reaches vdc + (bt - out): 10.33 V at vdc 7.2 V, fast (bench);
* the NMOS cascodes on the latch nodes (body on vss) see Vds, Vdb <= bt,
* so at vdc 7.5 V, fast, they would see ~10.6 V, over the 10.5 V drain
* rating (open: isolate them in a p-well on their source). Every floating
* device sees |Vgs|, |Vgb| <= bt - out (< vbat) except a latch node pulled
* ~0.5 V under out at the end of a pulse; switches see Vds <= vdc.
* Break-before-make and the zero phases come from the controller.
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.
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
* ---- high side control on vbat: hip = hsp, hbp = not hsp
XPh1p hbp hsp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1p hbp hsp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPh2p hip hbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2p hip hbp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay: current-starved inverter (W=0.42 L=20, ~1-2 uA) into a MOS cap of
* W=6 L=4 (~70 fF): dnp = not hsp, ~100 ns late; ddp = not dnp
XPd1p dnp hip vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNd1p dnp hip vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCdp vss dnp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPd2p ddp dnp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd2p ddp dnp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* set stack on gbp: cascode (gate vbat) over hip AND dnp (the pulse).
* W=0.42: ~10 uA against the latch PMOS (~3 uA); L=2 below the cascode
* keeps the off stack's leakage from bt small at 125 C
XNcsp gbp vbat s1p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNs1p s1p hip s2p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNs2p s2p dnp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset stack on gp: cascode over hbp AND ddp (pulse at the falling edge)
XNcrp gp vbat r1p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNr1p r1p hbp r2p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNr2p r2p ddp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* level reset on gp while the low side is on: cascode over lgp
XNclp gp vbat q1p vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNq1p q1p lgp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* floating latch between bt and out. PMOS W=0.42 L=4 (~3 uA): weak, so
* the pull-downs flip it; it still lifts the ~10 fF gate in ~10 ns. NMOS
* W=0.42 L=1 in the deep n-well, body = out.
XPlap gp gbp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPlbp gbp gp btp btp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNlap gp gbp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNlbp gbp gp outp outp sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
* only rounding (blk_hbridge at tt, both legs idle: 6.2 uA from vbat); at
* 0.25 um2 that error is ~40x smaller.
XDbp vbat btp sky130_fd_pr__diode_pd2nw_11v0 area=0.25 perim=2
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side and latch NMOS and is tied to vdc: its leakage to
* the substrate is drawn from vdc, not from the bootstrap. Tied to bt first,
* its kit leakage at 125 C (~2 nA at 500 um2) drooped the gate drive by 2.2 V
* over a half period (blk_hbridge, fast).
XDdnp vss vdc sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
* The PMOS of the latch and the refresh diode sit in a plain n-well on bt
* (estimated 15 x 4 um); the kit's ngspice library has no n-well to
* substrate parasitic model, so its DNW one (ps2dn, anode on vss) stands in.
XDnwp vss btp sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=38
* wire loads (estimates): MIM bottom plate to substrate ~40 fF (1024 um2
* of metal 3 at ~0.04 fF/um2); route to the pad ~50 fF on out; ~2 fF on
* the latch nodes
Cbpp outp vss 40f
Cwp outp vss 50f
Cwgp gp vss 2f
Cwgbp gbp vss 2f

* ================================================================ leg n
* ---- low side: gate buffer (two vbat inverters) and switch
XPl1n l1n lsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1n l1n lsn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPl2n lgn l1n vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2n lgn l1n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low-side switch: W=4 L=0.5, ~0.4 kOhm at Vgs 2.7 V: the 10 pF electrode
* settles in ~10 ns, far inside a 10 us zero phase
XMLn outn lgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- high side control on vbat: hin = hsn, hbn = not hsn
XPh1n hbn hsn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1n hbn hsn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPh2n hin hbn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh2n hin hbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* delay: current-starved inverter (W=0.42 L=20, ~1-2 uA) into a MOS cap of
* W=6 L=4 (~70 fF): dnn = not hsn, ~100 ns late; ddn = not dnn
XPd1n dnn hin vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNd1n dnn hin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
XCdn vss dnn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=4 ad=1.74 as=1.74 pd=12.6 ps=12.6
XPd2n ddn dnn vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNd2n ddn dnn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* set stack on gbn: cascode (gate vbat) over hin AND dnn (the pulse).
* W=0.42: ~10 uA against the latch PMOS (~3 uA); L=2 below the cascode
* keeps the off stack's leakage from bt small at 125 C
XNcsn gbn vbat s1n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNs1n s1n hin s2n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNs2n s2n dnn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset stack on gn: cascode over hbn AND ddn (pulse at the falling edge)
XNcrn gn vbat r1n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNr1n r1n hbn r2n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNr2n r2n ddn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* level reset on gn while the low side is on: cascode over lgn
XNcln gn vbat q1n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNq1n q1n lgn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* floating latch between bt and out. PMOS W=0.42 L=4 (~3 uA): weak, so
* the pull-downs flip it; it still lifts the ~10 fF gate in ~10 ns. NMOS
* W=0.42 L=1 in the deep n-well, body = out.
XPlan gn gbn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPlbn gbn gn btn btn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNlan gn gbn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNlbn gbn gn outn outn sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
* only rounding (blk_hbridge at tt, both legs idle: 6.2 uA from vbat); at
* 0.25 um2 that error is ~40x smaller.
XDbn vbat btn sky130_fd_pr__diode_pd2nw_11v0 area=0.25 perim=2
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side and latch NMOS and is tied to vdc: its leakage to
* the substrate is drawn from vdc, not from the bootstrap. Tied to bt first,
* its kit leakage at 125 C (~2 nA at 500 um2) drooped the gate drive by 2.2 V
* over a half period (blk_hbridge, fast).
XDdnn vss vdc sky130_fd_pr__model__parasitic__diode_ps2dn area=500 perim=90
* The PMOS of the latch and the refresh diode sit in a plain n-well on bt
* (estimated 15 x 4 um); the kit's ngspice library has no n-well to
* substrate parasitic model, so its DNW one (ps2dn, anode on vss) stands in.
XDnwn vss btn sky130_fd_pr__model__parasitic__diode_ps2dn area=60 perim=38
* wire loads (estimates): MIM bottom plate to substrate ~40 fF (1024 um2
* of metal 3 at ~0.04 fF/um2); route to the pad ~50 fF on out; ~2 fF on
* the latch nodes
Cbpn outn vss 40f
Cwn outn vss 50f
Cwgn gn vss 2f
Cwgbn gbn vss 2f

.ends hbridge
