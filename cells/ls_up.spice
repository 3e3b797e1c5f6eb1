* ls_up: logic rail (vlogic) -> cell domain (vbat) level shifter, gated by ok.
*   in     logic-rail signal from a sky130_fd_sc_hd cell output
*   ok     VBAT-level enable from vlogic_ok (high = logic rail proven)
*   out    = in AND ok, full swing 0..vbat
*   outb   = NOT out, full swing 0..vbat
* While ok is low, out = 0 and outb = vbat whatever the latch held, so that
* lines whose safe state is "on" are taken from outb.
*
* The outputs are the latch nodes: one VBAT stage from in to the first output
* edge, one more to the second, no internal latch and no gating gates.
* - outb is pulled down by a stack for in AND ok (enable, cascode, input), out
*   by a stack for inb (cascode, input).
* - Each output is pulled up by two PMOS in series: one gated by the other
*   output (cross-coupled latch) and one gated by the logic-rail input of the
*   stack on the same output (in for outb, inb for out). When the stack turns
*   on, its logic input is at vlogic, so that series PMOS is left with only
*   Vsg = vbat - vlogic (0.7-1.7 V) and the stack overpowers it: the latch
*   flips with little fight, while the same PMOS is fully on (Vsg = vbat)
*   when that output has to rise. The pull-ups can thus drive 200 fF and the
*   shifter still resolves near 1.1 V of logic rail (benches/blk_vok_ramp.sp).
* - ok low opens the outb stack and turns Pk on (outb to vbat); Nk, gated by
*   outb, then takes out to 0.
* Each input NMOS has a cascode NMOS above it whose gate is on vlogic: the
* node between them never rises above vlogic - Vt, so the 0..vbat swing of
* the outputs cannot kick a logic-rail node through Cgd. The series PMOS
* gated by in or inb sits next to vbat: its drain (x1, x2) does not swing
* rail to rail, but it dips as the latch flips (the falling output drains
* it through Pf1/Pf2 before the other output rises: about 1.3 V for 0.5 ns
* at the fast corner in the whole driver), and its Cgd then kicks the
* logic node by up to a few tens of mV (doc/failures.md 62).
* Logic rail absent: every stack is off, in = inb = 0, ok = 0: Pk holds outb
* at vbat, Nk holds out at 0 (the safe state). Cell supply absent: no path
* from a logic node into vbat (the series PMOS has its gate, not a junction,
* on the logic node).
* No static current: every path is CMOS, the latch holds with one side off.
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um (one contacted
* diffusion each side).
.subckt ls_up in ok out outb vlogic vbat vss

* complement of the input on the logic rail (kit cell: A VGND VNB VPB VPWR Y)
Xinv in vss vss vlogic vlogic inb sky130_fd_sc_hd__inv_1

* outb stack: enable (gate ok, Vgs = vbat), cascode and input (Vgs =
* vlogic). W=10: pulls the 200 fF output down in ~1 ns at 1.62 V of logic
* rail, and beats the series PMOS pair (Vsg = vbat - vlogic on the lower one)
* down to ~1.15 V of logic rail at the slow and fast corners.
XNe outb ok ea vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNc1 ea vlogic ma vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNi1 ma in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* out stack: cascode and input, same sizes
XNc2 out vlogic mb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNi2 mb inb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* pull-ups: W=3 L=0.5 each, two in series (~W=1.5): ~150 uA at Vsg 2.7 V
* (slow), a ~2-3 ns rise of 200 fF; with the lower one at Vsg = vbat - vlogic
* they stay well below the stack's current while it flips the latch.
XPs1 x1 in vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPf1 outb out x1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPs2 x2 inb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPf2 out outb x2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* safe state. Pk: ok low -> outb to vbat (W=1: 200 fF in ~10 ns; ok moves
* only at power-up and power-down, and the outb stack is open while ok is
* low). Nk: outb high -> out to 0 (W=1: also needed while ok is low and in is
* high, when nothing else pulls out down).
XPk outb ok vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk out outb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire loads: none inside. ea, ma, mb, x1 and x2 are diffusions shared by the
* two devices of a series pair; the routes of in, ok, out and outb belong to
* the nets outside (their loads are the benches' and the top level's).
.ends ls_up
