* divider: 1:3 divider of the pump rail, res_high_po, MIM-compensated
*
* .subckt divider vdc mid tap vss
*   vdc  pump rail, 0 to 7.5 V
*   mid  vdc/2; joined to the reservoir's midpoint (which holds it capacitively; the
*        divider holds it at DC)
*   tap  vdc/3, to the regulation comparator's inp and the sinker's stop and coarse
*        comparators' inp (three comparator inputs, ~0.1 pF each, counted in CC)
*   vss  ground
*
* Resistors: 24 identical segments (res_high_po w=0.35 l=1480, 1.48 MOhm each at tt,
* 4 per unit of 5.9 MOhm) so that the ratios are ratios of counts:
*   vdc -RA (12 seg, 17.7 MOhm)- mid -RB (4 seg, 5.9 MOhm)- tap -RC (8 seg, 11.8 MOhm)- vss
*   total 35.4 MOhm at tt, ~32 MOhm at res low and 125 C (>= 27 MOhm: <= 0.27 uA at 7.2 V).
*   w=0.35 (narrowest: fewest squares of area); mismatch 2.06 %um/sqrt(w*l) = 0.09 % a
*   segment, ~0.05 % on each part.
*   Segments of ~1.4 MOhm keep the poly's capacitance to substrate (~50 fF each, split
*   at the segment ends by the kit model) spread along the chain.
* MIM compensation (cap_mim_m3_1 units 15 x 15 um, 0.459 pF each at tt), C*R equal on
* every part so that the ratio holds from DC to well above 1 MHz:
*   CB mid-tap 44 units (20.2 pF) across RB (1 unit of R)
*   CC tap-vss 21 units (9.64 pF) across RC (2 units of R): CB/2 less ~0.45 pF, the
*      three comparator inputs and the poly capacitance that load tap
*   CA vdc-mid 15 units (6.9 pF) across RA (3 units of R): CA = CB series CC, so the
*      divider loads mid in the ratio of its halves and does not pull the reservoir's
*      midpoint off vdc/2 on a step
*   Largest MIM voltage at vdc = 7.5 V: CA 3.75 V, CB 1.25 V, CC 2.5 V (range 5.0 V).
*   Plates: each MIM's top plate (c0, capm) on the upper node, bottom plate (c1,
*   metal3) on the lower node; bottom-plate capacitance to substrate (12.4 aF/um2 of
*   metal3, ~15 fF for CC, ~10 fF for CB, ~4 fF for CA) is below 1 % of each MIM
*   and left to the poly estimate above.
*
.subckt divider vdc mid tap vss
* RA: vdc to mid, 12 segments
XRa1 vdc a1 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa2 a1 a2 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa3 a2 a3 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa4 a3 a4 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa5 a4 a5 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa6 a5 a6 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa7 a6 a7 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa8 a7 a8 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa9 a8 a9 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa10 a9 a10 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa11 a10 a11 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRa12 a11 mid vss sky130_fd_pr__res_high_po w=0.35 l=1480
* RB: mid to tap, 4 segments
XRb1 mid b1 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRb2 b1 b2 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRb3 b2 b3 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRb4 b3 tap vss sky130_fd_pr__res_high_po w=0.35 l=1480
* RC: tap to vss, 8 segments
XRc1 tap c1 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc2 c1 c2 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc3 c2 c3 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc4 c3 c4 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc5 c4 c5 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc6 c5 c6 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc7 c6 c7 vss sky130_fd_pr__res_high_po w=0.35 l=1480
XRc8 c7 vss vss sky130_fd_pr__res_high_po w=0.35 l=1480
* compensation MIMs (units 15 x 15 um)
XCA vdc mid sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=15 mult=15
XCB mid tap sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=44 mult=44
XCC tap vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 m=21 mult=21
.ends divider
