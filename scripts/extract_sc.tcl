# Magic: extract kit standard cells from the kit's own layout views (capacitance only: device
# junction areas and perimeters, and node capacitances; no resistance), one SPICE subcircuit a
# cell. Env: CELLS (names, space-separated), OUT (folder), CTHRESH (smallest capacitance kept,
# fF). Run with the kit's magicrc.
set mag $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag
cd $::env(OUT)
if {![info exists ::env(CTHRESH)]} { error "extract_sc: CTHRESH not set" }
foreach c $::env(CELLS) {
    load $mag/$c.mag -dereference
    select top cell
    extract do local
    extract all
    ext2spice lvs
    ext2spice cthresh $::env(CTHRESH)
    ext2spice -o $c.spice
}
quit -noprompt
