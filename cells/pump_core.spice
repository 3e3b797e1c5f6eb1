* pump_core: switch array, floating gate drivers, flying capacitors and precharge switch of the
* Agalume 1x/2x/3x series-parallel charge pump (SKY130, g5v0d10v5 devices, cap_mim_m3_1).
*
* Ports (doc/blocks.md, "Pump switch map"); inputs are VBAT-level lines, active high = switch on:
*   c_top   A1 and B1 tops to vbat              (group 1, phase 1)
*   c_bot   A and B bottoms to vss              (group 1, phase 1 and safe state)
*   c_pre   vbat -> vdc precharge, ~100-170 uA; off, it blocks either way at any vdc (group 1)
*   t_abot  A bottom to vbat                    (group 2: 2x, 3x)
*   t_avdc  A1 top to vdc                       (group 2: 2x)
*   t_abb   A1 top to B bottom                  (group 2: 3x)
*   t_bbot  B bottom to vss                     (group 2: 1x)
*   t_bvdc  B1 top to vdc                       (group 2: 1x, 3x)
*   par     A2+A3 top to A1 top, B2+B3 top to B1 top (3x, both phases)
*   ack1    out, VBAT-level: high while c_bot, c_top or c_pre is on (falls ~40 ns after the last)
*   ack2    out, VBAT-level: high while any t_* line is on (falls ~40 ns after the last)
*   vdc     pump output (reservoir), 0..7.5 V
*   vbat    cell supply 2.7..3.3 V;  vss ground
*
* Circuit, in short:
* - Flying caps: six 20 pF cap_mim_m3_1 units (100 x 100 um). A = A1 (top at1) + A2,A3 (top at23),
*   bottoms joined at ab; B = B1 (bt1) + B2,B3 (bt23), bottoms at bb.
* - No node is left to float in any state. The unit that a mode does not use is held across the
*   cell supply through its phase-1 switches during phase 2 (A in 1x: its top to vbat and bottom
*   to vss while t_bbot is on; B in 2x likewise while t_avdc is on). In the safe state (c_bot on,
*   c_top off: reset, or logic rail not proven) the tops are also tied to vbat, so every unit
*   sits across the cell supply as after a phase 1 instead of floating. The switch map seen at
*   the ports is unchanged: none of these extra closures meets a group-2 switch of the same unit.
* - Bottom switches (c_bot, t_bbot: NMOS; t_abot: PMOS from vbat) and the precharge PMOS are
*   ground-referenced and driven straight from the input buffers.
* - Top switches are PMOS. Each top has a floating driver domain [lo, hi]: hi = max(vbat, top) from a
*   max-selector (also the n-well of the switches on that top), lo = hi - vbat held by a 3 pF MIM
*   bootstrap from hi. The bootstrap is refreshed by an NMOS from lo to vss while the top is tied
*   to vbat (refresh window: ~80 ns after the top's vbat command rises, until it falls), so it
*   never hangs across a flying cap and a reversed or nearly empty flying cap (start-up, bottom
*   of a mode) does not starve the drivers. The refresh NMOS works from vss, not from vbat
*   through a diode: a diode would leave lo one forward drop above vss.
*   Domain A (hi = mca, lo = la) drives c_top(A1), t_abb, t_avdc, par(A); domain B (mcb, lb)
*   drives c_top(B1), t_bvdc, par(B). A switch is on with its gate at lo (|Vgs| = vbat) and off
*   with its gate at hi.
* - Commands enter a domain as set and reset of a latch in the domain. Static set and reset
*   (while the domain sits at ground: refresh window, lo = vss) pull one node of a pc_latch to
*   vss through a 0.42/2 NMOS of the ground domain. The ~25 ns windows (pc_win) at the edges of
*   a transfer line, where the domain may be lifted, use a pc_latchw: the 0.42/4 NMOS pulls an
*   input node of the latch toward vss, which turns on a PMOS that drives q or qb to hi. No
*   static current flows once a latch has flipped. Each latch node carries ~50 fF and is raised
*   by its own latch only through a 0.42/8 PMOS, so that a latch cannot change state within one
*   short time step of the simulator (doc/failures.md 63, 66).
* - Switches to vdc (t_avdc, t_bvdc) and par(A) have a second terminal that can stand above their
*   domain (vdc up to 7.5 V while the top is at vbat; at23 above at1 in 2x): each has its own
*   max-selector n-well, a pull-up from w = max(hi, other terminal) gated by hi (holds the gate
*   at the other terminal while it stands above hi), a hold to hi gated by the other terminal,
*   opened while the switch is on, and a pull-up to hi through a PMOS whose gate is pulled down
*   only inside a short window decoded from static levels (for t_avdc/t_bvdc: from the fall of
*   the transfer line until the top's vbat switch is commanded on again, where the top still
*   sits at vdc; for par: 0.1 us after A1's top has been at vbat for the refresh delay). That
*   PMOS's gate is held at or above lo - Vth by a substrate NMOS with gate and drain on lo (a
*   channel, not a junction: the clamp of pc_latchw). The on-level comes through an NMOS in
*   the domain's p-well, which withstands the gate at vdc.
* - t_bvdc has a series NMOS pair (bodies at vss) that conducts in 1x (t_bvdc and not par), where
*   vdc (0.9..2.5 V) is too low for the PMOS alone; the vbat-gated NMOS next to vdc keeps the
*   stack within its gate rating when vdc is high.
* - Precharge: a PMOS from vbat (saturated, ~140-170 uA at vdc = 0) to a node x, then an NMOS on
*   the substrate in parallel with a PMOS whose n-well is vdc, from x to vdc. Off, each of the
*   three has its own off-level (vbat; vss; vdc through a resistor, with x held at vss), so the
*   path blocks vdc -> vbat at any vdc from 0 to 7.5 V with no dead zone about vbat; no
*   junction of it conducts forward while on (x - vdc is the pair's on-drop).
* - Break-before-make: every driver turns off through its strong device and on through a weak
*   one; ack1/ack2 fall only ~40 ns after their lines fall (slow series-PMOS NOR), so a controller
*   that waits for the other group's ack low keeps the switches apart by the ack delay plus its
*   own latency.
* - Wells: each domain's p-well (lo) sits in a deep n-well (hi); both junctions (p-well to deep
*   n-well, deep n-well to substrate) and the n-well to substrate junctions of the selector wells
*   are modelled with estimated areas by the kit's diode_pw2nd_11v0 (a p-well to n-type
*   junction rated 11 V). The kit's parasitic models for these junctions (diode_pw2dn,
*   diode_ps2dn) are not used: on a node held by capacitance alone (a bootstrap rail, a selector
*   well between its two terminals) they drive ngspice to sub-ns steps (a 3 pF MIM and one
*   reverse-biased diode on a 3 V pulse: 2.1 million time points in 20 us, 3 thousand with
*   diode_pw2nd_11v0).
* - No p+/n-well diode is in the circuit (one conducting forward would be a substrate PNP
*   emitter). Every diode_pw2nd_11v0 (well junctions, reverse biased in operation) is given
*   rs_int=0, as the kit's own ESD diodes pass it: the default series resistance (a fraction of
*   a pOhm after area scaling) only adds an internal node, which collapsed ngspice's step to
*   1e-18 s on an earlier precharge diode (doc/failures.md 19).
*
* Sizes: on-resistance from the own sweep of this block (W = 10 um, L = 0.5 um, Vds = 50 mV;
* the doc/tables gm/ID tables did not exist when these were chosen): NMOS 230 Ohm at Vgs 3.0 V,
* tt (2.3 kOhm.um), 3.2 kOhm.um at Vgs 2.7 V fast/125 C; PMOS 750 Ohm at Vgs -3.0 V, tt
* (7.5 kOhm.um), 9.8 kOhm.um at -2.7 V fast/125 C, 10.5 kOhm.um at -2.1 V slow/-40 C.
* Target: the 3x series path (30 pF) settles within 1 us: tau <= 0.2 us, <= 6.7 kOhm in series.
* Junction areas: one finger, ad = as = 0.29 um * W, pd = ps = 2 W + 0.58 um.
* Assumptions on the controller: c_top is on only together with c_bot (phase 1); a mode change
* (par) happens at a phase boundary.

* ------------------------------------------------------------------ local helper cells
* 5 V inverter; PMOS body on vp, NMOS body on vn (a floating domain passes its hi and lo).
.subckt pc_inv a y vp vn wn=1 wp=2 lnm=0.5 lpm=0.5
XN y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w={wn} l={lnm} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
XP y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w={wp} l={lpm} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends pc_inv

* 5 V NAND2/NAND3 and NOR2/NOR3 on the cell supply (small logic of the ground domain)
.subckt pc_nand2 a b y vp vn
XPa y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb y b vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNa y a n1 vn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb n1 b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pc_nand2

.subckt pc_nand3 a b c y vp vn
XPa y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb y b vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPc y c vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNa y a n1 vn sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNb n1 b n2 vn sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XNc n2 c vn vn sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends pc_nand3

.subckt pc_nor2 a b y vp vn
XPa n1 a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb y b n1 vp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNb y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pc_nor2

.subckt pc_nor3 a b c y vp vn
XPa n1 a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPb n2 b n1 vp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPc y c n2 vp sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNa y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNb y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNc y c vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pc_nor3

* SR latch of two NOR2 (ground domain): s sets qs high, r resets it; qn = not qs while s, r low
.subckt pc_sr s r qs qn vp vn
XG1 s qs qn vp vn pc_nor2
XG2 r qn qs vp vn pc_nor2
.ends pc_sr

* Latch of a floating domain [lo, hi]: q high = switch on. Static set pulls qb, static reset
* pulls q to vss through an outside NMOS (>= 0.42/2, ~37 uA, doc/tables gmid) while the domain
* sits at ground; the PMOS (0.42/8, 2-4 uA) lose that fight, the NMOS (0.42/1) hold the low
* side. NMOS bodies at lo (p-well in deep n-well), PMOS at hi.
.subckt pc_latch q qb hi lo
XP1 q qb hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 q qb lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 qb q hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 qb q lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ PMOS 0.42/8 (4.4-9.5 uA/um at |Vgs| 2.7-3.3 V, doc/tables gmid): the latch can raise a
*   node only slowly by itself, which, with the capacitors below, keeps it from changing state
*   inside one short time step; every change of state is driven from outside
XCq q hi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCqb qb hi sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ^ ~50 fF on each node (against ~5 fF of gates and junctions), bottom plate on hi, so that a
*   lift of the domain carries both nodes along. A 0.42/8 PMOS (2-4 uA) then needs > 15 ns to
*   raise a node by the ~1.2 V that a change of state takes, so no solution of a time step of a
*   few ns has the latch in the other state: with ~5 fF and 0.42/4 PMOS a flip fitted into one
*   4 ns step, and the whole-driver solver options took such flips (doc/failures.md 63, 66).
*   Cost: each change of state moves ~50 fF x vbat from hi to lo (~0.05 V of the 3 pF
*   bootstrap), and a static set turns its switch on ~20-60 ns after its input (slow to fast).
.ends pc_latch

* Latch of a floating domain set and reset inside ~25 ns windows (~17 ns at tt), where the
* domain may be lifted: pc_latch alone would need tens of ns to flip through its 0.42/8 PMOS.
* The outside 0.42/4 NMOS pulls s (set) or r (reset) toward vss; s or r turns on a 4/0.5 PMOS
* that drives q or qb to hi, so the latch flips within a few ns and no latch node is pulled
* below lo from outside. sub: the substrate (vss), body of the clamps.
.subckt pc_latchw q qb s r hi lo sub
XL q qb hi lo pc_latch
XPs q s hi hi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPr qb r hi hi sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ 365-477 uA at |Vgs| = vbat against 64-68 uA of the 0.42/1 latch NMOS (doc/tables gmid at
*   each corner's vbat): > 5x; the latch then flips in 3-6 ns
XPks s lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkr r lo hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ keepers: hold s and r at hi (2-3 uA at |Vgs| = vbat) so that XPs and XPr stay off; the
*   outside NMOS (17-21 uA) overrides them inside its window only, so no static current flows
XNcs lo lo s sub sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNcr lo lo r sub sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ clamps by a channel, not a junction: a substrate NMOS with gate and drain on lo conducts
*   once s or r falls one threshold under lo, so in a lifted domain XPs and XPr see |Vgs| and
*   |Vgb| of at most (hi - lo) + Vth; the window's current comes from lo. Off (Vgs = 0) while s
*   and r rest at hi. Its threshold carries the body effect of s itself, ~1-2.5 V over the
*   substrate, not that of the whole domain: a PMOS clamp has its body at hi, vbat over its
*   source lo, and with a 3.3 V cell at slow, -40 C stopped r 2 V under lo (XPr 5.40 V,
*   doc/failures.md 68). Gate to body = lo, at most vdc - vbat (4.78 V in blk_pump_3x, 2.7 V
*   cell); drain to body up to 7.5 V. 4 um: ~5 uA/um at the window's 17-21 uA, near threshold
.ends pc_latchw

* Edge windows of a line (ground domain, static logic): d follows a ~25 ns late (tt; ~15-40 ns
* over corners) on both edges: an inverter with 0.42/8 devices both ways (~2-4 uA) moves
* 50 fF; then ws = a and not d (the first ~25 ns after a rises), wr = not a and d (after it
* falls). Full-swing logic levels: their width does not depend on the line's edge rate.
.subckt pc_win a ab ws wr vp vn
XI1 a d1 vp vn pc_inv wn=0.42 wp=0.42 lnm=8 lpm=8
XC d1 vn sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XI2 d1 d vp vn pc_inv wn=1 wp=2
XI3 d db vp vn pc_inv wn=1 wp=2
XGs ab d ws vp vn pc_nor2
XGr a db wr vp vn pc_nor2
.ends pc_win

* Delay of a rising edge (ground domain): y rises ~80 ns (tt) after a rises, falls ~2 ns
* after a falls; yb = not y. A 0.42/8 PMOS (~2-4 uA) charges 0.16 pF, a 2 um NMOS empties it.
.subckt pc_dly a y yb vp vn
XI1 a d1 vp vn pc_inv wn=1 wp=1
XI2 d1 d2 vp vn pc_inv wn=2 wp=0.42 lpm=8
XC d2 vn sky130_fd_pr__cap_mim_m3_1 w=9 l=9
XI3 d2 yb vp vn pc_inv wn=1 wp=2
XI4 yb y vp vn pc_inv wn=1 wp=2
.ends pc_dly

* ------------------------------------------------------------------ the block
.subckt pump_core c_top c_bot c_pre t_abot t_avdc t_abb t_bbot t_bvdc par ack1 ack2 vdc vbat vss

* ---- input buffers (first stage 0.42/0.84: ~3 fF of gate per input line)
XIct1 c_top ctop_b vbat vss pc_inv wn=0.42 wp=0.84
XIct2 ctop_b ctop_i vbat vss pc_inv wn=1 wp=2
XIcb1 c_bot cbot_b vbat vss pc_inv wn=0.42 wp=0.84
XIcb2 cbot_b cbot_i vbat vss pc_inv wn=1 wp=2
XIcp1 c_pre cpre_b vbat vss pc_inv wn=0.42 wp=0.84
XIcp2 cpre_b cpre_i vbat vss pc_inv wn=1 wp=2
XIab1 t_abot tabot_b vbat vss pc_inv wn=0.42 wp=0.84
XIab2 tabot_b tabot_i vbat vss pc_inv wn=1 wp=2
XIav1 t_avdc tav_b vbat vss pc_inv wn=0.42 wp=0.84
XIav2 tav_b tav_i vbat vss pc_inv wn=1 wp=2
XIaa1 t_abb tab_b vbat vss pc_inv wn=0.42 wp=0.84
XIaa2 tab_b tab_i vbat vss pc_inv wn=1 wp=2
XIbb1 t_bbot tbbot_b vbat vss pc_inv wn=0.42 wp=0.84
XIbb2 tbbot_b tbbot_i vbat vss pc_inv wn=1 wp=2
XIbv1 t_bvdc tbv_b vbat vss pc_inv wn=0.42 wp=0.84
XIbv2 tbv_b tbv_i vbat vss pc_inv wn=1 wp=2
XIpa1 par par_b vbat vss pc_inv wn=0.42 wp=0.84
XIpa2 par_b par_i vbat vss pc_inv wn=1 wp=2

* ---- decoded commands (static logic of the ground domain)
* safe state: c_bot on, c_top off
XGsf cbot_i ctop_b fsafe_n vbat vss pc_nand2
* tops to vbat: topA = c_top or safe or t_bbot (A idle in 1x); topB = c_top or safe or t_avdc
* (B idle in 2x)
XGta ctop_b fsafe_n tbbot_b topa vbat vss pc_nand3
XIta topa topa_n vbat vss pc_inv wn=1 wp=2
XGtb ctop_b fsafe_n tav_b topb vbat vss pc_nand3
XItb topb topb_n vbat vss pc_inv wn=1 wp=2
* bottoms to vss: A = c_bot or t_bbot; B = c_bot or t_bbot or t_avdc (inverted for the drivers)
XGba cbot_i tbbot_i bota_n vbat vss pc_nor2
XGbb cbot_i tbbot_i tav_i botb_n vbat vss pc_nor3
* refresh windows: the top's vbat command on for ~80 ns (the bottom switch, commanded with it,
* has taken the bottom to vss: the top is then at or below vbat), until it is released. The domain then sits at ground
* (hi = vbat, lo = vss), so the latches of that domain are forced statically, without current.
XDra topa rfra rfra_b vbat vss pc_dly
XDrb topb rfrb rfrb_b vbat vss pc_dly
* A domain is lifted by t_abot (2x, 3x); from the fall of its top's vbat command until t_abot
* it still sits at ground: tla/tlb remember "t_abot since the last top command"
XSla tabot_i topa tla tla_n vbat vss pc_sr
XSlb tabot_i topb tlb tlb_n vbat vss pc_sr
XGrca topa tla rst_cta vbat vss pc_nor2
XGrcb topb tlb rst_ctb vbat vss pc_nor2
* ^ c_top(A1)/(B1) reset: top command off and the domain not lifted since (static, at ground)
* set/reset windows (~25 ns) of the transfer lines, for the edges where a domain may be lifted
XWab tab_i tab_b set_ab rw_ab vbat vss pc_win
XWav tav_i tav_b set_av rw_av vbat vss pc_win
XWbv tbv_i tbv_b set_bv rw_bv vbat vss pc_win
* par: set and reset while the domain sits at ground (static), and a ~0.1 us window for the
* gate pull-up of par(A), once after par went off (or the safe state came), with A1's top at vbat
XGspa par_b rfra_b set_pa vbat vss pc_nor2
XGpy par_i rfra_b rst_pa vbat vss pc_nor2
XIpy rst_pa rst_pa_b vbat vss pc_inv wn=1 wp=2
XGpq par_b fsafe_n paqs vbat vss pc_nand2
XSpq paqs pad2 paq paq_n vbat vss pc_sr
* ^ paq: par has been on (or the safe state came) since the last par(A) window
XGpw rst_pa_b paq_n pwy vbat vss pc_nor2
XIpw pwy pwy_b vbat vss pc_inv wn=1 wp=2
XIpd1 pwy pad1 vbat vss pc_inv wn=0.42 lnm=8 wp=2
* ^ 0.42/8 NMOS (~2-4 uA) empties 0.2 pF in ~0.1 us; 2 um PMOS refills it in a few ns
XCpd pad1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XIpd2 pad1 pad2 vbat vss pc_inv wn=1 wp=2
XGwpa pwy_b pad2 win_pa vbat vss pc_nor2
XGspb par_b rfrb_b set_pb vbat vss pc_nor2
XGrpb par_i rfrb_b rst_pb vbat vss pc_nor2

* ---- ground-referenced switches
* bottoms to vss: gate rises through a weak PMOS (0.42/2, slow on), falls through a 2 um NMOS
XIcga bota_n g_cba vbat vss pc_inv wn=2 wp=0.42 lpm=2
XMcba ab g_cba vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ A bottoms (60 pF) to vss: ~0.5 kOhm at 2.7 V gate (3.2 kOhm.um hot); drain up to vbat
XIcgb botb_n g_cbb vbat vss pc_inv wn=2 wp=0.42 lpm=2
XMcbb bb g_cbb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ B bottoms (60 pF) to vss in phase 1, in the 1x transfer (in series with t_bvdc) and in 2x;
*   ~0.5 kOhm; drain up to 2*vbat = 6.6 V
* t_abot: gate falls through a weak NMOS (0.42/2, slow on), rises through a 4 um PMOS (fast off)
XIabg tabot_i g_ab vbat vss pc_inv wn=0.42 lnm=2 wp=4
XMabot ab g_ab vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ A bottom to vbat: carries the whole 3x series current; ~0.5 kOhm (9.8 kOhm.um hot)
* c_pre: vbat -> x -> vdc. XMpre (PMOS, well vbat) sets the current; from x to vdc an NMOS on
* the substrate (XNpre2, conducts while vdc is low) in parallel with a PMOS whose n-well is vdc
* itself (XPpre2, conducts once vdc is above its threshold). Off, each of the three blocks by its
* own gate, at any vdc from 0 to 7.5 V and with no dead zone around vbat: XMpre's gate at vbat
* (source vbat), XNpre2's at vss (body vss, vdc and x both >= 0), XPpre2's gate pulled to vdc by
* XRpre2 with its well also at vdc (Vgs = 0 with vdc its higher terminal, x held at vss by
* XNpre). No junction of the path is forward: x <= vbat (XMpre's drain in the vbat well) and, while
* on, x - vdc is the drop of the XNpre2 || XPpre2 pair (XPpre2's x-side p+ in the vdc well).
XIcpg cpre_i g_pre vbat vss pc_inv wn=0.42 lnm=2 wp=2
XMpre x_pre g_pre vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ^ W/L 3/1 at |Vgs| = vbat, saturated (doc/tables gmid, pfet L 1, |Vds| 1.5 V): 46 uA/um at
*   2.7 V slow, 54 at 3.0 V tt, 57 at 3.3 V fast: ~140-170 uA at vdc = 0, ~100 uA near
*   0.7 vbat (triode): 0.7 vbat into 810 pF in ~13 us, under two pump periods. Run:
*   blk_pump_start (schematic) pre_ua 125 / 170 / 214 uA over the first 4.85 us at slow / tt /
*   fast, 0.7 vbat reached 13.6 / 11.2 / 9.9 us after c_pre first rose
XNpre2 x_pre cpre_i vdc vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ on at vdc below ~1.2 V (gate vbat; doc/tables gmid nfet L 0.5: ~240 uA/um saturated at
*   Vgs 2.7 V slow, about half at L 1); off with its gate at vss for any vdc (drain up to
*   7.5 V, Vgs <= 0). L 1, not 0.5: its off-state leakage at vdc 7.4 V, 125 C is the larger part
*   of what this path adds (blk_pump_step at fast, schematic: leak_mv 9.13 with L 1, 10.51 with
*   L 0.5, 8.28 with the earlier PMOS and diode path, over 50 us on 810 pF)
XPpre2 x_pre g_pre2 vdc vdc sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ on at vdc above ~1 V (gate at vss, |Vgs| = x ~ vdc, well at vdc: no body effect); W 20
*   keeps x - vdc (its x-side junction) under ~0.2 V at ~140 uA where XNpre2 fades (vdc
*   1.0-1.4 V at slow: |Vgs| 1.5-1.9 V, 10-33 uA/um saturated, doc/tables); |Vgb| = vdc < 2.4 V
XNpre3 g_pre2 cpre_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ XPpre2's gate to vss while c_pre is on (drain up to vdc = 7.5 V when off)
XRpre2 vdc g_pre2 vss sky130_fd_pr__res_high_po w=0.35 l=220
* ^ ~200 kOhm: XPpre2's gate at vdc when off (no current then); ~10 uA from vdc while on;
*   off in ~10 ns (~40 fF of gate and resistor)
XDnpre vss vdc sky130_fd_pr__diode_pw2nd_11v0 area=100 perim=50 rs_int=0
* ^ XPpre2's n-well (~20 x 5 um) to substrate
XNpre x_pre cpre_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ holds x at vss while c_pre is off (weak: ~20 uA, so the ~10 ns in which XPpre2 turns off
*   draws no charge worth counting from vdc)

* ---- 1x assist of t_bvdc: NMOS pair, bodies at vss
XIbvn tbv_b par_i g_bvn vbat vss pc_nor2
* ^ g_bvn = t_bvdc and not par: rises through two series 2 um PMOS, falls through 0.5 um NMOS
XNbva bt1 g_bvn nbvm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ conducts in 1x with vdc 0.9..2 V (body effect lifts vth to ~1.1 V): ~1 kOhm each at 0.9 V
XNbvc nbvm vbat vdc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ gate at vbat: nbvm stays <= vbat - vth, so with vdc or bt1 at 7-10 V no gate sees over 5 V

* ================================================================== domain A (A1 top)
* hi: mca = max(vbat, at1); the two selectors see |at1 - vbat| <= vbat at their gates
XPsa1 mca at1 vbat mca sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsa2 mca vbat at1 mca sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsa3 mca g_cta vbat mca sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ ties mca to vbat while c_top(A1) is on: at1 = vbat leaves both selectors at |Vgs| ~ 0, so
*   without it mca floats ~0.1-0.4 V low and the bootstrap is refreshed short. Gate = the switch
*   gate: off (Vgs = 0) whenever the switch is off.
* lo: la = mca - vbat on a 3 pF bootstrap (3 switch gates of ~30 fF each move it < 0.1 V)
XCla mca la sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCma mca at1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ^ 1 pF from mca to at1: steadies mca while at1 passes vbat (both selectors near |Vgs| = 0);
*   sees at most vbat - at1 (< 5 V), ~0 V in operation.
XNra la rfra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ refresh: la to vss while rfra (at1 = vbat then); drain up to vbat when at1 = 2 vbat
* domain wells: p-well (la) ~20 x 15 um in a deep n-well (mca) ~30 x 25 um over the substrate
XDpwa la mca sky130_fd_pr__diode_pw2nd_11v0 area=300 perim=70 rs_int=0
XDdna vss mca sky130_fd_pr__diode_pw2nd_11v0 area=750 perim=110 rs_int=0
Cwmca mca vss 40f
* ^ wire load: mca runs to 4 switch wells and the domain (~400 um of metal2 at ~0.1 fF/um)

* -- c_top, A1: level shifter, driver (4 um PMOS to mca: fast off; 0.42/1 NMOS to la: slower
*    on), switch
XLcta q_cta qb_cta mca la pc_latch
XNcta1 qb_cta rfra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcta2 q_cta rst_cta vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ set by the refresh window, reset before t_abot lifts the domain: both at ground (lo = vss).
*   Reset W=1 L=1 (~160 uA): q_cta (~60 fF) falls in ~1 ns, so c_top turns off as fast as with
*   the former 5 fF node; at ground no current flows once the latch has flipped
XDcta q_cta g_cta mca la pc_inv wn=0.42 lnm=1 wp=4
XMcta at1 g_cta vbat mca sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ A1 top to vbat: ~1 kOhm; charges 60 pF (with par) in phase 1 with c_bot: tau ~ 0.1 us

* -- t_abb: A1 top to B bottom (bb <= mca always, so the domain's hi is its off-level and well)
XLab q_ab qb_ab s_ab r_ab mca la vss pc_latchw
XNab1 s_ab set_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNab2 r_ab rw_ab vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNab3 q_ab rfra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ set and reset (through s_ab, r_ab) in the 25 ns windows of t_abb; also reset statically, on
*   q_ab, in the refresh window. The window NMOS are 0.42/4 (17-21 uA): they pull only an input
*   node (~15 fF) against its 2-3 uA keeper, and in a lifted domain their current comes from lo
*   through the clamp (about half the former 0.42/2 pull-down's)
XDab q_ab g_abb mca la pc_inv wn=0.42 lnm=1 wp=4
XMabb at1 g_abb bb mca sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ in the 3x series path: ~0.5 kOhm

* -- t_avdc: A1 top to vdc; own well m_av = max(at1, vdc). XPav2, which takes m_av to vdc, has its
*    gate on the domain's top mca, not on at1: when a 3x transfer ends and the bottom falls, at1
*    sits at (vdc - vbat)/2, so vdc - at1 = (vdc + vbat)/2 reached 5.17 V (doc/failures.md 64);
*    mca stays within 0.8 V of at1 and within 4.5 V of vdc, so XPav2 still conducts when vdc
*    is the higher and stays near Vgs = 0 (|Vgs| < 0.7 V) when at1 is the higher
XPav1 m_av vdc at1 m_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPav2 m_av mca vdc m_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwav1 w_av vdc mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwav2 w_av mca vdc w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_av = max(mca, vdc): n-well of the gate-drive PMOS below, which touch both mca and the gate
*   (the switch itself keeps m_av, which can sit below mca in 1x/2x and would forward-bias them)
XPkav1 w_av g_av mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkav2 m_av g_av vdc m_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ keepers, on with the switch (gate g_av at la): in a 2x transfer at1 = vdc and mca = at1, so
*   both selectors above see Vgs = 0 and their wells float; leakage then takes them below their
*   p+ (a forward junction) and pdg_av, which rests at w_av, turns XPavd on against the on-drive,
*   charging la (doc/failures.md 61). Each keeper ties its well to the input it equals while the
*   switch is on, so it carries leakage only (hence the smallest device); off, its gate
*   stands at mca or vdc.
XDnav vss m_av sky130_fd_pr__diode_pw2nd_11v0 area=150 perim=50 rs_int=0
XDnwav vss w_av sky130_fd_pr__diode_pw2nd_11v0 area=60 perim=32 rs_int=0
* ^ n-well to substrate of the two selector wells (~15 x 10 um, ~10 x 6 um)
XLav q_av qb_av s_av r_av mca la vss pc_latchw
XNav1 s_av set_av vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNav2 r_av rw_av vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNav3 q_av rfra vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNavd g_av q_av la la sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ on: gate to la (slow, ~30 uA); drain takes the gate at vdc (<= 7.5 V over la)
XPavh1 hav q_av mca mca sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPavh2 g_av vdc hav w_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ static hold at mca while the switch is off and mca > vdc + vth: XPavh1 (gate q_av) opens the
*   path whenever the switch is on, so it never fights XNavd; with the gate at vdc above mca,
*   XPavh2 is off (Vgs = 0) and XPavh1 keeps hav at mca (|Vgs| = vbat). XPavh1 sits in the
*   domain's own well (mca): its gate swings in [la, mca], so |Vgb| stays within the domain
*   (in w_av at vdc 7.2 V it saw 7.8 V, doc/failures.md 55); hav <= mca, since XPavh2 passes
*   only from g_av <= max(mca, vdc) and only while g_av > vdc + |Vth|
XPavu g_av mca w_av w_av sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ holds the gate at vdc (= w_av) while vdc > mca + vth: off-level above the domain; 4 um so
*   that it takes the gate back within a few ns when the top falls at the start of phase 1
XNav4 pdg_av rw_av vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ turn-off window: pulls pdg_av down (~20 uA) while the transfer line is off and the top
*   is not yet back at vbat; drain up to w_av (<= 2 vbat)
XPavd g_av pdg_av mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ off: pull-up to mca while pdg_av is low (the window: at1 ~ vdc, the holds above are both
*   near Vgs = 0 there); its gate rests at w_av (off even when the switch gate stands at vdc)
XRavd w_av pdg_av vss sky130_fd_pr__res_high_po w=0.35 l=220
* ^ ~200 kOhm: returns pdg_av to w_av after the window (~15 uA inside it, ~2 ns after it)
XNcav la la pdg_av vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ clamp as in pc_latchw (substrate NMOS, gate and drain on la): conducts once pdg_av falls one
*   threshold under la, so XPavd sees |Vgs|, |Vgb| <= (mca - la) + Vth inside the window, with
*   the domain lifted to vdc in 2x; 4 um, as XNcbv, for the window's pull-down and XRavd
XMav at1 g_av vdc m_av sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ 2x transfer, in series with t_abot: ~1 kOhm at |Vgs| = vbat, ~1.5 kOhm at the bottom of 2x

* -- par, A side: A2+A3 top (at23) to A1 top; own well m_pa (at23 can stand above mca in 2x)
XPpa1 m_pa at23 at1 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpa2 m_pa at1 at23 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwpa1 w_pa at23 mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwpa2 w_pa mca at23 w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_pa = max(mca, at23): n-well of the gate-drive PMOS
XPkpa1 w_pa g_pa mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkpa2 m_pa g_pa at1 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ keepers as for t_avdc: with par on, at23 = at1 = mca in both phases of 3x, so w_pa and m_pa
*   would float (a 3x transfer at vdc 6.8 V lost 0.9 V of domain A's bootstrap in 3 us that way)
XDnpa vss m_pa sky130_fd_pr__diode_pw2nd_11v0 area=150 perim=50 rs_int=0
XDnwpa vss w_pa sky130_fd_pr__diode_pw2nd_11v0 area=60 perim=32 rs_int=0
* ^ n-well to substrate (estimated as for t_avdc)
XLpa q_pa qb_pa mca la pc_latch
XNpa1 qb_pa set_pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpa3 q_pa rst_pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpad g_pa q_pa la la sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpah1 hpa q_pa mca mca sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpah2 g_pa at23 hpa w_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ on-drive and static hold as for t_avdc (the other terminal is at23; XPpah1 in the domain
*   well mca, as XPavh1)
XPpau g_pa mca w_pa w_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ holds the gate at at23 while at23 > mca + vth (2x phase 2, A2+A3 idle and lifted by ab)
XNpa5 pdg_pa win_pa vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpad g_pa pdg_pa mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRpad w_pa pdg_pa vss sky130_fd_pr__res_high_po w=0.35 l=220
XNcpa la la pdg_pa vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ turn-off after par falls: with at1 = at23 = vbat both holds sit at Vgs = 0, so the gate is
*   taken to mca inside the 0.1 us window (la = 0, mca = vbat there); the clamp (as XNcav)
*   keeps pdg_pa >= la - Vth should the domain still be lifted
XMpa at1 g_pa at23 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ carries the 40 pF of A2+A3: ~0.5 kOhm keeps at23 - at1 small in the 3x transfer

* ================================================================== domain B (B1 top)
* hi: mcb = max(vbat, bt1). bt1 reaches 3 vbat, so the bt1-side selector is gated by
* kb = max(vbat, lb) instead of vbat (|Vgs| <= vbat); kb comes from its own small selector.
XPsb1 mcb bt1 vbat mcb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsb2 mcb kb bt1 mcb sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPsb3 mcb g_ctb vbat mcb sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ ties mcb to vbat while c_top(B1) is on (as XPsa3)
XPk1 kb lb vbat kb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk2 kb vbat lb kb sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDnkb vss kb sky130_fd_pr__diode_pw2nd_11v0 area=40 perim=26 rs_int=0
* ^ n-well of the kb selector (~8 x 5 um) to substrate
XClb mcb lb sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCmb mcb bt1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ^ 1 pF from mcb to bt1, as XCma (in 1x it sees vbat - vdc < 2.5 V during phase 2)
XNrb lb rfrb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ refresh of lb; drain up to 2 vbat = 6.6 V
XNrb2 lb tbbot_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ holds lb at vss through the 1x transfer too: bt1 = bb + V(B1) <= vbat then, so mcb = vbat
XDpwb lb mcb sky130_fd_pr__diode_pw2nd_11v0 area=300 perim=70 rs_int=0
XDdnb vss mcb sky130_fd_pr__diode_pw2nd_11v0 area=750 perim=110 rs_int=0
* ^ p-well (lb) in deep n-well (mcb) over the substrate, sized as domain A
Cwmcb mcb vss 40f
* ^ wire load: mcb to 3 switch wells and the domain (~400 um of metal2 at ~0.1 fF/um)

* -- c_top, B1
XLctb q_ctb qb_ctb mcb lb pc_latch
XNctb1 qb_ctb rfrb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNctb2 q_ctb rst_ctb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDctb q_ctb g_ctb mcb lb pc_inv wn=0.42 lnm=1 wp=4
XMctb bt1 g_ctb vbat mcb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ B1 top to vbat: ~1 kOhm

* -- par, B side: B2+B3 top (bt23) to B1 top; bt23 <= mcb when off (B2+B3 idle sit across
*    vbat), so mcb is the off-level; own well m_pb because bt23 leads bt1 by I*R in the 3x
*    transfer
XPpb1 m_pb bt23 bt1 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpb2 m_pb bt1 bt23 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDnpb vss m_pb sky130_fd_pr__diode_pw2nd_11v0 area=150 perim=50 rs_int=0
XLpb q_pb qb_pb mcb lb pc_latch
XNpb1 qb_pb set_pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpb3 q_pb rst_pb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDpb q_pb g_pb mcb lb pc_inv wn=0.42 lnm=1 wp=4
XMpb bt1 g_pb bt23 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ carries the 40 pF of B2+B3: ~0.5 kOhm

* -- t_bvdc: B1 top to vdc; own well m_bv = max(bt1, vdc); XPbv2 gated by mcb as XPav2 by mca
XPbv1 m_bv vdc bt1 m_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbv2 m_bv mcb vdc m_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwbv1 w_bv vdc mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwbv2 w_bv mcb vdc w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_bv = max(mcb, vdc): n-well of the gate-drive PMOS
XPkbv1 w_bv g_bv mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPkbv2 m_bv g_bv vdc m_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ keepers as for t_avdc: in a 1x or 3x transfer bt1 = vdc = mcb
XDnbv vss m_bv sky130_fd_pr__diode_pw2nd_11v0 area=150 perim=50 rs_int=0
XDnwbv vss w_bv sky130_fd_pr__diode_pw2nd_11v0 area=60 perim=32 rs_int=0
XLbv q_bv qb_bv s_bv r_bv mcb lb vss pc_latchw
XNbv1 s_bv set_bv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbv2 r_bv rw_bv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbv3 q_bv rfrb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbvd g_bv q_bv lb lb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbvh1 hbv q_bv mcb mcb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbvh2 g_bv vdc hbv w_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbvu g_bv mcb w_bv w_bv sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNbv4 pdg_bv rw_bv vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbvd g_bv pdg_bv mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbvd w_bv pdg_bv vss sky130_fd_pr__res_high_po w=0.35 l=220
XNcbv lb lb pdg_bv vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ^ clamp as in pc_latchw (substrate NMOS, gate and drain on lb, source pdg_bv): conducts once
*   pdg_bv falls ~1-1.5 V under lb; a PMOS clamp in w_bv, up to 3.6 V over lb after a 3x
*   transfer, let XPbvd see 5.3-5.4 V (doc/failures.md 64). 4 um: it carries the window's
*   pull-down and XRbvd (~50-90 uA) at ~0.4 V of overdrive; at 1 um pdg_bv still fell 1.3 V
*   under lb and XPbvd saw 5.02 V at fast
* ^ drive as for t_avdc (on to lb, holds with XPbvh1 in the domain well mcb, pull-up from w_bv,
*   turn-off window, clamp)
XMbv bt1 g_bv vdc m_bv sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ 3x output switch (~0.5 kOhm) and, with the NMOS pair, the 1x output switch

* ================================================================== acknowledgements
* NOR of the buffered lines through series PMOS 1/4 (slow rise: ack falls ~40 ns late), parallel
* NMOS (fast fall: ack rises within a few ns)
XPk1a vbat cbot_i k1a vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk1b k1a ctop_i k1b vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk1c k1b cpre_i nk1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk1a nk1 cbot_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk1b nk1 ctop_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk1c nk1 cpre_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCk1 nk1 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* ^ ~0.13 pF: with the three 1/4 series PMOS nk1 rises in ~40 ns (tt), so ack1 falls
*   well after the group-1 switches are off (their turn-off takes < 10 ns)
XIk1 nk1 ack1 vbat vss pc_inv wn=1 wp=2
XPk2a vbat tabot_i k2a vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk2b k2a tav_i k2b vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk2c k2b tab_i k2c vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk2d k2c tbbot_i k2d vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPk2e k2d tbv_i nk2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk2a nk2 tabot_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk2b nk2 tav_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk2c nk2 tab_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk2d nk2 tbbot_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNk2e nk2 tbv_i vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCk2 nk2 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* ^ ~0.13 pF with the five 1/2 series PMOS: ack2 falls ~40 ns late (tt)
XIk2 nk2 ack2 vbat vss pc_inv wn=1 wp=2

* ================================================================== flying capacitors
* six equal 20 pF units, 100 x 100 um cap_mim_m3_1 (2 fF/um2); bottom plates on the bottom nodes
XCa1 at1 ab sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa2 at23 ab sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCa3 at23 ab sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCb1 bt1 bb sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCb2 bt23 bb sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XCb3 bt23 bb sky130_fd_pr__cap_mim_m3_1 w=100 l=100
* Wire-load estimates (the MIM model has no bottom-plate capacitance):
Cwab ab vss 1.0p
* ^ bottom plates of A1..A3: 3 x 1e4 um2 of metal3 over substrate at ~0.03 fF/um2 plus fringe
Cwbb bb vss 1.0p
* ^ bottom plates of B1..B3, same estimate
Cwat1 at1 vss 60f
* ^ A1 top: ~500 um of metal4/metal5 routing to 5 switches at ~0.1 fF/um, plus drains
Cwat23 at23 vss 40f
* ^ A2+A3 top: ~300 um of routing at ~0.1 fF/um
Cwbt1 bt1 vss 60f
* ^ B1 top: ~500 um of routing to 5 switches
Cwbt23 bt23 vss 40f
* ^ B2+B3 top: ~300 um of routing
Cwvdc vdc vss 50f
* ^ vdc inside the core: ~500 um of wide metal to the reservoir edge

.ends pump_core
