# ORFS configuration of the controller block (ctrl_top), sky130hd, stock flow.
export DESIGN_NAME     = ctrl_top
export DESIGN_NICKNAME = agalume_ctrl
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(AGALUME_ROOT)/rtl/ctrl_top.sv $(AGALUME_ROOT)/rtl/ctrl_clk.sv $(AGALUME_ROOT)/rtl/ctrl_ch.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE        = $(AGALUME_ROOT)/flow/constraint.sdc
export DIE_AREA        = 0 0 80 80
export CORE_AREA       = 10 10 70 70
export PLACE_DENSITY   = 0.45
# both timing corners, so that the flow repairs the slow and the fast one
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export OR_SEED         = 1
