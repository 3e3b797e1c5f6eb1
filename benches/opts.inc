* Solver options of the whole-driver decks (included by benches/drive.inc, and by the
* controller benches blk_ctrl and blk_ctrl_ch, which check the controller's transistors at
* exactly these options). reltol and chgtol are those of every deck ([spice] options); trtol 20
* (ngspice's default is 7) loosens the truncation-error control. At reltol 1e-3, 3e-4 or 2e-4,
* or trtol 50 to 100, the kit's flops of the controller switched wrongly in blk_ctrl
* (docs/failures.md, entries 24, 26 and 27).
.options reltol=1e-4 trtol=20 chgtol=1e-16
