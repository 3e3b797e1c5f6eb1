* ls_up: logic rail (vlogic) -> cell domain (vbat) level shifter, gated by ok.
*   in     logic-rail signal from a sky130_fd_sc_hd cell output
*   ok     VBAT-level enable from vlogic_ok (high = logic rail proven)
*   out    = in AND ok, full swing 0..vbat
*   outb   = NOT out, full swing 0..vbat
* While ok is low, out = 0 and outb = vbat whatever the latch holds, so that
* lines whose safe state is "on" are taken from outb.
* Ratioed cross-coupled latch on vbat: strong input NMOS stacks against weak
* PMOS, so that it resolves down to about 1 V of logic rail at slow -40 C
* (benches/blk_vok_ramp.sp prints the lowest working vlogic at each corner).
* Each input NMOS has a cascode NMOS above it whose gate is on vlogic: the
* node between them never rises above vlogic - Vt, so the latch swing
* (0..vbat) cannot kick a logic-rail node through Cgd.
* No static current: every path is CMOS, the latch holds with one side off.
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (one contacted
* diffusion each side).
.subckt ls_up in ok out outb vlogic vbat vss

* complement of the input on the logic rail (kit cell: A VGND VNB VPB VPWR Y)
Xinv in vss vss vlogic vlogic inb sky130_fd_sc_hd__inv_1

* input stacks. W=6 L=0.5 each: the stack (half of one W=6) carries about
* 30 uA at vlogic 1.1 V slow -40 C against ~20 uA of the latch PMOS, and
* ~200 uA at 1.62 V, so the latch flips in ~1 ns at the logic rail's low end.
XNc1 na vlogic ma vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNi1 ma in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNc2 nb vlogic mb vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNi2 mb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58

* latch PMOS: minimum width, L=1: weak (~25 uA at Vsg 3 V, tt) so the stacks
* win at low vlogic, yet strong enough to pull the ~15 fF latch node up in ~2 ns.
XP1 na nb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2 nb na vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* nb = in at VBAT level, na = not in

* okb = not ok (small inverter: ok moves only at power-up)
XPo okb ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNo okb ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* g1 = NAND(nb, ok): series NMOS W=2 (two in series ~ one W=1), PMOS W=1.5
* each; sized to drive the output inverter's ~15 fF in < 1 ns.
XPa1 g1 nb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XPa2 g1 ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=0.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XNa1 g1 nb sa vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa2 sa ok vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* g2 = NOR(na, okb): series PMOS W=3 each (two in series ~ one W=1.5), NMOS W=1
XPb1 sb na vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPb2 g2 okb sb vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNb1 g2 na vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb2 g2 okb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output inverters: 200 fF with ~2 ns edges needs ~250 uA: NMOS W=3
* (~80 uA/um at Vgs 2.7 V, slow), PMOS W=6 (~100 uA/um at Vsg 2.7 V, slow).
XPout out g1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNout out g1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPoutb outb g2 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNoutb outb g2 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* wire loads (estimate: ~10 um of metal 1 at ~0.1 fF/um per internal node)
Cwna na vss 1f
Cwnb nb vss 1f
Cwg1 g1 vss 1f
Cwg2 g2 vss 1f
.ends ls_up
