* Agalume LC lens driver macro: top level (wiring only; every block is a leaf of its own file).
* The parts shared by every channel sit here: the controller's shared part (ctrl_clk: reset,
* bridge sequence), the VBAT-side logic-rail detector and its return to the logic rail.
* One channel (agalume_ch) follows; a second channel is a second agalume_ch instance on the
* same rst_n, ok and bridge lines, with its own vref and outputs.
*
* Ports
*   vbat, vss   cell supply 2.7-3.3 V and ground
*   vlogic      logic rail 1.62-1.98 V
*   vref        reference 0-2.4 V (bench: through 10 kOhm)
*   clk_pump    100 kHz pump clock (logic rail)
*   clk_bridge  1 kHz bridge clock (logic rail)
*   en          high: run; low: reset, pump idle, bridge low sides on, VDC sunk
*   outp, outn  LC electrode
*   vdc         pump rail (reservoir), for probing
.include cells/agalume_ch.spice

.subckt agalume vbat vss vlogic vref clk_pump clk_bridge en outp outn vdc
* shared controller: ports in the order of its generated netlist (build/ctrl/ctrl_clk.spice):
* VGND VPWR clk clk_bridge en hsn hsp lsn_n lsp_n rst_n vok
xclk vss vlogic clk_pump clk_bridge en hsn hsp lsn_n lsp_n rst_n vok ctrl_clk
* logic-rail detector on the VBAT side, and its copy on the logic rail for the reset
xok vlogic ok vbat vss vlogic_ok
xokd ok vok vlogic vbat vss ls_down
* channel 1
xch vbat vss vlogic vref clk_pump rst_n ok hsp lsp_n hsn lsn_n outp outn vdc agalume_ch
* cell-supply decoupling: the pump draws ~1 mA edges from vbat, which also feeds the ladder,
* the bias and the comparators; 100 pF (56 units of 30 x 30 um, 0.05 mm2) with the package's
* ~2 nH and the cell's few ohms keeps the pin's ring near 350 MHz damped (zeta ~0.45).
* Top plate (c0) on vbat, bottom plate on vss, where its parasitic to substrate does no harm.
xcdec vbat vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 mult=56
* wire loads (estimated: 0.2 fF/um of minimum metal2 for the routed length named)
cw_rst rst_n vss 40f   $ 200 um from the controller to the channel's logic
cw_ok ok vss 100f      $ 500 um: the gating line runs past every level shifter
.ends agalume
