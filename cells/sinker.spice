* sinker: fast charge sinker of the pump rail, cell domain (vbat 2.7-3.3 V)
*
* .subckt sinker vdc vref force det stp crs lp su sc vbn vbp vbat vss
*   vdc    pump rail (0 to 7.5 V): the sink pulls it down
*   vref   reference (0 to 2.4 V, from the 10 kOhm source): loaded only by the
*          resistor networks below, whose DC currents cancel (source into su/sc,
*          sink out of lp: matched ~30 nA mirrors)
*   force  VBAT-level, high = shutdown / safe state: the fine sink on (vdc towards 0 in
*          about 1 ms), the latch held reset so that it neither fights nor outlives it
*   det    in: detector comparator output (cmp inp=lp inn=vref): high on a falling step
*   stp    in: stop comparator output (cmp inp=tap inn=su): high while vdc is above
*          the stop level; low = stop
*   crs    in: coarse comparator output (cmp inp=tap inn=sc): high while vdc is well
*          above target (coarse sink allowed)
*   lp     out: low-pass copy of vref, ~100 mV under it when vref is held
*   su     out: vref + ~14 mV (stop reference)
*   sc     out: vref + ~60 mV (coarse reference)
*   vbn, vbp  bias unit-mirror gates (unit 0.5 uA at tt)
*   vbat, vss cell supply and ground
*
* Channel wiring (three cmp instances; tap is the divider's vdc/3):
*   Xdet lp  vref det vbn vbp vbat vss cmp
*   Xstp tap su   stp vbn vbp vbat vss cmp
*   Xcrs tap sc   crs vbn vbp vbat vss cmp
*
* Operation
*  - Detector: vref -RLP (3.33 MOhm)- lp, CLP 9.2 pF MIM to vss (tau 31 us), and a
*    30 nA sink MNLP out of lp: at a held vref, lp = vref - 30 nA * 3.33 MOhm = vref -
*    100 mV, so det stays low with ~90 mV to spare (the built-in threshold). A
*    falling step larger than ~110 mV leaves lp above vref: det goes high.
*  - SR latch (NOR pair, reset-dominant): set by det, reset by stop (stp low) or force.
*    q starts reset whenever vdc is at or under the stop level, which is the case at
*    power-up and during every ramp-up.
*  - Stop level: su = vref + 30 nA * 0.47 MOhm (~14 mV). stp falls when tap < su - h/2
*    (h ~22 mV at 0.3 V), i.e. vdc ~ 3*vref + 10 mV; the comparator delay times the
*    fine slope (~10 mV/us) leaves vdc near target (undershoot budget 30 mV).
*  - Coarse / fine: coarse = res_high_po RC (20 kOhm, w=2.85) and switch MNSC from vdc:
*    ~360 uA at 7.2 V, ~50 uA at 1 V (tau ~17 us with the reservoir), on while q and
*    crs; crs falls at vdc ~ 3*vref + 150 mV. Fine = switch MNSF over a 16-unit mirror
*    MNFM (8 uA at tt, ~5 uA at slow -40 C), on while q and stp: ~10 mV/us near target.
*  - Gate logic (static CMOS, g5v0d10v5 at vbat):
*      fb = !force;  r = !(fb & stp);  q = !(r | qb);  qb = !(det | q)
*      fine_en   = !(fb & !(q & stp))   = force | (q & stp)
*      coarse_en = !(!(q & crs) | force)  = q & crs & !force
*    A stop acts on the switches through two gates (ns), not through the latch.
*  - Idle (vref held): q = 0, both switches off; vdc sees only the two off switches'
*    leakage (MNSC l=1 w=20 through RC, MNSF l=1 w=2).
* Supply current: 2 x 30 nA offset mirrors; logic static only; while sinking, the
* fine mirror's 8 uA comes from vdc, not from vbat.
*
.subckt sinker vdc vref force det stp crs lp su sc vbn vbp vbat vss
* ---- detector low-pass: RLP 3.33 MOhm (w=0.35, 4 segments so the poly capacitance
* is spread), CLP 9.2 pF (cap_mim_m3_1 15 x 15 um x 20 units, 0 to 2.4 V across it)
* -> tau 31 us
XRLP1 vref lp1 vss sky130_fd_pr__res_high_po w=0.35 l=835
XRLP2 lp1 lp2 vss sky130_fd_pr__res_high_po w=0.35 l=835
XRLP3 lp2 lp3 vss sky130_fd_pr__res_high_po w=0.35 l=835
XRLP4 lp3 lp vss sky130_fd_pr__res_high_po w=0.35 l=835
XCLP lp vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=20 mult=20
* offset sink: w=0.56 l=20 at vbn -> ~30 nA at tt (matches MPSC's current, so that
* the two offset currents cancel in vref; own sweep in blk_sink, tt: lp = vref - 0.1 V)
XMNLP lp vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.56 l=20 ad=0.16 as=0.16 pd=1.68 ps=1.68
* ---- stop and coarse references: ~30 nA (w=0.42 l=20 at vbp, the smallest source
* the model bins allow) into sc, through RU2 (1.55 MOhm) to su and RU1 (0.47 MOhm)
* back to vref: su = vref + 14 mV, sc = vref + 60 mV at tt
XMPSC sc vbp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRU2 sc su vss sky130_fd_pr__res_high_po w=0.35 l=1555
XRU1 su vref vss sky130_fd_pr__res_high_po w=0.35 l=475
* ---- logic (inverter / NAND2 / NOR2 of g5v0d10v5; w=1 l=0.5 N, w=2 l=0.5 P: a few
* fF loads, ns edges; each gate's devices in the usual order)
* fb = !force
XIFP fb force vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIFN fb force vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* r = !(fb & stp)
XRP1 r fb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 r stp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRN1 r fb rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 rn stp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* q = !(r | qb)
XQP1 qp r vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQP2 q qb qp vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XQN1 q r vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XQN2 q qb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* qb = !(det | q)
XBP1 bp det vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBP2 qb q bp vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBN1 qb det vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBN2 qb q vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nf = !(q & stp)
XFP1 nf q vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFP2 nf stp vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XFN1 nf q fn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XFN2 fn stp vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* fine_en = !(fb & nf)
XEP1 fen fb vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEP2 fen nf vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XEN1 fen fb en1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XEN2 en1 nf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* nc = !(q & crs)
XCP1 nc q vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCP2 nc crs vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCN1 nc q cn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCN2 cn crs vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* coarse_en = !(nc | force) = q & crs & !force: the coarse sink serves only the latch, so
* that a short reset (force high for a few pump periods) does not dump the reservoir; the
* shutdown and safe state sink through the fine sink alone (about 1 ms from 7.2 V).
* Drives MNSC's 20 um gate (~60 fF): series PMOS w=8 (two in series), NMOS w=2
XDP1 dp nc vbat vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDP2 cen force dp vbat sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XDN1 cen nc vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDN2 cen force vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- coarse sink: RC 20 kOhm (res_high_po w=2.85 l=175: 0.13 mA/um of width at
* 7.5 V) and MNSC w=20 l=1 (~0.5 kOhm at vgs 2.7 V, slow; l=1 for low leakage at
* 125 C with 7.5 V across it when off)
XRC vdc cd vss sky130_fd_pr__res_high_po w=2.85 l=175
XMNSC cd cen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* ---- fine sink: switch MNSF w=2 l=1 over the mirror MNFM, 16 unit sinks (w=2 l=4)
XMNSF vdc fen fd vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNFM fd vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 m=16 mult=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sinker
