# Review table: findings R1 to R10 of the plan's design review

The plan was reviewed once before any circuit (findings R1 to R10). Each row names the fix now in
the design, the bench, run or test that shows it, and its status at the typical corner. "Shown"
stands only where that run was made and met its figure; otherwise the row says what stands open
and where it is listed (signoff/pending). Netlists are schematic unless said otherwise; figures
name their bench and corner. The second review's cases (S1 to S5) are in doc/design_review.rst.

| finding | fix in the design | shown by | status at tt |
|---|---|---|---|
| R1 ramp-up short at the fast corner | divider 35 MOhm MIM-compensated; C_eff 30 pF in 3x (A, B 60 pF each), reservoir 800 pF effective; sinker idle <= 20 nA; VBAT precharge | rampup row at every corner at 2.7 V (benches/rampup.sp); blk_div, blk_sink idle | RESULT_R1 |
| R2 decision latency | decision flop samples at the end of the transfer, resynchronised half a period later, gates the next transfer | tests/ctrl_r2_tb.sv (Icarus, RTL): a flip 0.5 us before the end of phase 2 suppresses the next transfer, a flip 0.5 us after it does not; tests/ctrl_tb.sv; planted fault logic_decision_edge | RESULT_R2 |
| R3 top-plate switches without a fixed higher terminal | max-selector n-wells and off-levels for every top switch (cells/pump_core.spice) | benches/blk_pump_step.sp (fast: 3x at 7.2 V, then 1x with skipped transfers: vdc drop equals the load's) ; stress bench (well forward voltage) | RESULT_R3 |
| R4 flying caps reverse; drivers across them collapse | floating drivers on their own bootstrap rails, never across a flying cap; precharge on a start or a step out of 1x | benches/blk_pump_start.sp (3x from vdc = 0, empty caps, slow -40 C) | RESULT_R4 |
| R5 sinker fights the loop, cannot stop at 0.9 V | detector threshold ~95 mV built in, SR latch set by the step and cleared by the stop comparison, coarse sink switched off 150 mV above target, fine sink 8 uA | benches/blk_sink.sp, blk_sink_steps.sp (idle at a held VREF, 0.4 and 0.5 V steps fire, undershoot); rampdown row | RESULT_R5 |
| R6 logic-rail extremes | vlogic_ok forces the safe state through every ls_up; controller reset = !en or !vlogic_ok; ls_up input cascoded with its gate on vlogic; ls_down through kit buffers | benches/blk_vok_ramp.sp (cell first, logic rail ramped); startup_late, startup_early (whole driver); stress lv_v | RESULT_R6 |
| R7 refresh diode over its rating | diode_pd2nw_11v0 wherever a diode blocks more than 5 V | stress bench: diode_margin_v (rating from the model name minus the largest reverse voltage) | RESULT_R7 |
| R8 offset budget from per-device figures | pairs sized from pair figures (N 32 um2, P 60 um2), sigma(Vos) budget 3 mV, MIM-compensated divider, tail ~5 uA | blk_cmp with 8 fixed-seed mismatch samples; blk_div step response; regulation_0v3_mismatch | RESULT_R8 |
| R9 dead time from delay cells; driver skew | break-before-make by handshake on acknowledgements sensed after the level shifters (ack1/ack2 through ls_down); drivers off faster than on | tests/ctrl_tb.sv (no overlap of groups; a group rises only with the other's ack low); blk_pump gap_min_ns per switch pair | RESULT_R9 |
| R10 CI time | regulation benches preset VDC on the reservoir; faults on block benches; each bench's run time recorded | CI log; README's bench table | RESULT_R10 |
