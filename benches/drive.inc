* Bench drive shared by the whole-driver decks (not part of the IP).
* The deck defines: the cell's open-circuit voltage, source `vbat` (node vcell), the reference source node
* `vref_src`, .param ten (time en rises), and the logic rail sources `vlog` (node vlogic, the
* macro's logic rail, measured apart) and `vlb` (node vlb, the bench's own logic rail, which
* feeds the kit buffers that bring the clocks and en to the macro with real edges).
* {vdd} and {vlogic} come from the corner.
* The cell reaches the macro's vbat pin through its internal resistance and the bond wire and
* package: 4 Ohm (a small lithium cell, a few ohms) and 2 nH (about 2 mm of bond wire and lead).
* With the macro's 100 pF decoupling the pin rings near 350 MHz, damped (zeta ~0.45).
rcell vcell vpkg 4
lpkg vpkg vbat 2n
* 100 kHz pump clock, 50 %, 5 ns edges (phase 1 = high first)
vcp cp_src 0 pulse(0 {vlogic} 1u 5n 5n 4.995u 10u)
xbcp cp_src 0 0 vlb vlb clk_pump sky130_fd_sc_hd__buf_2
* 1 kHz bridge clock, edges at 0.1 ms + k * 0.5 ms (high first)
vcb cb_src 0 pulse(0 {vlogic} 100u 5n 5n 499.995u 1m)
xbcb cb_src 0 0 vlb vlb clk_bridge sky130_fd_sc_hd__buf_2
* enable
ven en_src 0 pwl(0 0 {ten} 0 {ten+10n} {vlogic})
xben en_src 0 0 vlb vlb en sky130_fd_sc_hd__buf_2
* reference through the specified 10 kOhm source impedance
rref vref_src vref 10k
* the macro
xdut vbat 0 vlogic vref clk_pump clk_bridge en outp outn vdc agalume
* LC cell model
cl outp outn 10p
rl outp outn 10Meg
* solver options of the whole-driver decks
.include benches/opts.inc
