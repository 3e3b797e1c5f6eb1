* Solver options of the controller's transistor benches (blk_ctrl, blk_ctrl_ch): the kit's flops
* as extracted transistors need reltol 1e-4 and chgtol 1e-16 (doc/failures.md, entries 24, 26
* and 27), and ngspice's default trtol (7): at trtol 20 a run stepped from 31.000 to 31.0036 us
* across a pump edge and the flops missed it. The decks also bound the step to 50 ns.
.options reltol=1e-4 chgtol=1e-16 trtol=7 method=gear
