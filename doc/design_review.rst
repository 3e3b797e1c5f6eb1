Design review: every finding, its fix and what shows it
=======================================================

One table for every finding raised against the design: R1 to R10 (review of the plan, before
any circuit), S1 to S5 (second review of the plan and the specification), F1 to F4 and the
lesser findings L1 to L5 (review of the first landing, netlists and waveforms at typical).
Each row gives the failing case, its severity (high: a row of the specification or a device
is lost; medium: a figure or a corner is at risk; low: run time, clarity), the fix in the
design (or why none), the bench, row or test that covers it, and its status. "Met" stands only
where that run was made and met its figure; the runs are named, and every figure is from the
schematic netlists (no block is drawn yet). Open items are also in signoff/pending, which CI
prints. CI = the sign-off run of ``make check`` on this revision (README names the run).

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 24 20 22

   * - case
     - failing case
     - severity
     - fix
     - covered by
     - status
   * - R1
     - ramp-up misses 1 ms at the fast corner at a 2.7 V cell (load ignored in the budget)
     - high
     - divider 35 MOhm MIM-compensated; C_eff 30 pF in 3x; reservoir 800 pF effective; sinker
       idle <= 20 nA; precharge of VDC toward the cell
     - locked row rampup (benches/rampup.sp, every corner at 2.7 V); blk_div; sinker_idle
     - rampup met at slow, tt and fast: 686, 696 and 736 us in CI (doc/failures.md 61);
       open: the row names the extracted pump core, which is not drawn yet (signoff/pending,
       pump_core-layout).
       sinker_idle met in CI
   * - R2
     - decision latency lets one extra packet through
     - high
     - decision flop at the end of the transfer, resynchronised half a period later, gates the
       next transfer
     - tests/ctrl_r2_tb.sv; ctrl_bench (tests/ctrl_tb.sv); planted fault logic_decision_edge;
       ripple and regulation rows
     - met in logic (ctrl_r2_tb, ctrl_bench 0 failures, fault caught, CI); regulation_1v5,
       regulation_2v4 and ripple met in CI at every corner
   * - R3
     - top-plate switches have no fixed higher terminal
     - high
     - max-selector n-wells and off-levels; min-selector p-wells; a keeper on each selector
       well whose two inputs are equal while its switch conducts (doc/failures.md 61)
     - blk_pump_step; stress (well and junction forward bias, junction_fwd)
     - block bench in CI; stress in CI misses junction_fwd (signoff/pending)
   * - R4
     - flying caps reverse; drivers across them collapse
     - high
     - floating drivers on bootstrap rails; no 2x/3x transfer into a low VDC (F1)
     - blk_pump_start (row pump_start); startup; stress
     - see F1
   * - R5
     - the sinker fights the loop and cannot stop at 0.9 V
     - high
     - built-in detector threshold, SR latch cleared by the stop comparison, coarse and fine sink
     - blk_sink, blk_sink_steps, sinker_idle; rampdown
     - sinker_idle and rampdown met in CI at every corner
   * - R6
     - logic-rail extremes: random latch states, kicks above 1.98 V
     - high
     - vlogic_ok forces the safe state; reset = !en or !vlogic_ok; cascoded ls_up input; ls_down
       through kit buffers
     - blk_vok_ramp (vok_margin); startup_late, startup_early; rating_core
     - vok_margin met in CI; startup_late and startup_early met at every corner in CI;
       rating_core missed at fast, 2.065 V: the kit output buffers of t_abb and t_abot on the
       1.98 V rail (doc/failures.md 62, signoff/pending)
   * - R7
     - a bootstrap refresh diode over its rating
     - medium
     - the bridge's refresh diodes are gone (MOS refresh, F4); rating_diode judges the diodes
       left in the pump core
     - stress (diode_margin_v)
     - rating_diode met at every corner (margin 1.15 V at fast) in CI
   * - R8
     - offset budget from the per-device mismatch figure
     - medium
     - pairs sized from pair figures; sigma(Vos) budget 3 mV
     - cmp_offset (8 fixed-seed samples); regulation_0v3_mismatch
     - cmp_offset and regulation_0v3_mismatch (10 fixed-seed samples at tt) met in CI
   * - R9
     - dead time from delay cells, driver skew
     - high
     - break-before-make by handshake on acknowledgements sensed after the level shifters
     - ctrl_bench; pump_nonoverlap (blk_pump gap_min_ns)
     - met in CI
   * - R10
     - CI time
     - low
     - controller co-simulated in the whole-driver decks (d_cosim, Icarus); ls_up with 13 MOS;
       one solver setting; bench times recorded
     - README bench table; points_per_period printed by the regulation benches
     - open: 57 to 157 time points per pump period (budget 250) and every whole-driver bench in
       CI, but a 1.15 ms run takes 4.1 minutes alone (target 3) and the CI of 56927ad 248
       CPU-minutes on eight cores (aim 150; the two-core run not made): the cost is per time
       point, set by the device count, and the stress benches take the largest share (README;
       signoff/pending ci-budget). The latches that the loose options flipped inside one step
       (pump core and bridge, doc/failures.md 63, 66, 67) now carry ~50 fF a node: no
       uncommanded change of state in the runs of those entries
   * - S1
     - reservoir MIM over its 5 V range
     - high
     - two series banks, midpoint held at VDC/2 by the divider
     - rating_mim (stress)
     - met at every corner (3.64 V at fast) in CI
   * - S2
     - precharge to the cell overshoots the bottom of 2x
     - high
     - precharge only while 2x or 3x is wanted, VDC below 0.7 VBAT (vhi) and below target;
       stops at once (not at a clock) when vhi or the regulation comparator rises
     - step0v9_peak, step0v9_settle; ctrl_bench models the precharge
     - logic in CI; step0v9_peak and step0v9_settle met at every corner (97.3 mV at tt and
       66.1 us at fast worst) in CI
   * - S3
     - DC or 500 Hz passes the bridge rows
     - high
     - regulation benches print the mean and each half's mean
     - polarity_* rows at 1.5 and 2.4 V
     - met in CI at every corner at 1.5 V (reg_1v5) and 2.4 V (reg_2v4)
   * - S4
     - safe state released before the level shifters work
     - high
     - vlogic_ok trips above the lowest rail at which ls_up resolves
     - vok_margin (blk_vok_ramp); startup_late
     - vok_margin met in CI; startup_late met at every corner in CI
   * - S5
     - controller sealed in one channel
     - medium
     - ctrl_clk shared, ctrl_ch per channel; the co-simulation generator takes --channels N
     - tests/test_ctrl_cosim.py (a second channel joins the one Icarus instance)
     - met (pytest in CI)
   * - F1
     - start-up runs 3x transfers into reversed flying capacitors
     - high
     - the mode stays 1x until vhi (VDC above 0.7 VBAT, a comparator on the divider's midpoint
       against a ladder tap), which bounds a unit's reversal at a 2x entry to 0.3 VBAT and at a
       3x entry to 0.15 VBAT; precharge until vhi (a 2x detour before 3x was tried and dropped,
       doc/failures.md 52)
     - ctrl_bench (model of vhi and the precharge); blk_pump_start (pump_start);
       stress and stress_1v5 (pump_vmin, junction_fwd)
     - controller met in CI (ctrl_bench, blk_ctrl_ch); pump_start met at slow, tt and fast
       with the bench that follows the controller's start (rise_min_mv 19.2 to 23.8,
       schematic); stress and stress_1v5 at slow, tt and fast (CI of 56927ad): pump_vmin -0.97
       to -1.69 V and junction_fwd 0.89 to 1.18 V missed, open (signoff/pending)
   * - F2
     - the limit cycle at VREF 0.3 V is wider than the ramp-down band at fast
     - high
     - regulation comparator with a smaller hysteresis (wh=0.7: 14.0 mV at 0.3 V, fast, against
       29.7 mV); rampdown records 1.05 ms after the step and takes the last entry into the band
     - blk_cmp (hysteresis_mv_0v3); rampdown
     - blk_cmp and rampdown met in CI at every corner; regulation_0v3 met in CI
   * - F3
     - a 2x entry below VBAT overstresses XPsa1's gate and XCma
     - high
     - as F1; blk_pump probes every device on a flying-capacitor top
     - stress_1v5 (start at 1.5 V, every entry); blk_pump vtop figures
     - stress_1v5 at slow, tt and fast (CI of 56927ad): rating_mim_1v5 met (3.89 V at fast);
       rating_gate_1v5 met, 4.08 to 4.59 V (the gate-drive PMOS of the vdc switches moved into
       the domain wells, selectors gated by the domain tops, NMOS window clamps: doc/failures.md
       64, 68)
   * - F4
     - forward-biased p+/n-well diodes are substrate PNP emitters
     - high
     - MOS switches for the precharge, the window clamps and the bridge's bootstrap refresh
     - junction_fwd (stress); blk_hbridge prints fwd_max_v
     - bridge done: MOS refresh, fwd_max_v 0.17 to 0.24 V in CI (blk_hbridge;
       doc/failures.md 39-51); pump core: no p+/n-well diode left (MOS precharge and MOS
       window clamps) and the selector wells that tie are held by keepers (doc/failures.md
       61), but the stress runs still show forward junctions of selector wells, stack nodes
       and domain latch nodes at the lifts, 0.89 to 1.12 V at slow, tt and fast (CI of
       56927ad; doc/failures.md 58): open; junction_fwd in CI (signoff/pending)
   * - L1
     - reg_0v3's window depends on where the limit cycles fall
     - medium
     - the regulation mean is taken over whole limit cycles (first to last upward crossing of
       the window's mean)
     - benches/reg.inc
     - built; reg_0v3 in CI at every corner
   * - L2
     - MIM plate order differs between cells
     - low
     - first terminal (c0) the top plate everywhere, bottom plate on the node that tolerates it
     - reading of every cell
     - done in every cell that this revision carries
   * - L3
     - VBAT ideal, no on-chip decoupling
     - medium
     - the benches feed the cell through 4 Ohm and 2 nH; 100 pF of MIM decoupling in the macro
     - reg_1v5 and reg_2v4 print vbat_bounce_mv
     - reg_1v5 and reg_2v4 in CI (figure printed, no row)
   * - L4
     - the transistor controller stepped over a pump edge (trtol 20)
     - medium
     - controller benches at trtol 7 with a 50 ns step bound (benches/opts_ctrl.inc); rst_n
       released on the falling edge
     - blk_ctrl, blk_ctrl_ch (ctrl_spice_*)
     - first transfer at 46.0 us in blk_ctrl_ch at tt, as in Icarus (46 us)
   * - L5
     - stale comments in pump_core
     - low
     - rewritten with the core's redesign (MOS precharge, MOS window clamps, well keepers)
     - reading
     - done: the comments describe the core as built
   * - P1
     - a window-driven PMOS of a lifted domain past 5 V: 3.3 V cell, slow or typical, cold
     - high
     - substrate NMOS window clamps (doc/failures.md 68)
     - rating_gate_pump3x, rating_gate_pump2x
     - met in CI (4.77 V at slow) and at 18 crossings each (signoff sim, schematic)
   * - P2
     - the bridge's latch input PMOS past 5 V at each reset: 3.3 V cell, cold, VDC near 4.5 V
     - high
     - rb's clamp XPrc W=8 (doc/failures.md 69)
     - rating_gate_hbridge (blk_hbridge, three VDC copies)
     - met in CI (4.65 V at slow) and at 18 crossings (signoff sim, schematic)
