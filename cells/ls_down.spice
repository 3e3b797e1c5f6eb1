* ls_down: cell domain (vbat) -> logic rail (vlogic) level shifter.
*   in     VBAT-level signal (0..vbat)
*   out    same polarity on the logic rail, through a sky130_fd_sc_hd__buf_1
*   vbat   supply of the first inverter
* Two g5v0d10v5 inverters: the first on vbat restores the input edge; the
* second runs from vlogic (its PMOS n-well on vlogic) and takes a 0..vbat gate,
* so its output swings 0..vlogic. Only this 0..vlogic node reaches the kit
* buffer: no 1.8 V gate ever sees vbat. No static current once the input sits
* at a rail (the second PMOS has its gate at vbat >= its source when off).
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.
.subckt ls_down in out vlogic vbat vss

* stage 1 on vbat, ib = not in. Minimum width, L=1: a deliberately slow
* (~1 ns) edge on ib, so that stage 2 follows it without a kick on x.
XP1 ib in vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XN1 ib in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* stage 2 on vlogic, x = in at logic level. The PMOS only gets Vsg = vlogic
* (1.62 V at slow -40 C, ~0.5 V of overdrive): W=2 gives ~50 uA, a ~0.2 ns
* edge into the kit buffer's ~3 fF input. The NMOS gets Vgs = vbat: W=0.5.
XP2 x ib vlogic vlogic sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XN2 x ib vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58

* hold-down capacitance on x: while ib rises, P2 turns off (ib > vlogic-|Vtp|)
* before N2 turns on (ib > Vtn), and x floats; the Cgd of P2 and N2 (~1 fF)
* would then lift x ~0.1 V above vlogic (seen at slow). An NMOS gate of
* W=4 L=2 (~24 fF in inversion while x is high) with the slow ib edge
* keeps x within ~30 mV of vlogic at slow and ~8 mV at fast (blk_ls_down,
* x_max_v).
XCx vss x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* kit buffer on the logic rail (A VGND VNB VPB VPWR X)
Xbuf x vss vss vlogic vlogic out sky130_fd_sc_hd__buf_1

* wire loads (estimate: ~10 um of metal 1 at ~0.1 fF/um)
Cwib ib vss 1f
Cwx x vss 1f
.ends ls_down
