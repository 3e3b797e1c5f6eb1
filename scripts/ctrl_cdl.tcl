# OpenROAD: turn a synthesised controller netlist into a SPICE (CDL) leaf with the kit cells'
# power pins. Env: TOP, NETLIST (Yosys Verilog), OUT (CDL written).
set sc $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
read_lef $sc/techlef/sky130_fd_sc_hd__nom.tlef
read_lef $sc/lef/sky130_fd_sc_hd.lef
read_liberty $sc/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_verilog $::env(NETLIST)
link_design $::env(TOP)
add_global_connection -net VPWR -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -pin_pattern {^VPB$}
add_global_connection -net VGND -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -pin_pattern {^VNB$}
global_connect
write_cdl -masters $sc/cdl/sky130_fd_sc_hd.cdl $::env(OUT)
exit
