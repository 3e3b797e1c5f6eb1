* Agalume: one driver channel (wiring only). Analog blocks on the cell supply, the
* per-channel controller (ctrl_ch) on the logic rail, level shifters between them.
* Signal conventions and the switch map: doc/blocks.md.
*
* Ports
*   vbat vss vlogic        supplies
*   vref                   this channel's reference
*   clk                    clk_pump (logic rail)
*   rst_n                  synchronised reset from ctrl_clk
*   ok                     VBAT-side "logic rail proven" from vlogic_ok (gates every ls_up)
*   hsp lsp_n hsn lsn_n    bridge lines from ctrl_clk (logic rail)
*   outp outn              LC electrode
*   vdc                    pump rail
.subckt agalume_ch vbat vss vlogic vref clk rst_n ok hsp lsp_n hsn lsn_n outp outn vdc

* ---------------------------------------------------------------- logic
* ports in the order of the generated netlist (build/ctrl/ctrl_ch.spice):
* VGND VPWR ack1 ack2 c_bot_n c_pre c_top clk m12 m23 par reg_hi rst_n run
* t_abb t_abot t_avdc t_bbot t_bvdc vhi
xctl vss vlogic ack1_l ack2_l c_bot_n_l c_pre_l c_top_l clk m12_l m23_l par_l reg_l rst_n
+ run_l t_abb_l t_abot_l t_avdc_l t_bbot_l t_bvdc_l vhi_l ctrl_ch

* ---------------------------------------------------------------- level shifters up
* ls_up: in ok out outb vlogic vbat vss; out = in AND ok (VBAT level)
xu_cbot c_bot_n_l ok c_bot_n c_bot vlogic vbat vss ls_up
xu_ctop c_top_l ok c_top c_top_b vlogic vbat vss ls_up
xu_cpre c_pre_l ok c_pre c_pre_b vlogic vbat vss ls_up
xu_tabot t_abot_l ok t_abot t_abot_b vlogic vbat vss ls_up
xu_tavdc t_avdc_l ok t_avdc t_avdc_b vlogic vbat vss ls_up
xu_tabb t_abb_l ok t_abb t_abb_b vlogic vbat vss ls_up
xu_tbbot t_bbot_l ok t_bbot t_bbot_b vlogic vbat vss ls_up
xu_tbvdc t_bvdc_l ok t_bvdc t_bvdc_b vlogic vbat vss ls_up
xu_par par_l ok par par_b vlogic vbat vss ls_up
xu_hsp hsp ok b_hsp b_hsp_b vlogic vbat vss ls_up
xu_lsp lsp_n ok b_lsp_n b_lsp vlogic vbat vss ls_up
xu_hsn hsn ok b_hsn b_hsn_b vlogic vbat vss ls_up
xu_lsn lsn_n ok b_lsn_n b_lsn vlogic vbat vss ls_up
xu_run run_l ok run force vlogic vbat vss ls_up

* ---------------------------------------------------------------- level shifters down
* ls_down: in out vlogic vbat vss
xd_reg reg reg_l vlogic vbat vss ls_down
xd_m12 m12 m12_l vlogic vbat vss ls_down
xd_m23 m23 m23_l vlogic vbat vss ls_down
xd_vhi vhi vhi_l vlogic vbat vss ls_down
xd_ack1 ack1 ack1_l vlogic vbat vss ls_down
xd_ack2 ack2 ack2_l vlogic vbat vss ls_down

* ---------------------------------------------------------------- references and comparators
xbias vbn vbp vbat vss bias
xlad vbat t12 t23 thi vss ladder
xdiv vdc mid tap vss divider
* regulation: reg high when vdc/3 > vref (VDC above target: skip the next transfer); small
* hysteresis (wh=0.7, cells/cmp.spice) so that the limit cycle at VREF 0.3 V fits its band
xc_reg tap vref reg vbn vbp vbat vss cmp wh=0.7
* mode: m12 high when vref > 0.25 vbat (2x or 3x), m23 when vref > 0.567 vbat (3x)
xc_m12 vref t12 m12 vbn vbp vbat vss cmp
xc_m23 vref t23 m23 vbn vbp vbat vss cmp
* vhi: VDC above 0.7 vbat (midpoint vdc/2 against 0.35 vbat; the midpoint sits on the reservoir's
* 1.6 nF banks, so this gate loads no compensated node): 2x and 3x transfers wait for it
xc_hi mid thi vhi vbn vbp vbat vss cmp

* ---------------------------------------------------------------- power path
xpump c_top c_bot c_pre t_abot t_avdc t_abb t_bbot t_bvdc par ack1 ack2 vdc vbat vss pump_core
xres vdc mid vss reservoir
xbr b_hsp b_lsp b_hsn b_lsn outp outn vdc vbat vss hbridge
* sinker: falling-step detector, SR latch, coarse and fine sinks (ports in cells/sinker.spice)
xsink vdc vref force det stp crs lp su sc vbn vbp vbat vss sinker
* its comparators: detector (low-pass copy of vref against vref), stop and coarse levels
xc_det lp vref det vbn vbp vbat vss cmp
xc_stp tap su stp vbn vbp vbat vss cmp
xc_crs tap sc crs vbn vbp vbat vss cmp

* ---------------------------------------------------------------- wire loads
* Estimated at 0.2 fF/um of metal2 (and 0.1 fF/um of metal4 for wide power wires) over the
* routed length named; the floorplan puts the reservoir beside the pump core and the
* comparators between the divider and the controller.
cw_vdc vdc vss 300f      $ 1.5 mm of wide metal4: pump core -> reservoir -> bridge -> divider
cw_tap tap vss 20f       $ 100 um from the divider to the regulation comparator
cw_vref vref vss 60f     $ 300 um: pin -> three comparators and the sinker
cw_t12 t12 vss 20f       $ 100 um
cw_t23 t23 vss 20f       $ 100 um
cw_thi thi vss 20f       $ 100 um
cw_vhi vhi vss 20f       $ 100 um: comparator -> ls_down
cw_reg reg vss 20f       $ 100 um: comparator -> ls_down (and sinker)
cw_ack1 ack1 vss 40f     $ 200 um: pump core -> ls_down
cw_ack2 ack2 vss 40f     $ 200 um
* Logic-rail routes into the level shifters up: each ls_up input is a kit buffer's output on a
* route of its own, estimated at 0.2 fF/um of metal2 as above (adding them once let the bridge's
* earlier latch flip under the solver options: doc/failures.md 67).
cw_cbot c_bot_n_l vss 20f  $ 100 um: controller output -> its shifter
cw_ctop c_top_l vss 20f    $ 100 um
cw_cpre c_pre_l vss 20f    $ 100 um
cw_tabot t_abot_l vss 20f  $ 100 um
cw_tavdc t_avdc_l vss 20f  $ 100 um
cw_tabb t_abb_l vss 20f    $ 100 um
cw_tbbot t_bbot_l vss 20f  $ 100 um
cw_tbvdc t_bvdc_l vss 20f  $ 100 um
cw_par par_l vss 20f       $ 100 um
cw_run run_l vss 20f       $ 100 um
cw_hsp hsp vss 40f         $ 200 um: shared controller (ctrl_clk) -> the channel's bridge shifters
cw_lsp lsp_n vss 40f       $ 200 um
cw_hsn hsn vss 40f         $ 200 um
cw_lsn lsn_n vss 40f       $ 200 um
.ends agalume_ch
