* ladder: mode thresholds from the cell supply, res_high_po
*
* .subckt ladder vbat t12 t23 vss
*   vbat  cell supply (2.7 to 3.3 V)
*   t12   0.25 * vbat: the 1x/2x mode comparator's reference (against vref)
*   t23   0.567 * vbat: the 2x/3x mode comparator's reference (against vref)
*   vss   ground
*
* 3.0 MOhm at tt (1.0 uA at 3.0 V; 2.6 to 3.5 MOhm over res corners and temperature).
* Three res_high_po of one width, lengths 26 : 19 : 15 (sum 60) give 15/60 = 0.250 and
* 34/60 = 0.5667 (the kit's head resistance, ~0.7 kOhm an end, moves a tap by < 0.05 %).
* w=0.35: fewest squares of area; mismatch 2.06 %um/sqrt(w*l) ~0.1 % on each part,
* far inside what the mode decision needs (15 % headroom at the top of 2x).
* A tap's source resistance is ~0.6 MOhm: it drives only comparator gates.
*
.subckt ladder vbat t12 t23 vss
* top part: 26/60 of 3.0 MOhm = 1.30 MOhm (4000 squares of 325 Ohm)
XRT vbat t23 vss sky130_fd_pr__res_high_po w=0.35 l=1305
* middle: 19/60 = 0.95 MOhm
XRM t23 t12 vss sky130_fd_pr__res_high_po w=0.35 l=954
* bottom: 15/60 = 0.75 MOhm
XRB t12 vss vss sky130_fd_pr__res_high_po w=0.35 l=753
.ends ladder
