* ladder: mode thresholds from the cell supply, res_high_po
*
* .subckt ladder vbat t12 t23 thi vss
*   vbat  cell supply (2.7 to 3.3 V)
*   t12   0.25 * vbat: the 1x/2x mode comparator's reference (against vref)
*   t23   0.567 * vbat: the 2x/3x mode comparator's reference (against vref)
*   thi   0.35 * vbat: the vhi comparator's reference (against the divider's midpoint,
*         vdc/2: vhi = vdc above 0.7 * vbat, below every 2x or 3x target, 0.75 * vbat)
*   vss   ground
*
* 3.0 MOhm at tt (1.0 uA at 3.0 V; 2.6 to 3.5 MOhm over res corners and temperature).
* Four res_high_po of one width, lengths 26 : 13 : 6 : 15 (sum 60) give 15/60 = 0.250,
* 21/60 = 0.350 and 34/60 = 0.5667 (the kit's head resistance, ~0.7 kOhm an end, moves a
* tap by < 0.05 %).
* w=0.35: fewest squares of area; mismatch 2.06 %um/sqrt(w*l) ~0.1 % on each part,
* far inside what the mode decision needs (15 % headroom at the top of 2x).
* A tap's source resistance is ~0.6 MOhm: it drives only comparator gates.
*
.subckt ladder vbat t12 t23 thi vss
* top part: 26/60 of 3.0 MOhm = 1.30 MOhm (4000 squares of 325 Ohm)
XRT vbat t23 vss sky130_fd_pr__res_high_po w=0.35 l=1305
* middle: 13/60 = 0.65 MOhm and 6/60 = 0.30 MOhm (19 parts of 50.2 um, as before, split at thi)
XRM t23 thi vss sky130_fd_pr__res_high_po w=0.35 l=653
XRH thi t12 vss sky130_fd_pr__res_high_po w=0.35 l=301
* bottom: 15/60 = 0.75 MOhm
XRB t12 vss vss sky130_fd_pr__res_high_po w=0.35 l=753
.ends ladder
