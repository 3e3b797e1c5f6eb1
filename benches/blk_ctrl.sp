* blk_ctrl: the controller's shared part (ctrl_clk) as transistors: the generated leaf, whose kit
* cells are extracted from their layout views, simulated at the solver options of the
* controller benches (benches/opts_ctrl.inc). Clocks and en come through kit buffers on the logic
* rail as in benches/drive.inc. clk_bridge rises at 60 us and falls at 150 us; the sequence must
* step one switch a pump period: C -> C_OFF -> Z -> A_PRE -> A, then A -> A_OFF -> Z -> C_PRE -> C.
* Prints bridge_seq_errors: the number of the 40 line samples (4 lines at 10 instants, each
* 4 us after a rising pump edge) that differ from that sequence.
vlb vlb 0 {vlogic}
vcp cp_src 0 pulse(0 {vlogic} 1u 5n 5n 4.995u 10u)
xbcp cp_src 0 0 vlb vlb clk_pump sky130_fd_sc_hd__buf_2
vcb cb_src 0 pulse(0 {vlogic} 60u 5n 5n 90u 1m)
xbcb cb_src 0 0 vlb vlb clk_bridge sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vlogic})
xben en_src 0 0 vlb vlb en sky130_fd_sc_hd__buf_2
xclk 0 vlb clk_pump clk_bridge en hsn hsp lsn_n lsp_n rst_n vlb ctrl_clk_sc
* the level shifters' inputs (~5 fF each) and 100 um of wire
chsn hsn 0 25f
chsp hsp 0 25f
clsn lsn_n 0 25f
clsp lsp_n 0 25f
.include benches/opts_ctrl.inc
.tran 20n 210u 0 50n
.control
run
* expected (hsp, lsp_n, hsn, lsn_n) at 4 us after the rising edges 51 .. 201 us
compose t values 55u 85u 95u 105u 115u 165u 175u 185u 195u 205u
* C, C_OFF, Z, A_PRE, A, A, A_OFF, Z, C_PRE, C
compose e_hsp values 0 0 0 0 1 1 0 0 0 0
compose e_lsp values 0 0 0 1 1 1 1 0 0 0
compose e_hsn values 1 0 0 0 0 0 0 0 0 1
compose e_lsn values 1 1 0 0 0 0 0 0 1 1
let err = 0
let k = 0
repeat 10
  let tk = t[k]
  let a = -9
  let b = -9
  let c = -9
  let d = -9
  meas tran a find v(hsp) at=$&tk
  meas tran b find v(lsp_n) at=$&tk
  meas tran c find v(hsn) at=$&tk
  meas tran d find v(lsn_n) at=$&tk
  * a sample that could not be taken counts as 100 errors
  let err = err + 100*((a lt -1) + (b lt -1) + (c lt -1) + (d lt -1))
  let err = err + ((a gt 0.9) ne e_hsp[k]) + ((b gt 0.9) ne e_lsp[k]) + ((c gt 0.9) ne e_hsn[k]) + ((d gt 0.9) ne e_lsn[k])
  let k = k + 1
end
echo "bridge_seq_errors = $&err"
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
