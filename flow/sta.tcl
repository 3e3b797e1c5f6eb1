# OpenSTA (in OpenROAD) on the routed controller at one corner (env CORNER: slow or fast), one
# corner loaded at a time: worst of setup and hold slack with a 5 % on-chip derate (early cells
# and nets 0.95, late 1.05). Prints slack_CORNER_ns and derate_pct.
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set libs [dict create slow sky130_fd_sc_hd__ss_n40C_1v60.lib fast sky130_fd_sc_hd__ff_n40C_1v95.lib]
set corner $::env(CORNER)
set derate 5.0
read_liberty $lib/[dict get $libs $corner]
read_db $::env(ODB)
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early [expr 1.0 - $derate / 100.0]
set_timing_derate -late  [expr 1.0 + $derate / 100.0]
# sta::worst_slack_cmd returns seconds
set s [expr [sta::worst_slack_cmd max] * 1e9]
set h [expr [sta::worst_slack_cmd min] * 1e9]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "setup $s hold $h ns ($corner)"
puts [format "slack_%s_ns = %.4f" $corner [expr min($s, $h)]]
puts [format "derate_pct = %.1f" $derate]
