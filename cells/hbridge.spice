* hbridge: four-phase H-bridge driving the LC electrode from vdc.
*   hsp lsp hsn lsn  VBAT-level controls, active high = that switch on
*                    (hs: high side vdc -> out, ls: low side out -> vss);
*                    safe state lsp = lsn = 1, hsp = hsn = 0. The controller
*                    changes one switch per 10 us pump edge (A -> A_OFF -> Z
*                    -> C_PRE -> C): a leg's high side and low side are never
*                    commanded on within 10 us of each other.
*   outp outn        electrode terminals (LC: 10 pF || 10 MOhm between them)
*   vdc              pump output, 0.9 to 7.5 V
* Two equal legs (hbridge_leg below). Each leg: NMOS low side to vss; NMOS
* high side in a deep n-well (tied to vdc) with body = out. Its gate g comes
* from a floating domain between out and a bootstrap node bt (2 pF MIM above
* out).
*
* Every command is a level, and every one stops drawing current by itself
* once it has done its work: no timed pulse, delay or race between edges.
*
* Floating domain. A latch (q high = high side on) is flipped by logic, not
* by a pull-down fighting its own devices: each side has an input PMOS
* (gate sb on q, gate rb on qb, W=3 L=1) in parallel with the latch PMOS,
* against latch NMOS at least 4x weaker. sb and rb are input nodes that carry only
* p+ drains and gates, so the vbat domain may pull them under out without
* any n+ junction in the floating p-well conducting; a diode-connected PMOS
* from out holds each at >= out - |Vtp| - (its drop at the pull-down current)
* (gate ratings). They are pulled from the vbat domain by cascoded NMOS:
* - Set (hs rises). out has been held at 0 for a pump period (its low side
*   went off 10 us earlier, the discharge switch below holds it since): sb is
*   pulled to vss against a 2 uA pull-up. The pull-down is released by a
*   handshake on the gate itself: sg = g seen through an NMOS whose gate is
*   vbat (sg ~ vbat - Vtn as soon as g is up, whatever vdc is); the set
*   switch is NOR(hb, sg). g cannot rise before the latch has flipped and
*   the refresh is off (below), so the pull-down is on for a few ns.
* - Reset (hs low, as a level): rb is pulled to vss while hs is low. Its
*   pull-up (gate qb) turns off as the latch resets, so no current flows
*   after the flip but what the clamp from out passes while out is still up.
*   At the same edge sg is taken down to so (<= out), ahead of g.
* - Discharge in A_OFF: a current-limited NMOS (gate hb, ~30 uA) empties the
*   electrode, floating at vdc after the high side went off, in ~2-3 us of the
*   10 us A_OFF period. That charge is dumped to vss by the low side 10 us
*   later anyway: it costs nothing from vdc or vbat, and the low side turns
*   on with out near 0, so the other output does not dip and a single low
*   side switch serves.
* Refresh of the bootstrap (no forward junction, design review F4): a PMOS
* switch Pr from vbat to bt in the n-well of bt, gate gr:
*   - fb, a third input node, is pulled to vss while hs is low AND out is
*     low (so, out seen through an NMOS with its gate on vbat, under the
*     ~1 V threshold of a NOR): fbn = not fb goes high, gr = not fbn goes to
*     out, Pr is on with Vgs = -(bt - out) = -vbat; fb's keeper (gate fbn)
*     is then off, so fb stays low with no current;
*   - the set (sb low) restores fb high as it flips the latch, so gr rises
*     (Pr off);
*   - the high-side gate driver's PMOS has its source on gr, not bt, so g can
*     only rise once gr is up: the high side never turns on with Pr on.
*   Pr's terminals swap order only by its own on-drop (bt below vbat while it
*   replaces the charge used in the last half period): its n-well stays on
*   bt and no selector is needed; with out high bt stands vdc above vbat and
*   the switch is off.
*
* Ratings at vdc 7.5 V, vbat 3.3 V: bt reaches vdc + vbat = 10.8 V. Every
* device touching bt or a floating node either lies inside the floating
* domain (|V| <= bt - out = vbat; the gates on sb, rb, fb see bt - out plus
* one clamp drop, below) or is a cascode (or the gate sense NMOS) whose
* p-well and deep n-well are tied to its source, which stays at >= ~2 V
* whenever its drain is high (at vbat while idle; gate on vbat), so
* drain - source stays <= ~8.5 V.
*
* Junction areas: ad = as = W*0.29 um, pd = ps = 2*(W+0.29) um.
* Well junctions use diode_pw2nd_11v0 (rs_int=0), not the kit's parasitic
* ps2dn/pw2dn models, which drive ngspice to sub-ns steps on nodes held by
* capacitance alone (pump_core's notes). The deep n-well of a cascode is
* carried as extra drain area of the NMOS that drives its source (a pw2nd
* diode there collapsed the time step when an output dipped).
* MIM plate order: first terminal (c0) = top plate, second (c1) = bottom
* plate, which carries the parasitic to substrate (~0.04 fF/um2).
* Currents quoted beside sizes are from doc/tables (gmid_*.csv: uA per um
* of W at |Vds| 1.5 V, over the slow, tt and fast corners).

* ================================================================ one leg
.subckt hbridge_leg hs ls out vdc vbat vss
* ---- low side: gate buffer (two vbat inverters) and switch
XPl1 l1 ls vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNl1 l1 ls vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XPl2 lg l1 vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNl2 lg l1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* low side W=4 L=0.5: ~0.4 kOhm at Vgs 2.7 V; holds out at 0 while the other
* leg's high side charges the electrode (~10 ns edge). It turns on with out
* already near 0 (discharged in A_OFF), so the other output does not dip.
XML out lg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* ---- discharge in A_OFF (and hold at 0 until hs rises): W=0.42 L=2,
* 31-38 uA over the corners (75-90 uA/um at Vgs 2.7-3.3 V): 10 pF from
* 7.5 V in 2-2.5 us. On whenever hs is low; in parallel with the low side
* while that is on.
XMD out hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- out sense: so = min(out, vbat - Vtn), W=1 L=1; its drain (out) sits
* in the substrate: |Vdb| <= 7.5 V. At turn-off so is where sg is taken
* (below), so it must not stand above out: as out falls in A_OFF, Nso (body
* effect, Vsb = out) stops conducting from so to out while out is still
* above ~vbat - 1.2 V, and so stayed 0.47 V above out. A weak pull-down
* (W=0.42 L=8, 2-3 uA, gate hb) keeps so under out then; while out is high
* so sits at vbat - Vtn - (its drop at 2-3 uA), well above the NOR
* threshold.
* sob = NOR(so, hs) = high side
* off and out low: the refresh request. It comes as soon as the discharge
* has taken out under ~1 V in A_OFF, before out reaches 0: Pr then holds bt
* at vbat while out falls the rest of the way, so bt never drops under vbat
* by the charge the bootstrap spent in the half period (0.4 V at tt when the
* request waited for the low side: Pr's vbat-side p+ and the idle cascode
* drains came 0.4 V forward). The NOR is skewed low (NMOS W/L 2, PMOS stack
* ~0.1: trip ~1 V). While hs is high its PMOS stack is off: no current with
* out high (so at vbat - Vtn, or at vdc 0.9 V).
XNso out vbat so vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMso so hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsb1 sob1 hs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsb2 sob so sob1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNsb1 sob so vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNsb2 sob hs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- high-side command: hb = not hs
XPh1 hb hs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNh1 hb hs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- set enable se = NOR(hb, sg): on from hs rising until g is up. sg sits
* at vbat - Vtn when high, so the PMOS on sg is L=2 (Vsg = Vtn < |Vtp| at
* every corner: off, only leakage)
XPe1 se1 hb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPe2 se sg se1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNe1 se hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XNe2 se sg vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ---- gate sense: sg = min(g, vbat - Vtn) through Nsg (gate vbat), W=1
* L=1. Own p-well in its own deep n-well, both on sg: its drain (g, up to
* 10.4 V) stands off against sg (>= vbat - Vtn whenever g is high), never
* against vss.
XNsg g vbat sg sg sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* keeper: once the set is over (se low) and while hs is high, sg is held at
* vbat, so Nsg is off (Vgs = 0): sg neither creeps above vbat on Nsg's
* leakage nor draws its well's leakage from g; it also completes the fall
* of se
XPk1 sk1 hb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPk2 sg se sk1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* reset: as hs falls, sg is taken to so (<= out <= g) by Nss (gate hb, W=0.42
* L=1, ~65 uA: ~1.5 ns for sg's ~40 fF), before the latch has reset and g
* falls, so Nsg's drain (g) never stands under its p-well. sg's current
* ends in out, so g cannot be pulled under out through Nsg. (With sg left at
* vbat, or above it, g falling at vdc 0.9 V or with out in A_OFF left the
* drain junction up to 0.77 V forward before the channel conducted; a
* pull-down of sg to vss pulled g under out.) Nsg's deep n-well to substrate
* (estimated 6 x 6 um, 24 um of edge) is carried as extra drain area of Nss
* (+36 um2, +24 um): a pw2nd diode there stopped the run at fast when sg
* followed g 0.1 V under vss during a set.
XNss sg hb so vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=36.122 as=0.122 pd=25.42 ps=1.42
* ---- pull-downs into the floating input nodes: a switch NMOS with a weak
* PMOS above it drives the source of a cascode NMOS (gate vbat, W=1 L=1)
* whose drain is the input node. Each cascode sits in its own p-well in its own deep
* n-well, both tied to its source: its drain (up to 10.8 V) stands off
* against the source, which is at vbat while idle (the cascode is then off,
* Vgs = 0, and the wells' leakage comes from vbat, not from the bootstrap)
* and ~2 V or more while it pulls a high node. The PMOS is weak, W=0.42 L=8
* (2-3 uA against nA of leakage), so that as the pull-down is released the
* source rises no faster than the input node, which only its own weak
* pull-up lifts (with W=0.42 L=1 the source rose ahead and the drain
* junction came 0.5 V forward). For the set it is always on (gate vss): it
* fights the switch only for the few ns of a set, and a switched gate this
* large kicked the source 0.3 V above the drain as the set began. For the
* reset and the refresh, which are on for a whole half period, it is
* switched (gate hb, sob). The deep n-well to substrate junction (estimated 8 x 8 um,
* 32 um of edge: ~26 fF) is carried as extra drain area of the inverter's
* NMOS (+28 um2, +20 um of n+: ~25 fF). L=1 cascodes: less drain-induced
* leakage from the floating node at 125 C.
* set: sb to vss while se is high. Switch W=0.42 L=2 (31-38 uA) against
* sb's 2-3 uA pull-up; its clamp carries it from out while out rises before
* the set is released
XCss sb vbat css css sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcs css vss vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMss css se vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=28.122 as=0.122 pd=21.42 ps=1.42
* reset: rb to vss while hs is low. Switch W=0.42 L=2 (31-38 uA over the
* corners, 51 uA with slow devices at -40 C and a 3.3 V cell) against
* rb's 2-3 uA keeper; once the latch has reset the keeper is off, and the
* switch passes only what rb's clamp draws from out while out is above
* |Vtp| (it helps the discharge). Its clamp is sized for that current
* (below). L=2, not longer: the gate of an L=8 switch kicked its source
* (csr) 0.3 V under vss as hs rose and the run stopped at fast.
XCsr rb vbat csr csr sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcr csr hb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsr csr hb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=28.122 as=0.122 pd=21.42 ps=1.42
* refresh request: fb to vss while sob is high (hs low, out low). Switch
* W=0.42 L=1 against fb's 2-3 uA keeper
XCsf fb vbat csf csf sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcf csf sob vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMsf csf sob vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=28.122 as=0.122 pd=21.42 ps=1.42
* ---- floating input nodes. Pull-ups W=0.42 L=8 (2-3 uA at Vsg 2.7-3.3 V)
* unless said; clamps: diode-connected PMOS from out (gate and drain on the
* node), so the node stays >= out - |Vtp| - (its drop at the pull-down
* current), and a gate on the node sees at most (bt - out) + that drop.
* The node rises to bt, so the clamp's body is bt, and with its source on
* out its |Vtp| carries the body effect of bt - out (up to vbat): with slow
* devices at -40 C and bt - out 2.9 V a W=2 L=0.5 clamp needs 1.65 V at
* 1 uA and 2.29 V at 50 uA, against 1.13 and 1.78 V with no body effect
* (DC sweep of the kit model). No clamp without it fits: an NMOS puts an n+
* junction on the node (forward in the p-well on out once the node is
* pulled under out), or its gate on out over the substrate (out reaches
* vdc, past the gate rating). So each clamp is sized for the current it
* carries. All p+ in the n-well on bt.
* sb: pull-up always on (gate out): it fights the set only for the few ns
* the set is on (~0.1 pC). Clamp W=2 L=0.5: it carries the set current
* only for the few ns between out starting to rise and the set's release
* (bt - sb <= 3.02 V in blk_hbridge at slow, -40 C, 3.3 V)
XPsu sb out bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPsc sb sb out bt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* rb: keeper while set (gate qb), lifted by the set itself (gate sb, W=1
* L=1, ~50 uA) so that the input PMOS on qb is off before qb must fall.
* Clamp W=8 L=0.5: it carries the whole reset current (up to 51 uA) from the
* reset until the discharge has taken out under |Vtp|, and there rb stops
* ~1.9 V under out with slow devices at -40 C and a 3.3 V cell, so XPir
* sees bt - rb <= 4.65 V over VDC 0.9 to 7.5 V (blk_hbridge and VDC copies
* at 1.5 to 6 V, 18 process, temperature and cell crossings, signoff sim,
* schematic; doc/failures.md 69).
XPrk rb qb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPrl rb sb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPrc rb rb out bt sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* fb: keeper while no refresh is asked (gate fbn); restored by the set
* itself (gate sb, W=1 L=1), at the same time as the latch flips, so that
* gr (Pr off) is up before g can rise and no device fights for it. Its
* pull-down is enabled only with out under ~1 V, so its clamp W=1 L=0.5
* carries current only when out is kicked up while it is held (bt - fb
* <= 3.68 V in blk_hbridge at slow, -40 C, 3.3 V).
XPfk fb fbn bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPf2 fb sb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPfc fb fb out bt sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- floating latch between out and bt: q high = high side on. Input PMOS
* W=3 L=1 (>= 145 uA at Vsg >= vbat) against latch NMOS W=0.42 L=2
* (<= 38 uA): each input flips the latch with a 4x margin at every corner,
* and neither node is ever pulled from outside. (L=8 latch NMOS coupled
* their large gates into the other node: q rose 0.5 V above bt at reset,
* with no capacitor on the nodes.) Latch PMOS W=0.42 L=16 (~1-2 uA) hold the
* high node against leakage (nA). L >= 1 throughout the
* floating domain: with the high side on, every off device there leaks from
* bt to out for half a period (at 125 C L=0.5 devices drooped the gate drive
* by ~1 V per half period). PMOS in the n-well on bt, NMOS in the p-well
* (out) inside the deep n-well on vdc.
XPis q sb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPq q qb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNq q qb out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPir qb rb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPqb qb q bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNqb qb q out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ^ latch PMOS 0.42/16 (was 0.42/1, ~20 uA) and ~50 fF on each latch node
* (below): with its inputs quiet the latch can raise its low node only
* through its own PMOS, ~1-2 uA at Vsg 2.7-3.3 V (half the 0.42/8 figures,
* 1.9-4.0 uA over the corners, doc/tables gmid), and 50 fF x ~1.3 V (half
* the domain, where the state changes) takes > 30 ns at that current, so
* no solution of a time step shorter than that has the latch in the other
* state; and a change of state moves ~0.13 pC on each capacitor, more than
* the whole-driver decks' charge tolerance (0.1 pC, benches/opts.inc),
* against ~20 fC before. With ~8 fF and 0.42/1 PMOS the N-side latch
* flipped inside one 26 ns step with every input quiet and the high side
* turned off (doc/failures.md 67). A set or reset is still driven by a W=3
* input PMOS (>= 145 uA: 50 fF x 3 V in ~1 ns), the falling node by the
* latch NMOS (<= 38 uA); the high side turns off 13-16 ns after hs falls
* (5-6 ns before; blk_hbridge).
XCq q bt sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XCqb qb out sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* ^ 5 x 5 um MIM (~50 fF), equal on both nodes, each returned to the rail
* its node holds while the high side is on (q at bt, qb at out), the state
* that only the latch holds (the off state is forced by the reset level):
* a move of the whole domain carries both nodes along, a droop of bt
* against out moves q with bt, and neither capacitor draws charge from the
* bootstrap at the set (what XPis gives q, XCq returns to bt; qb empties
* into out). With ~100 fF from each node to out (a form tried) the set took
* ~0.3 pC from bt and pulled it 0.33 V under vbat at fast. The reset pays both, ~0.3 pC from bt while
* the high side turns off. Top plate (c0) on the latch node; the bottom
* plate (~1 fF to substrate) on the rail.

* ---- refresh gate gr = fb through two inverters. gr also feeds the gate
* driver (below), so its PMOS (W=2 L=1, 36-110 uA at Vsg 2-3 V) charges
* the high-side gate and holds it.
XPfn fbn fb bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNfn fbn fb out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPg1 gr fbn bt bt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNg1 gr fbn out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* ---- gate driver: xg = not q (minimum), g = not xg with the PMOS source on
* gr: g = q AND gr with no stacked node. PMOS W=2 L=1 (36-110 uA), NMOS
* W=1 L=1 move the high-side gate (~5 fF) in a few ns and hold it against
* the Cgd kicks of vdc.
XPx xg q bt bt sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XNx xg q out out sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XPg g xg gr bt sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNg g xg out out sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* high-side switch in the deep n-well, body = out. W=1 L=0.5: it charges the
* electrode with its saturation current, 0.2-0.3 mA at Vgs 2.3-3 V, so out
* rises in ~0.3 us and the other output, held by its W=4 low side, is kicked
* up by only ~0.1 V. (At W=4, 1.1 V: the held leg's Pr, refreshing, dragged
* its bootstrap 0.24 V under vbat.) On, ~4 kOhm against a 10 MOhm load.
* The deep n-well is tied to vdc, so the p-well (out) to deep n-well
* junction lies in parallel with this device's drain junction: its estimated
* area (p-well 20 x 15 um, perimeter 70 um) is added to ad and pd.
XMH vdc g out out sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=300.29 as=0.29 pd=72.58 ps=2.58
* ---- bootstrap refresh. Pr: W=4 L=1 (~0.2 mA at Vgs -vbat, ~1 kOhm): it
* still holds bt at vbat while the set draws its charge, before gr turns it
* off (at W=1 L=2 bt dipped 0.25 V under vbat there, and Pr's vbat-side p+
* and the set cascode's drain came forward). Off, its leakage from bt to
* vbat (Vds up to vdc, 125 C) is tens of pA.
XPr vbat gr bt bt sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* bootstrap: 2 pF MIM (32 x 32 um). Top plate (c0) on bt, bottom plate (c1)
* on out: out is driven by the switches and carries the ~40 fF of the bottom
* plate to substrate at no cost, while every fF on bt would be recharged
* from the bootstrap on each rise of out.
XCb bt out sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* wells of the floating leg. The deep n-well (estimated 25 x 20 um) holds the
* p-well of the high side, latch and driver NMOS and is tied to vdc: its
* leakage to the substrate is drawn from vdc, not from the bootstrap. The
* PMOS of the latch, inputs, driver and refresh sit in a plain n-well on bt
* (estimated 14 x 8 um).
XDdn vss vdc sky130_fd_pr__diode_pw2nd_11v0 area=500 perim=90 rs_int=0
XDnw vss bt sky130_fd_pr__diode_pw2nd_11v0 area=112 perim=44 rs_int=0
* wire loads (estimates): bootstrap MIM bottom plate to substrate ~40 fF
* (1024 um2 of metal 3 at ~0.04 fF/um2) and route to the pad ~50 fF, both on
* out; ~2 fF on each latch and input node, the gate and the refresh gate
* (short metal 1 routes inside the leg)
Cbp out vss 40f
Cw out vss 50f
Cwq q vss 2f
Cwqb qb vss 2f
Cwsb sb vss 2f
Cwrb rb vss 2f
Cwfb fb vss 2f
Cwg g vss 2f
Cwr gr vss 2f
.ends hbridge_leg

* ================================================================ bridge
.subckt hbridge hsp lsp hsn lsn outp outn vdc vbat vss
XLp hsp lsp outp vdc vbat vss hbridge_leg
XLn hsn lsn outn vdc vbat vss hbridge_leg
.ends hbridge
