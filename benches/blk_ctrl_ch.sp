* blk_ctrl_ch: one channel's controller (ctrl_ch) as transistors, with the shared part (ctrl_clk)
* for its reset, at the solver options of the controller benches (benches/opts_ctrl.inc). The analog
* side is replaced by bench logic: VDC below target (reg_hi low), 2x (m12 high, m23 low), VDC
* above 0.7 VBAT (vhi high), and
* the acknowledgements as kit buffers of one line of each group (ack1 from c_top, ack2 from
* t_abot). Clocks and en come through kit buffers as in benches/drive.inc.
* Expected: reset released at the falling edge at 16 us; transfers from the third
* rising edge after that (the falling edge at 46 us starts the first), one in every period (VDC is never reported above target). Prints
* xfer_first_us (start of the first 2x transfer) and xfer_period_us (mean spacing of the first
* six transfers; 10 us when none is skipped). Fewer than six transfers in 120 us is no result.
vlb vlb 0 {vlogic}
vcp cp_src 0 pulse(0 {vlogic} 1u 5n 5n 4.995u 10u)
xbcp cp_src 0 0 vlb vlb clk_pump sky130_fd_sc_hd__buf_2
vcb cb_src 0 0
xbcb cb_src 0 0 vlb vlb clk_bridge sky130_fd_sc_hd__buf_2
ven en_src 0 pwl(0 0 0.5u 0 0.51u {vlogic})
xben en_src 0 0 vlb vlb en sky130_fd_sc_hd__buf_2
xclk 0 vlb clk_pump clk_bridge en hsn hsp lsn_n lsp_n rst_n vlb ctrl_clk_sc
vreg reg_src 0 0
xbreg reg_src 0 0 vlb vlb reg_hi sky130_fd_sc_hd__buf_2
vm12 m12_src 0 {vlogic}
xbm12 m12_src 0 0 vlb vlb m12 sky130_fd_sc_hd__buf_2
vm23 m23_src 0 0
xbm23 m23_src 0 0 vlb vlb m23 sky130_fd_sc_hd__buf_2
vhi vhi_src 0 {vlogic}
xbhi vhi_src 0 0 vlb vlb vhi sky130_fd_sc_hd__buf_2
* acknowledgements: a group line through two kit buffers (the level shifter and ls_down of
* the real path take ~5 ns; here ~0.2 ns)
xa1 c_top 0 0 vlb vlb a1m sky130_fd_sc_hd__buf_2
xa1b a1m 0 0 vlb vlb ack1 sky130_fd_sc_hd__buf_2
xa2 t_abot 0 0 vlb vlb a2m sky130_fd_sc_hd__buf_2
xa2b a2m 0 0 vlb vlb ack2 sky130_fd_sc_hd__buf_2
xch 0 vlb ack1 ack2 c_bot_n c_pre c_top clk_pump m12 m23 par reg_hi rst_n run t_abb t_abot t_avdc
+ t_bbot t_bvdc vhi ctrl_ch_sc
.include benches/opts_ctrl.inc
.tran 20n 120u 0 50n
.control
run
meas tran x1 when v(t_avdc)=0.9 rise=1
meas tran x6 when v(t_avdc)=0.9 rise=6
let xfer_first_us = x1*1e6
let xfer_period_us = (x6 - x1)/5*1e6
echo "xfer_first_us = $&xfer_first_us"
echo "xfer_period_us = $&xfer_period_us"
* end here: in batch mode ngspice would otherwise simulate the circuit a second time
quit
.endc
.end
