# Yosys: synthesise one controller module to sky130_fd_sc_hd (typical Liberty).
# Usage: yosys -c scripts/synth_ctrl.tcl  with env TOP (module), SRC (SystemVerilog file), OUT (netlist)
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_liberty -lib $lib
read_slang $::env(SRC) --top $::env(TOP)
hierarchy -check -top $::env(TOP)
# -nofsm: keep the state encodings written in the RTL (fewer flops, outputs straight from flops)
synth -top $::env(TOP) -flatten -nofsm
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow* -dont_use *probe* -dont_use *clkdly* -dont_use *_0
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets
yosys rename -hide w:* i:* o:* %u %d
opt_clean -purge
# an output that equals an input (run = rst_n) would be a bare assign, which the CDL writer drops
insbuf -buf sky130_fd_sc_hd__buf_1 A X
check -assert
tee -o $::env(OUT).stat stat -liberty $lib
write_verilog -noattr -noexpr -nohex -nodec $::env(OUT)
