* Solver options of the whole-driver decks, in this one place (included by benches/drive.inc).
* The controller runs as its gate netlist in Icarus (co-simulated), so no kit flop sets the
* tolerances here: reltol 1e-3 with gear, and ngspice's default chgtol and trtol.
.options reltol=1e-3 chgtol=1e-14 method=gear
