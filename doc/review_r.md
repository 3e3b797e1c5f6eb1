# Review table: findings R1 to R10 of the plan's design review

The plan was reviewed once before any circuit (findings R1 to R10). Each row names the fix now in
the design, the bench, run or test that shows it, and its status at the typical corner. "Shown"
stands only where that run was made and met its figure; otherwise the row says what stands open
and where it is listed (signoff/pending). Netlists are schematic unless said otherwise; figures
name their bench and corner. The second review's cases (S1 to S5) are in doc/design_review.rst.

| finding | fix in the design | shown by | status at tt |
|---|---|---|---|
| R1 ramp-up short at the fast corner | divider 35 MOhm MIM-compensated; C_eff 30 pF in 3x (A, B 60 pF each), reservoir 800 pF effective; sinker idle <= 20 nA; VBAT precharge | rampup row at every corner at 2.7 V (benches/rampup.sp); blk_div, blk_sink idle | pending: rampup is a whole-driver row stopped at CI's 5-minute cap. Blocks shown: blk_div (35.4 MOhm, step error <= 3.7 mV, tt), sinker_idle 2.19 nA worst (fast, CI) |
| R2 decision latency | decision flop samples at the end of the transfer, resynchronised half a period later, gates the next transfer | tests/ctrl_r2_tb.sv (Icarus, RTL): a flip 0.5 us before the end of phase 2 suppresses the next transfer, a flip 0.5 us after it does not; tests/ctrl_tb.sv; planted fault logic_decision_edge | shown in logic: ctrl_r2_tb failures = 0, ctrl_bench failures = 0 (CI), the planted fault logic_decision_edge is caught by the fault check (CI). The ripple and regulation rows are pending (whole-driver run time) |
| R3 top-plate switches without a fixed higher terminal | max-selector n-wells and off-levels for every top switch (cells/pump_core.spice) | benches/blk_pump_step.sp (fast: 3x at 7.2 V, then 1x with skipped transfers: vdc drop equals the load's) ; stress bench (well forward voltage) | block shown at tt: blk_pump_step (3x at 7.2 V, then 1x with skipped transfers) VDC drop 47.4 mV against the load's 45.1 mV (local run, schematic). Stress: pending (whole-driver run time) |
| R4 flying caps reverse; drivers across them collapse | floating drivers on their own bootstrap rails, never across a flying cap; precharge on a start or a step out of 1x | benches/blk_pump_start.sp (3x from vdc = 0, empty caps, slow -40 C) | open: blk_pump_start stops at 11.06 us (ngspice time step 6e-21 s at m_pa, the par switch well, with both A tops about 1 V below ground); pending row pump_start, doc/failures.md entry 28 |
| R5 sinker fights the loop, cannot stop at 0.9 V | detector threshold ~95 mV built in, SR latch set by the step and cleared by the stop comparison, coarse sink switched off 150 mV above target, fine sink 8 uA | benches/blk_sink.sp, blk_sink_steps.sp (idle at a held VREF, 0.4 and 0.5 V steps fire, undershoot); rampdown row | block shown: sinker_idle 0.007 nA at tt, 2.19 nA at fast (CI); blk_sink settles 0.9 V in 39 us with no undershoot (tt, local); blk_sink_steps fires on 0.4 and 0.5 V steps; the planted circuit fault circuit_fine_sink_on (fine sink always on) is caught by sinker_idle in CI's fault check. Whole driver: rampdown 38.2 us, undershoot 34.8 mV at tt (outside CI); the row is pending in CI |
| R6 logic-rail extremes | vlogic_ok forces the safe state through every ls_up; controller reset = !en or !vlogic_ok; ls_up input cascoded with its gate on vlogic; ls_down through kit buffers | benches/blk_vok_ramp.sp (cell first, logic rail ramped); startup_late, startup_early (whole driver); stress lv_v | block shown: vok_margin 331 mV tt, 245 mV slow, 463 mV fast (CI). startup_late/early and rating_core: pending (whole-driver run time) |
| R7 refresh diode over its rating | diode_pd2nw_11v0 wherever a diode blocks more than 5 V | stress bench: diode_margin_v (rating from the model name minus the largest reverse voltage) | pending: stress is a whole-driver run stopped at CI's cap |
| R8 offset budget from per-device figures | pairs sized from pair figures (N 32 um2, P 60 um2), sigma(Vos) budget 3 mV, MIM-compensated divider, tail ~5 uA | blk_cmp with 8 fixed-seed mismatch samples; blk_div step response; regulation_0v3_mismatch | shown at tt: cmp_offset over 8 fixed-seed mismatch samples -6.64 to +2.30 mV (sigma about 2.9 mV, CI); regulation_0v3_mismatch pending (whole-driver run time) |
| R9 dead time from delay cells; driver skew | break-before-make by handshake on acknowledgements sensed after the level shifters (ack1/ack2 through ls_down); drivers off faster than on | tests/ctrl_tb.sv (no overlap of groups; a group rises only with the other's ack low); blk_pump gap_min_ns per switch pair | shown: ctrl_tb has no group overlap and no early rise (failures = 0, CI); pump_nonoverlap 37.8 ns worst (slow, CI) against 10 ns |
| R10 CI time | regulation benches preset VDC on the reservoir; faults on block benches; each bench's run time recorded | CI log; README's bench table | pending: rampup is a whole-driver row stopped at CI's 5-minute cap. Blocks shown: blk_div (35.4 MOhm, step error <= 3.7 mV, tt), sinker_idle 2.19 nA worst (fast, CI)0 |
