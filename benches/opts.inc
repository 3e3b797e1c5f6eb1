* Solver options of the whole-driver decks, in this one place (included by benches/drive.inc).
* The controller runs as its gate netlist in Icarus (co-simulated), so no kit flop sets the
* tolerances here (doc/failures.md 26 and 53):
* - reltol 1e-3 (ngspice's default) with gear: trapezoidal integration made the co-simulation
*   step back across Icarus time ("time reversal", doc/failures.md 37).
* - xtrtol=7: ngspice cuts trtol to 1 whenever XSPICE devices (the bridges and d_cosim) are in a
*   circuit; xtrtol keeps its default of 7 for them. reg_1v5 at tt, 0 to 150 us: 9751 accepted
*   points at trtol 1, 4350 at 7, the same VDC within 1.2 mV.
* - chgtol=1e-13 C (default 1e-14): the charge tolerance of the time-step control on the small
*   nodes; 2461 points against 4350 in the same 150 us, mean VDC within 1.2 mV; reg_1v5 over
*   1.15 ms at tt: +0.62 mV, -3.075 %, 120.7 uW; at slow -1.2 mV. 3e-13 was tried and broke the
*   regulation at slow (doc/failures.md 53), so 1e-13 is the loosest value used.
* - klu: the sparse solver; 28 % less time per Newton iteration than ngspice's default here
*   (no .noise runs in these decks: KLU breaks .noise).
.options reltol=1e-3 chgtol=1e-13 method=gear xtrtol=7 klu
