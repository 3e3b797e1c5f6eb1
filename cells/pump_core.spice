* pump_core: switch array, floating gate drivers, flying capacitors and precharge switch of the
* Agalume 1x/2x/3x series-parallel charge pump (SKY130, g5v0d10v5 devices, cap_mim_m3_1).
*
* Ports (docs/blocks.md, "Pump switch map"); inputs are VBAT-level lines, active high = switch on:
*   c_top   A1 and B1 tops to vbat              (group 1, phase 1)
*   c_bot   A and B bottoms to vss              (group 1, phase 1 and safe state)
*   c_pre   vbat -> vdc precharge, ~100-300 uA, blocks vdc -> vbat (group 1)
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
* - Bottom switches (c_bot, t_bbot: NMOS; t_abot: PMOS from vbat) and the precharge PMOS are
*   ground-referenced and driven straight from the input buffers.
* - Top switches are PMOS. Each top has a floating driver domain [lo, hi]: hi = max(vbat, top) from a
*   max-selector (also the n-well of the switches on that top), lo = hi - vbat held by a 3 pF MIM
*   bootstrap from hi. The bootstrap is refreshed in phase 1, ~0.25 us after c_top rose (top then
*   sits at vbat, so hi = vbat), by an NMOS from lo to vss; it never hangs across a flying cap, so a
*   reversed or nearly empty flying cap (start-up, bottom of a mode) does not starve the drivers.
*   Domain A (hi = mca, lo = la) drives c_top(A1), t_abb, t_avdc, par(A); domain B (mcb, lb)
*   drives c_top(B1), t_bvdc, par(B). A switch is on with its gate at lo (|Vgs| = vbat) and off
*   with its gate at hi.
* - Commands reach a domain as set/reset pulses: a MIM/res_high_po differentiator on each input
*   edge drives a small g5v0d10v5 NMOS that pulls one node of a weak latch in the domain toward
*   vss (the drain rating covers every domain level, up to 3*vbat). While the domains sit at
*   ground (the refresh window of phase 1, and the safe state c_bot=1, c_top=0) the latches are
*   also forced statically, so they start defined and recover from any upset.
* - Switches to vdc (t_avdc, t_bvdc) and par(A) have a second terminal that can stand above their
*   domain (vdc up to 7.5 V while the top is at vbat): each has its own max-selector n-well, a
*   pull-up from that well gated by the domain's hi (holds the gate at vdc and keeps the switch
*   off while vdc > top), a hold to hi gated by the other terminal and opened while the switch
*   is on, and a pulsed pull-up
*   to hi for a fast turn-off; the on-level comes through an NMOS in the domain's p-well, which
*   withstands the gate at vdc.
* - t_bvdc has a series NMOS pair (bodies at vss) that conducts in 1x (t_bvdc and not par), where
*   vdc (0.9..2.5 V) is too low for the PMOS alone; the vbat-gated NMOS next to vdc keeps the
*   stack within its gate rating when vdc is high.
* - Precharge: PMOS (saturated, ~200 uA at vdc = 0, tt) in series with a diode_pd2nw_11v0 to vdc,
*   which blocks any flow from vdc back to vbat (reverse up to 7.5 V, 11 V part).
* - Break-before-make: every driver turns off through its strong device and on through a weak
*   one; ack1/ack2 fall only ~40 ns after their lines fall (slow series-PMOS NOR), so a controller
*   that waits for the other group's ack low keeps the switches apart by the ack delay plus its
*   own latency.
*
* Sizes: on-resistance from the own sweep of this block (W = 10 um, L = 0.5 um, Vds = 50 mV;
* the docs/tables gm/ID tables did not exist when these were chosen): NMOS 230 Ohm at Vgs 3.0 V,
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

* 5 V NAND2 and NOR2 on the cell supply (small logic of the ground domain)
.subckt pc_nand2 a b y vp vn
XPa y a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPb y b vp vp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNa y a n1 vn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNb n1 b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends pc_nand2

.subckt pc_nor2 a b y vp vn
XPa n1 a vp vp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPb y b n1 vp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNa y a vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNb y b vn vn sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends pc_nor2

* Latch of a floating domain [lo, hi]: q high = switch on. Set pulls qb, reset pulls q toward
* vss through an outside NMOS (~20-40 uA); the PMOS (0.42/4, a few uA) lose that fight, the
* NMOS (0.42/1) hold the low side. NMOS bodies at lo (p-well in deep n-well), PMOS at hi.
.subckt pc_latch q qb hi lo
XP1 q qb hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN1 q qb lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP2 qb q hi hi sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XN2 qb q lo lo sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends pc_latch

* Edge-to-pulse: a rising edge on x gives p a pulse of ~0.9 x's swing decaying with
* tau = 150 kOhm x 105 fF ~ 16 ns (above an NMOS threshold for ~15 ns; 8-25 ns over corners).
* A falling edge drives p to about -vbat for the same time: an NMOS gate there sees at most
* -3.3 V. The MIM bottom plate (~2 fF) is left out.
.subckt pc_pulse x p vss
XC x p sky130_fd_pr__cap_mim_m3_1 w=7 l=7
XR p vss vss sky130_fd_pr__res_high_po w=0.35 l=165
.ends pc_pulse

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

* ---- ground-referenced switches
* c_bot: gate rises through a weak PMOS (0.42/2, slow on) and falls through a 2 um NMOS (fast off)
XIcbg cbot_b g_cb vbat vss pc_inv wn=2 wp=0.42 lpm=2
XMcba ab g_cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ A bottoms (60 pF) to vss: ~0.5 kOhm at 2.7 V gate (3.2 kOhm.um hot); drain up to vbat
XMcbb bb g_cb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ B bottoms (60 pF) to vss; drain up to 2*vbat = 6.6 V
* t_bbot: same drive style as c_bot
XIbbg tbbot_b g_bb vbat vss pc_inv wn=2 wp=0.42 lpm=2
XMbbot bb g_bb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ^ B bottom to vss in 1x transfer: ~0.5 kOhm, in series with t_bvdc
* t_abot: gate falls through a weak NMOS (0.42/2, slow on), rises through a 4 um PMOS (fast off)
XIabg tabot_i g_ab vbat vss pc_inv wn=0.42 lnm=2 wp=4
XMabot ab g_ab vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ A bottom to vbat: carries the whole 3x series current; ~0.5 kOhm (9.8 kOhm.um hot)
* c_pre: PMOS in saturation sets the precharge current, the 11 V diode blocks vdc -> vbat
XIcpg cpre_i g_pre vbat vss pc_inv wn=0.42 lnm=2 wp=2
XMpre xpre g_pre vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
* ^ W/L 0.6/1: ~200 uA saturated at Vgs = -3.0 V (tt), own sweep; node xpre <= vbat
XDpre xpre vdc sky130_fd_pr__diode_pd2nw_11v0 area=100 perim=40
* ^ 10 x 10 um: ~0.9 V at 200 uA (tt, own sweep); cathode (n-well) on vdc, reverse <= 7.5 V
XNpre xpre cpre_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ holds xpre at vss while c_pre is off (no floating node between the PMOS and the diode)

* ---- 1x assist of t_bvdc: NMOS pair, bodies at vss
XIbvn tbv_b par_i g_bvn vbat vss pc_nor2
* ^ g_bvn = t_bvdc and not par: rises through two series 2 um PMOS, falls through 0.5 um NMOS
XNbva bt1 g_bvn nbvm vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ conducts in 1x with vdc 0.9..2 V (body effect lifts vth to ~1.1 V): ~1 kOhm each at 0.9 V
XNbvc nbvm vbat vdc vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ^ gate at vbat: nbvm stays <= vbat - vth, so with vdc or bt1 at 7-10 V no gate sees over 5 V

* ---- refresh window rfr: c_top delayed ~0.25 us on its rising edge, ~2 ns on its falling edge
XIrf1 ctop_i rf1 vbat vss pc_inv wn=1 wp=1
XIrf2 rf1 rf2 vbat vss pc_inv wn=2 wp=0.42 lpm=8
* ^ 0.42/8 PMOS (~2-4 uA) charges 0.5 pF: ~0.25 us; 2 um NMOS discharges it in ~2 ns
XCrf rf2 vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XIrf3 rf2 rf3 vbat vss pc_inv wn=1 wp=2
XIrf4 rf3 rfr vbat vss pc_inv wn=1 wp=2
XIrf5 rfr rfr_b vbat vss pc_inv wn=1 wp=2

* ---- forcing signals (static, only while the domains sit at ground)
* fsafe = c_bot and not c_top (safe state); frst = rfr or fsafe: every group-2 latch off
XGf1 cbot_i ctop_b fsafe_n vbat vss pc_nand2
XGf2 fsafe_n fsafe vbat vss pc_inv wn=1 wp=2
XGf3 rfr_b fsafe_n frst vbat vss pc_nand2
* fpset = rfr and par; fprst = (rfr and not par) or fsafe
XGf4 rfr_b par_b fpset vbat vss pc_nor2
XGf5 rfr par_b fp1_n vbat vss pc_nand2
XGf6 fp1_n fsafe_n fprst vbat vss pc_nand2

* ---- edge pulses
XUctr ctop_i p_ctr vss pc_pulse
XUctf ctop_b p_ctf vss pc_pulse
XUavr tav_i p_avr vss pc_pulse
XUavf tav_b p_avf vss pc_pulse
XUabr tab_i p_abr vss pc_pulse
XUabf tab_b p_abf vss pc_pulse
XUbvr tbv_i p_bvr vss pc_pulse
XUbvf tbv_b p_bvf vss pc_pulse
XUpar par_i p_par vss pc_pulse
XUpaf par_b p_paf vss pc_pulse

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
* ^ 1 pF from mca to at1: while at1 sits at vbat (phase 1, A idle in 1x) both selectors are off
*   (|Vgs| ~ 0) and mca would sag under the drivers' switching charge, pulling la below vss;
*   tied to the 20 pF top, mca sags < 0.1 V. Sees at most vbat - at1 (< 5 V), ~0 V in operation.
XNra la rfr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ refresh: la to vss while rfr (at1 = vbat then); drain up to vbat when at1 = 2 vbat
* domain wells: p-well (la) in deep n-well (mca), ~20 x 15 um p-well, ~30 x 25 um deep n-well.
* Deep n-well to substrate below. The p-well to deep n-well junction is not modelled: the kit's
* diode_pw2dn there (and diode_pd2nw_11v0 tried in its place) drove ngspice to ~30 ps steps in
* every phase with a floating domain. It cannot forward-bias (la = mca - bootstrap, bootstrap
* >= 0), and its ~0.1 pF lies across the 3 pF bootstrap.
XDdna vss mca sky130_fd_pr__model__parasitic__diode_ps2dn area=750 perim=110
Cwmca mca vss 40f
* ^ wire load: mca runs to 4 switch wells and the domain (~400 um of metal2 at ~0.1 fF/um)

* -- c_top, A1: latch, driver (4 um PMOS to mca: fast off; 0.42/1 NMOS to la: slower on), switch
XLcta q_cta qb_cta mca la pc_latch
XNcta1 qb_cta p_ctr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcta2 qb_cta rfr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcta3 q_cta p_ctf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNcta4 q_cta fsafe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDcta q_cta g_cta mca la pc_inv wn=0.42 lnm=1 wp=4
XMcta at1 g_cta vbat mca sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ A1 top to vbat: ~1 kOhm; charges 60 pF (with par) in phase 1 with c_bot: tau ~ 0.1 us

* -- t_abb: A1 top to B bottom (bb <= mca always, so the domain's hi is its off-level and well)
XLab q_ab qb_ab mca la pc_latch
XNab1 qb_ab p_abr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNab2 q_ab p_abf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNab3 q_ab frst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDab q_ab g_abb mca la pc_inv wn=0.42 lnm=1 wp=4
XMabb at1 g_abb bb mca sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ in the 3x series path: ~0.5 kOhm

* -- t_avdc: A1 top to vdc; own well m_av = max(at1, vdc) (|at1 - vdc| <= 4.8 V at the gates)
XPav1 m_av vdc at1 m_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPav2 m_av at1 vdc m_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwav1 w_av vdc mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwav2 w_av mca vdc w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_av = max(mca, vdc): n-well of the gate-drive PMOS below, which touch both mca and the gate
*   (the switch itself keeps m_av, which can sit below mca in 1x/2x and would forward-bias them)
XLav q_av qb_av mca la pc_latch
XNav1 qb_av p_avr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNav2 q_av p_avf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNav3 q_av frst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNav4 pdg_av p_avf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ turn-off pulse also opens the fast pull-up XPavd
XNavd g_av q_av la la sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ on: gate to la (slow, ~30 uA); drain takes the gate at vdc (<= 7.5 V over la)
XPavd g_av pdg_av mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ^ off: fast pull-up to mca while pdg_av is pulsed low; its gate rests at w_av (off even when
*   the switch gate stands at vdc above mca)
XRavd w_av pdg_av vss sky130_fd_pr__res_high_po w=0.35 l=220
* ^ ~200 kOhm: returns pdg_av to w_av after the pulse (~20 uA for ~15 ns per turn-off)
XDavd la pdg_av sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4
* ^ clamps pdg_av >= la - 0.7 V during the pulse: XPavd sees |Vgs| <= vbat + 0.7 V
XPavu g_av mca w_av w_av sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ holds the gate at vdc (= w_av) while vdc > mca + vth: off-level above the domain
XPavh1 hav q_av mca w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPavh2 g_av vdc hav w_av sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ static hold at mca while the switch is off and mca > vdc + vth: XPavh1 (gate q_av) opens the
*   path whenever the switch is on, so it never fights XNavd; with the gate at vdc above mca,
*   XPavh2 is off (Vgs = 0) and XPavh1 keeps hav at mca (|Vgs| = vbat)
XMav at1 g_av vdc m_av sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ 2x transfer, in series with t_abot: ~1 kOhm at |Vgs| = vbat, ~1.5 kOhm at the bottom of 2x

* -- par, A side: A2+A3 top (at23) to A1 top; own well m_pa (at23 can stand above mca in 2x)
XPpa1 m_pa at23 at1 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpa2 m_pa at1 at23 m_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwpa1 w_pa at23 mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwpa2 w_pa mca at23 w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_pa = max(mca, at23): n-well of the gate-drive PMOS
XLpa q_pa qb_pa mca la pc_latch
XNpa1 qb_pa p_par vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpa2 qb_pa fpset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpa3 q_pa p_paf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpa4 q_pa fprst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpa5 pdg_pa p_paf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpad g_pa q_pa la la sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpad g_pa pdg_pa mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRpad w_pa pdg_pa vss sky130_fd_pr__res_high_po w=0.35 l=220
XDpad la pdg_pa sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4
XPpau g_pa mca w_pa w_pa sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpah1 hpa q_pa mca w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPpah2 g_pa at23 hpa w_pa sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
XClb mcb lb sky130_fd_pr__cap_mim_m3_1 w=38 l=38
XCmb mcb bt1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* ^ 1 pF from mcb to bt1, as XCma (in 1x it sees vbat - vdc < 2.5 V during phase 2)
XNrb lb rfr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ^ refresh of lb; drain up to 2 vbat = 6.6 V
* p-well (lb) to deep n-well (mcb) junction not modelled, as in domain A
XDdnb vss mcb sky130_fd_pr__model__parasitic__diode_ps2dn area=750 perim=110
Cwmcb mcb vss 40f
* ^ wire load: mcb to 3 switch wells and the domain (~400 um of metal2 at ~0.1 fF/um)

* -- c_top, B1
XLctb q_ctb qb_ctb mcb lb pc_latch
XNctb1 qb_ctb p_ctr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNctb2 qb_ctb rfr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNctb3 q_ctb p_ctf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNctb4 q_ctb fsafe vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDctb q_ctb g_ctb mcb lb pc_inv wn=0.42 lnm=1 wp=4
XMctb bt1 g_ctb vbat mcb sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
* ^ B1 top to vbat: ~1 kOhm

* -- par, B side: B2+B3 top (bt23) to B1 top; bt23 <= mcb when off, so mcb is the off-level;
*    own well m_pb because bt23 leads bt1 by I*R during the 3x transfer
XPpb1 m_pb bt23 bt1 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPpb2 m_pb bt1 bt23 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLpb q_pb qb_pb mcb lb pc_latch
XNpb1 qb_pb p_par vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpb2 qb_pb fpset vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpb3 q_pb p_paf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNpb4 q_pb fprst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDpb q_pb g_pb mcb lb pc_inv wn=0.42 lnm=1 wp=4
XMpb bt1 g_pb bt23 m_pb sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ^ carries the 40 pF of B2+B3: ~0.5 kOhm

* -- t_bvdc: B1 top to vdc; own well m_bv = max(bt1, vdc)
XPbv1 m_bv vdc bt1 m_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbv2 m_bv bt1 vdc m_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPwbv1 w_bv vdc mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPwbv2 w_bv mcb vdc w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ w_bv = max(mcb, vdc): n-well of the gate-drive PMOS
XLbv q_bv qb_bv mcb lb pc_latch
XNbv1 qb_bv p_bvr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbv2 q_bv p_bvf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbv3 q_bv frst vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbv4 pdg_bv p_bvf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNbvd g_bv q_bv lb lb sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbvd g_bv pdg_bv mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRbvd w_bv pdg_bv vss sky130_fd_pr__res_high_po w=0.35 l=220
XDbvd lb pdg_bv sky130_fd_pr__diode_pd2nw_11v0 area=1 perim=4
XPbvu g_bv mcb w_bv w_bv sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbvh1 hbv q_bv mcb w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPbvh2 g_bv vdc hbv w_bv sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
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
