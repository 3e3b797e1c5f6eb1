* vlogic_ok: cell-side detector of the logic rail.
*   vlogic  the logic rail (sensed by NMOS gates only: draws no current from it)
*   ok      vbat once the logic rail can drive ls_up; 0 while the rail is
*           absent or rising; hysteresis between trip_up and trip_dn
* A long NMOS stack with its gates on vlogic pulls node x down against a
* chain of long PMOS (gates at vss) from vbat. In saturation the chain's
* current depends little on corner: the hot corner's higher supply and lower
* Vt make up for its lower mobility (one W=0.42 L=20 PMOS at full Vsg:
* 0.98 uA slow, 1.24 uA tt, 1.45 uA fast, own sweep of the kit model). The
* long NMOS behaves the same way, so the static trip sits at 1.2-1.26 V at
* all three corners (DC sweep), above the lowest vlogic at which ls_up
* resolves (1.15 V fast, 1.15 V tt, 1.12 V slow, blk_vok_ramp) and below the rail's 1.62 V
* minimum. On a 200 us rail ramp the chain's RC (~20 x 25 fF of gate
* capacitance) adds lag: ok rises at 1.28-1.35 V and falls at 1.03-1.14 V
* (blk_vok_ramp at fast, tt and slow).
* While ok is low a bypass PMOS shorts the upper 8 of the 20 chain devices:
* the pull-up is 1.7x stronger, so the rail must reach a higher voltage to
* trip (trip_up) than to hold (trip_dn): ~50 mV static hysteresis.
* Static current from vbat: the chain's with the rail up (47-70 nA,
* blk_vok_ramp), leakage with the rail absent. Junction areas: ad = as = W*0.29 um,
* pd = ps = 2*(W+0.29) um.
.subckt vlogic_ok vlogic ok vbat vss

* sense stack: 2 x (W=0.42 L=20), ~75 nA at vlogic 1.2 V (tt), equal to the
* chain's hold current there; long L also keeps its mismatch small
XNs1 x vlogic s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNs2 s1 vlogic vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* pull-up chain: 20 x (W=0.42 L=20) in series, ~60 nA at full Vsg (tt)
XPc1 c1 vss vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc2 c2 vss c1 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc3 c3 vss c2 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc4 c4 vss c3 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc5 c5 vss c4 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc6 c6 vss c5 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc7 c7 vss c6 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc8 c8 vss c7 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc9 c9 vss c8 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc10 c10 vss c9 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc11 c11 vss c10 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc12 c12 vss c11 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc13 c13 vss c12 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc14 c14 vss c13 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc15 c15 vss c14 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc16 c16 vss c15 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc17 c17 vss c16 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc18 c18 vss c17 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc19 c19 vss c18 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPc20 x vss c19 vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
* hysteresis: while a (= ok) is low, short the upper 8 chain devices
XPh c8 a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* x -> a: first inverter, minimum size (x moves slowly; its crowbar current
* flows only while the rail crosses the trip)
XPi1 a x vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XNi1 a x vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* a -> b -> ok: output buffer for 14 shifters (~20 fF each) plus route
XPi2 b a vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNi2 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XPi3 ok b vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XNi3 ok b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power-up with the logic rail absent: the chain conducts nothing until vbat
* passes ~1.5 V and then charges its own ~0.75 pF of gate capacitance, while
* the inverters already work at ~1 V: x would lag at 0 and ok would rise with
* vbat. A 200 fF MIM from vbat to x (vs ~15 fF from x to vss) makes x follow
* vbat on any supply ramp, so ok stays low (shown in blk_vok_ramp, 0-50 us).
XCx x vbat sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5
* ...and the inverters start in the safe state: a low, b high
XCa a vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
XCb b vbat sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* (c0, the first terminal, is the top plate; c1 the metal 3 bottom plate.) Every bottom plate
* sits on a supply (vbat or vss), where its capacitance to substrate does no harm; the top
* plates on x, a and b add only their via and strap (~1 fF, in the wire loads below).
Cbpa a vss 1f
* wire loads (estimate: x runs ~30 um along the chain, ~3 fF)
Cwx x vss 3f
Cwa a vss 1f
.ends vlogic_ok
