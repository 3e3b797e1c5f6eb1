# Design failures met

Each entry: symptom, cause, fix, and the run that showed it (bench, corner; schematic netlists
unless said otherwise). Newest last.

## bias
1. **Start-up device without a model.** Symptom: ngspice "could not find a valid modelname" for
   the start-up PMOS (blk_bias, tt, first run). Cause: l = 80 um is beyond the kit's largest
   g5v0d10v5 length (20 um). Fix: four l = 20 um devices in series.

## kit devices
2. **`mult=` alone does not multiply a kit device.** Symptom: found by reading the kit model
   before any run: `mult` only scales the mismatch term of sky130_fd_pr devices. Fix: `m=N mult=N`
   wherever a kit device is multiplied (never on the project's own subcircuits).

## benches
3. **Measures that use other measures.** Symptom: "Undefined parameter" from `.meas ... param=`
   in blk_bias and, in a deck with a `.control` block, a second evaluation of every `.meas` that
   printed `failed` after the good value (t2 experiment, tt). Cause: ngspice evaluates netlist
   measures again after a control-block `run`, without the earlier results. Fix: decks with a
   `.control` block compute derived figures there (`meas`, `let`, `echo name = $&name`).
4. **Figures lost to a second transient** (blk_cmp, tt): a second `tran` in the control block
   replaced the first run's vectors before they were printed. Fix: print before the next run.
5. **`when` against a vector** (blk_sink, tt) found nothing. Fix: compare against a scalar.

## cmp
6. **First comparator latched hard.** Symptom (blk_cmp, tt, first run): the cross-coupled load
   with the PMOS pair's drains on its nodes latched at 0.2 V / 1.8 V, the PMOS pair was cut off at
   0.3 V common mode (hysteresis 0.5 mV), hysteresis was 56 mV at 1.5 V and there was no trip
   within +-40 mV at 2.4 V. Cause: the positive-feedback load set the input pairs' drain levels.
   Fix: both pairs folded into one summing mirror, with hysteresis from a small current
   (about 0.11 uA) steered by the output.

## sinker
7. **Stop level off by 10 mV.** Symptom (blk_sink, tt, first run): VDC stopped at 0.968 V,
   outside the band. Cause: the w = 0.42 l = 20 PMOS source gives about 30 nA, not 21. Fix: the
   offset resistors retuned, the low-pass node's sink widened so that both offset currents match
   (their sum in VREF cancels), RLP/CLP rescaled.
8. **Apparent 84 mV undershoot** (blk_sink_steps, tt, step to 6.0 V). Cause: the load's droop
   (about 0.9 mV/us over 100 us, no pump in that bench), not the sinker. Fix: undershoot is
   measured within 2 us of the sink's last turn-off.
9. **Shutdown sink dumps the reservoir on every reset.** Symptom: in the whole driver at tt
   (reg_1v5 speed run, 0 to 0.53 us), VDC fell from the 4.5 V preset by 0.15 V within half a
   microsecond, while the controller was still in reset. Cause: `force` (reset or safe state)
   turned on the coarse sink (about 360 uA) as well as the fine one. Fix: force drives the fine
   sink only (about 8 uA: VDC to 0 in about 1 ms at shutdown); the coarse sink serves only the
   latch.

## level shifters and vlogic_ok
10. **vlogic_ok raised ok during the cell ramp with the logic rail absent** (blk_vok_ramp, tt:
    ok high from 10 to 22 us). Cause: the long PMOS chain does not conduct below about 1.5 V of
    cell supply while its inverters already work at about 1 V. Fix: a MIM from vbat to the
    detector's internal node, and MIMs that set the inverters' start state.
11. **vlogic_ok tripped late** (about 1.41 V on the ramp). Cause: 200 fF on the sense node and the
    chain's slow response. Fix: a 20-device chain, 100 fF MIM, rebalanced hysteresis.
12. **ls_down overshot the logic rail by 126 mV** (blk_ls_down, slow). Cause: the node feeding the
    kit buffer floated briefly while the VBAT-level gate switched. Fix: a slower first stage and a
    MOS capacitor on that node (27 mV at slow, 8 mV at fast).

## hbridge
13. **High side half on in reset** (blk_hbridge, tt, first cut: out at 0.23 V, gate-source 1.19 V,
    current from vdc through both switches of a leg). Cause: pulling a latch node through a PMOS
    cascode with its gate on the output stops at about out + 1 V, where the latch NMOS still
    conducts. Fix: direct cascoded pull-downs driven by edge pulses, and a level reset while the
    low side is on.
14. **The kit's p-well / deep-n-well diode model stalls a floating node** (blk_hbridge, tt: the
    output drifted -0.1 V per 4 us, time steps shrank to 0.2 ns, a 2 ms run was stopped after
    21 minutes, or the operating point failed). Cause: the model's series resistance works out to
    about 1e-12 Ohm. Fix: that junction is folded into the high-side NMOS's drain junction area
    (the deep n-well sits on vdc, so it is the same junction).
15. **False supply current through the refresh diode** (blk_hbridge, tt: about 3 uA from vbat for
    a 10 um2 diode_pd2nw_11v0). Cause: rounding in the same near-zero series resistance. Fix: a
    minimum-size diode (0.25 um2): tens to hundreds of nA.
16. **Bootstrap droop of 2.2 V over a half period** (blk_hbridge, fast, 125 C). Cause: deep n-well
    to substrate leakage when the deep n-well was tied to the bootstrap node. Fix: deep n-well on
    vdc, the latch PMOS in a plain n-well on the bootstrap node, bootstrap MIM raised to 2 pF
    (droop now 520 mV).

## pump_core
17. **Floating driver domains crawled** (whole driver, tt, 25 us speed deck: 134 s). Cause: the
    first cut passed commands into the bootstrapped domains as MIM/resistor edge pulses; between
    edges the domain latches and the refresh node rested on capacitance alone, and the kit's
    p-well / deep n-well diode models on those nodes forced sub-ns steps. Fix: latches set and
    reset by full-swing windows decoded from static levels of the ground domain, static forcing
    while a domain sits at ground, and the well junctions modelled by diode_pw2nd_11v0.
18. **Static cascoded level shifters into a domain could not flip its latch** (blk_pump, tt).
    Cause: a PMOS cascode with its gate on the domain's low rail stops a pull-down one threshold
    above that rail, where the latch NMOS still conducts (as in entry 13). Fix: as entry 17.
19. **Precharge path stalled the simulator** (whole driver, tt, VREF 1.5 V: time step 1e-18 s at
    41.0 us, as soon as c_pre rose; the same with the precharge PMOS and diode alone, whether the
    diode was forward or reverse biased). Cause: the diode_pd2nw_11v0 default series resistance
    (600e-12 times the area scaling) only adds an internal node with a conductance near 1e12 S.
    Fix: every diode_pd2nw_11v0 and diode_pw2nd_11v0 instance passes rs_int=0, as the kit's own
    ESD diode cells do.

## controller
20. **1x transfers right after reset discharged VDC** (whole driver, tt, VREF 1.5 V: VDC from
    4.39 to 4.05 V in two periods, B1's top left at 4.04 V, above the cell supply, after which
    the next phase 1 stalled the simulator). Cause: the mode register resets to 1x and holds a
    synchronised comparator value only from the third rising edge; a 1x transfer with VDC above
    the cell supply connects a unit charged to VBAT across the higher VDC. Fix: no transfer until
    the third rising edge after reset (`ready` in rtl/ctrl_ch.sv; the reference model of
    tests/ctrl_tb.sv follows it).
21. **Group 1 and group 2 overlapped in a reset during a transfer** (tests/ctrl_tb.sv, first
    run). Cause: reset raised the bottoms' group-1 line without waiting for ack2. Fix: in reset
    group 1 also waits for ack2 low.
22. **Singular matrix with the gate netlist** (whole driver, first run). Cause: `run` was an
    assign of the reset input in the synthesised netlist, so two ports of the generated leaf were
    one net. Fix: `insbuf` after `opt_clean` in scripts/synth_ctrl.tcl gives every output its own
    driver.

## benches and run time
23. **Every bench with a control block ran twice** (whole driver profile deck, tt: two
    transient analyses in one log, 58 s and again 48 s). Cause: in batch mode ngspice runs the
    circuit once more after the control block. Fix: each control block ends with `quit`.
24. **Whole-driver runs too slow for CI** (reg_1v5 at tt did not finish in 20 minutes; 40 us of
    the whole driver took 167 s of transient at reltol 1e-4 and trtol 7: 4955 time points, 1514
    rejected, most of them in bursts of 200 to 600 picosecond steps right after each clock edge
    inside the kit's flops). reltol 1e-3 with trtol 20 ran the same 40 us in 31 s, but there the
    controller's flops switch wrongly (entry 26). Fix so far: trtol 20, a maximum step of 1 us,
    the controller's cells extracted from their layout (entry 27); 60 us still take about
    3 minutes (y6 profile run at tt), so a 1.15 ms regulation run takes about an hour. Open:
    CI stops whole-driver runs at 5 minutes and their rows stay pending.
25. **stress read a cut-short run as a result** (stress, tt, 5 us trial: "Timestep too small"
    during the VBAT ramp, yet figures were printed from the partial record). Fix: scripts/stress.py
    fails on an aborted analysis or a record that ends before the deck's stop time.
26. **The bridge sequence never left polarity C in the whole driver** (whole driver, tt, reltol
    1e-3: hsn turned off and on again every period, the low sides never changed; the same with
    ctrl_clk alone on kit buffers, while the gate netlist in Icarus stepped C -> C_OFF -> Z ->
    A_PRE -> A). Cause: at loose solver options the time-step control and the Newton tolerance
    let the ~1 fC internal nodes of the kit's flops go wrong; the direction flop flipped about
    1 ns before its clock edge and its neighbours sampled the new state. Runs of ctrl_clk alone
    (benches/blk_ctrl.sp and its first form): wrong at reltol 1e-3 (any trtol, chgtol down to
    1e-19, abstol 1e-15, trapezoidal or gear), 3e-4 and 2e-4, at the default chgtol 1e-14, and
    at trtol 50 or 100; right at reltol 1e-4 with chgtol 1e-15 to 1e-17 and trtol 20 or 30, and
    at reltol 1e-6. A next-state register on the other clock edge did not help (tried, taken
    out again). Fix: every deck runs at reltol 1e-4 and chgtol 1e-16 ([spice] options and
    benches/opts.inc), and blk_ctrl / blk_ctrl_ch check the controller's transistors at exactly
    the whole-driver options at every corner.
27. **The kit's SPICE views of the logic cells have no junction areas and no node
    capacitance** (found in the profile of entry 24: flop-internal nodes swinging 3.5 V within
    10 ns at every clock edge, at time steps of 0.5 ps). Fix: the controller leaf uses the kit
    cells extracted by Magic from the kit's own layout views (scripts/extract_sc.tcl, device
    junctions and node capacitances of 0.1 fF and more; scripts/ctrl_leaf.py). Profile runs at
    tt, reltol 1e-4 (not committed): the first clock edge in reset took 194 time points with the
    kit's views (chgtol 1e-17) and 96 with the extracted cells (chgtol 1e-16); 60 us of the
    whole driver 249 s (kit views, maximum step 100 ns) and 183 s (extracted, 1 us). With the extracted cells
    the first transfer comes up to two pump periods later than in the gate netlist in Icarus
    (46 us): blk_ctrl_ch in CI gives 46 us at fast, 56 us at slow and 66 us at tt, inside the
    70 us bound of ctrl_spice_start. The likely cause is the reset release: rst_n rises just
    after a clock edge that also clocks the flops it resets (not analysed further).
28. **pump_core does not start from empty capacitors in 3x** (blk_pump_start, tt: ngspice stops
    at 11.06 us, time step 6e-21 s at m_pa, the n-well of the par switch). In the second phase 1
    both A tops are pulled about 1 V below ground by the reversed flying capacitors, and the
    well selector follows them below the substrate. Open (pending row pump_start). The
    whole-driver start-up precharges VDC toward VBAT before 3x transfers; whether it avoids this
    state is not shown yet (startup does not finish inside CI's cap).
29. **A leaner ls_up cost almost as many time points as the old one** (time-point count at tt:
    blk_ls_up's source and loads with a 100 kHz input, 51 us, at the whole-driver solver options
    reltol 1e-4, trtol 20, chgtol 1e-16, maximum step 1 us; run outside CI, deck not committed).
    The old ls_up took 164-175 accepted points per input edge, the source alone 61-72. The ok
    gating folded into the latch (15 MOS instead of 22: enable NMOS in the na stack, a PMOS
    forcing na high, output inverters on the latch nodes) took 148-161; stronger latch PMOS
    139-151; a self-timed strong pull-up with weak keepers 144-163. Cause: the points follow the
    number of transitions in sequence, not their speed: in -> latch node falls -> the other
    latch node rises through a weak PMOS -> the outputs, each 200 fF transition costing 20-40
    points and each weakly driven node a long settling tail. Two ideal VBAT-level drives on the
    output inverters (the floor) took 105-113. Fix: the outputs are the latch nodes (one stage
    to the first output edge, one more to the second): 138-139 points per edge with both
    outputs loaded, 128-135 with one, 13 MOS.
30. **A stronger latch PMOS lost the lowest logic rail** (private ramp of the logic rail 0.6 to
    1.6 V in 50 us with a 1 MHz input, ok tied high, slow: the latch with W=1 L=0.5 PMOS
    resolved only at 1.35 V, above the detector's 1.347 V trip: vok_margin would go negative).
    Cause: a ratioed latch fight against a PMOS at full Vsg = vbat. Fix: each pull-up is two PMOS
    in series, the lower one gated by the logic input of the stack that fights it; during the
    fight it sees only Vsg = vbat - vlogic.
31. **That series PMOS is strongest at the fast corner** (same private ramp: PMOS W=4 with
    stacks W=8 resolved at 1.23 V at fast, 48 mV under the 1.278 V trip, against 1.17 V at slow).
    Cause: at fast, vbat - vlogic is largest (3.3 V cell) and |Vtp| lowest (125 C). Fix: stacks
    W=10, PMOS W=3: blk_vok_ramp ls_min_v 1.152 V tt, 1.118 V slow, 1.149 V fast (vok_margin
    170, 228, 130 mV).
32. **The cascode midpoint of ls_up rose above the logic rail** (blk_ls_up, tt, with the enable
    NMOS at the bottom of the na stack: mid_max_v 1.883 V against a 1.8 V rail). Cause: while ok
    was low, the node between the input and the open enable floated, and the input's edges
    kicked it and the midpoint above vlogic - Vt. Fix: the enable sits at the top of the stack,
    next to the output; the input's source is vss again (mid_max_v 1.43 V tt, 1.79 V fast).

## pump_core without delay lines (a redesign not adopted in this revision)
A rewrite of pump_core's control (refresh from the bottom gate, windows closed by replica-PMOS
switch senses, acknowledgements from the senses, precharge PMOS in a selector well, no diodes)
reached 3x again (C_eff 29.0 / 28.9 / 28.7 pF slow / tt / fast in blk_pump) but missed the
junction and precharge items below and cost 20 to 36 % more time points per period than before
(1420-1564 against 1134-1211 of its first form, blk_pump at tt): the core in cells/ is still the
one with delay lines. Its failures are kept here for the next attempt.

33. **pump_core without delay lines: 3x weakened, gate and junction limits missed** (blk_pump at tt,
    schematic after the control rewrite: ceff_3x_pf 19.7 against 28.7 before, vtop_max_v 5.37 V
    at the start of a 3x transfer, vmin_node_v -0.70 V at the first 1x transfer, fwd_max_v
    1.08 V in 2x, vdcsw_p1_vgs_v 1.43 V against 0.95 V, vboot_max_v 3.66 V; blk_pump_start at
    slow, tt, fast finishes, but in its 3x cycles VDC stays at VBAT, rise_min_mv -0.002 at fast).
    The rewrite replaced the refresh delay (pc_dly) by "top commanded and bottom gate seen high",
    the 25 ns edge windows (pc_win) by windows closed by the switches' sensed state, the window
    clamp diodes by resistive dividers, the precharge diode by a PMOS in a selector well, and the
    RC acknowledgements by replica-PMOS senses. Cause not found yet; first suspects: par or
    t_abb not fully on in 3x (C_eff near one unit pair), the set windows of t_abb/t_bvdc closing
    before their latches flip at the lift, and the vdc switches' gates left at the old level
    when the top falls (the turn-off window now ends as soon as the sense reads off). Open.
34. **3x C_eff 19.7 pF and ack2 held high: the switch senses never read "off"** (blk_pump, tt,
    schematic of entry 33; node waveforms of a 3x-only run: in every phase 1 the sense node of
    t_bvdc and t_abb stayed at 1.54 V, its reader input at 2.14 V, bv_off and abb_off low). Cause:
    the reader's 0.42/1 keeper (~23 uA, doc/tables) was as strong as the sense's 0.42/4
    pull-down (~20 uA), so the node hung between the two; the reset window of t_bvdc stayed open
    through phase 1 and its divider and turn-off PMOS held the switch gate at vbat while vdc stood
    above it (|Vgs| 0.77 V), draining ~48 mV of vdc per period back into B1's top. Fix: keeper
    0.42/4 (~5 uA); ceff_3x_pf 28.8 at tt (vdcsw_p1_vgs_v 0.87 V, was 1.43 V), 29.0 at slow, but
    27.9 at fast: there the gate of t_bvdc, left floating at mcb ~ vdc when the window closes
    (vdc - vbat inside the selectors' threshold), followed B1's top down through the switch
    overlap (|Vgs| 0.74 V, above the fast threshold). Fix: a 0.1 pF MIM from that gate to vdc;
    ceff_3x_pf 28.7 and vdcsw_p1_vgs_v 0.64 V at fast.
35. **Phase-1 and 1x edges drive pump nodes below ground and selector wells forward** (blk_pump,
    tt, after entry 34: vmin_node_v -0.75 V, fwd_max_v 1.03 V). Causes seen in the waveforms:
    (a) a 1x transfer from a low vdc pulls B's bottom to -0.7 V: the top path (20 um PMOS and
    the NMOS pair, ~0.25 kOhm) against the 6 um bottom NMOS (~0.4 kOhm) sets bb = -I R_b;
    (b) a 2x or 3x transfer into vdc below vbat leaves the units reversed, and phase 1 grounds the
    bottoms before the tops are tied (the refresh waits for the bottom gate), so the tops and la,
    lb fall to -0.75 V; (c) at every lift (t_abot on) the tops jump by vbat in a few ns and the
    cross-coupled well selectors (m_av, m_pa, m_bv, m_pb, w_*) lag by up to 1 V: both inputs of a
    selector rise together, so only the junction can lift the well. Open (see the pump_core notes).
36. **Precharge switch left on after its window at the slow corner** (blk_pump_start, slow,
    controller-like sequence: VDC passes 0.7 VBAT at 64.6 us, then the 3x cycles stall at
    2.95-2.98 V, rise_min_mv 1.9). Cause: the off-level of XMpre's gate is vbat through a PMOS
    gated by vdc, which conducts only while vdc < vbat - |vth|; the controller stops the
    precharge at 0.7 VBAT, 0.81 V under a 2.7 V cell, inside the |vth| of 1.12 V at slow, so the
    gate stays near vss and the switch ties vdc to the cell. (The old 0.36 mA switch filled to
    vbat before stopping and hid it.) Open: the off-level needs a vdc-against-vbat decision with
    no dead zone. Seen in the node record of that run: g_pre at 0.05-0.43 V from 64 us to the end,
    the switch carrying 10-17 uA from vdc back toward the cell.

## whole driver with the co-simulated controller
37. **"time reversal in Icarus Shim VPI" voided a reg_1v5 run at slow** (reg_1v5, slow, the first
    co-simulated runs: the run finished, but ngspice's log carried "Error: time reversal
    (3.1014499e-05->3.101353423e-05)", which voids a sign-off run; tt and fast were clean).
    Cause: ngspice rejected an analog step after the Icarus side had advanced into it; the shim
    reports any step back longer than one tick, and the kit's functional models declare a 1 ps
    precision, so the tick was 1 ps against a 0.96 ns step back. Fix: the co-simulation is
    compiled from a build copy of the kit's models at 1 ns precision (their delays stay 1 ns a
    cell), so the tick is 1 ns (Makefile, scripts/ctrl_cosim.py).
38. **Where the whole driver's time points go** (profile run, tt, reg_1v5 deck from 60 to 90 us
    with every node saved, schematic; not committed: 2891 points in three periods, 2459 of them
    under 1 ns). For each step, the node with the largest change of slope against its tolerance
    was counted: pump_core's control nodes set 1570 of the short steps (edge windows rw_av and
    set_av, the latches of c_top and par, the refresh delays, the bottoms ab and bb), the two
    ls_down of ack1 and ack2 about 360 (their slow first stage, the hold-down node and the kit
    buffer), the ls_up about 120 and the controller's output buffers about 100. A reg_1v5 run
    takes 396 accepted points per pump period (13 to 19 minutes for 1.15 ms on one thread);
    the startup deck's precharge phase 760 (startup at tt did not finish in 30 minutes).
    Open: the budget is 250 points per period and 3 minutes a run (signoff/pending).

## hbridge with a MOS bootstrap refresh (F4)
39. **The held output dipped below vss when the other leg's low side turned on** (blk_hbridge,
    tt, first cut of the MOS-refresh bridge: outn at -0.39 V when outp fell from 7.5 V, and
    ngspice stopped with "timestep too small" at the reset cascode's source of the N leg). Cause:
    the 10 pF electrode discharges through the low side that turns on and, in series, through
    the low side of the other leg that holds it; two equal W=4 switches split vdc between them.
    The earlier bridge had the same dip unmeasured. Fix: a weak low side (W=0.42 L=1) discharges
    the electrode; the strong one (W=4) comes on once out is low (handshake on out through an
    NMOS with its gate on vbat) and then latches on while ls is on. A first form without the
    latch released the holder as soon as the other leg's high side lifted out (outp crossed
    3.75 V during phase C); a form that took the other leg's line as memory had no unique
    operating point (singular matrix at power-up in the safe state).
40. **The kit's pw2nd diode on a cascode's deep n-well collapsed the time step** (blk_hbridge,
    tt, same run: trouble at x75.xln.csr, forward bias ~0.15 V; with plain capacitors in its
    place the run went through). Fix: the deep n-well to substrate junction of each cascode is
    carried as extra drain area of the NMOS that drives its source (MOS junction model), as the
    earlier bridge did.
41. **A cascode's drain junction conducted when its source rose** (blk_hbridge, tt: 1.04 V
    forward at lsp off, refresh cascode with its source and p-well on l1, the low side's first
    inverter). When ls went off l1 rose to vbat under a drain left at 0. Fix: the refresh
    cascode gets its own switch to vss (gate lg), so its source only floats up through the
    cascode itself.
42. **The reset pulse drove q 0.7 V under out** (blk_hbridge, tt, reset at 7.5 V: the latch
    node's n+ in the p-well on out conducted). The pull-down (switch W=0.42 L=1) took q down
    before the weak latch PMOS raised qb to turn the holding NMOS on. Fix so far: pulse switches
    L=2 (0.44 V left at 7.5 V); open, see the bench's fwd_max_v.
43. **The refresh gate stays above bt while out falls** (blk_hbridge, tt: 0.58 V forward,
    p+ in the n-well of bt, 0.46 us after lsp on at 7.5 V). gr holds bt on its own capacitance
    through the break-before-make period; when out (and bt) fall over ~1 us through the weak
    low side, gr is not pulled down as fast and its p+ junctions forward-bias into bt. Open.
44. **The high side never turns on at fast** (blk_hbridge, fast, after entry 42: gate drive 0 V,
    RMS error -98 %, bt never above 3.3 V). The set pulse does not flip the latch at fast: the
    RC pulse is shortest there (res and cap low, tau ~10 ns) and the L=2 pulse switch is
    weakest against the latch PMOS at 125 C. Open: the pulse switch strength and the latch
    PMOS need re-sizing across corners (and entry 42's undershoot solved otherwise).
    Fixed by entry 45.
45. **Timed pulses and ratioed flips replaced by levels** (fixes 32-34). Symptom: entries 42-34
    (set fails at fast, reset undershoot 0.44 V, refresh gate 0.58 V above bt). Cause: the RC
    edge pulses are shortest where the switches are weakest, and a pull-down that fights the
    latch's own PMOS either loses (set) or outruns the other node and takes its node under out
    (reset). Fix: the vbat domain pulls only input nodes (sb, rb, fb) that carry p+ and gates
    alone, clamped to out - |Vtp| by a diode-connected PMOS; they turn input PMOS of the latch
    on, against latch NMOS 4x weaker. Set released by a handshake on the gate (sg), reset and
    refresh request as levels, the refresh latched on fb. blk_hbridge, all three corners.
46. **Static current of the out sense at vdc 0.9 V** (blk_hbridge, tt: q_vbat_pc 3.9 nC per
    period). Cause: so = out = 0.9 V sat mid-rail on an inverter while the high side was on.
    Fix: the sense is a NOR with hs, whose PMOS stack is off whenever hs is high.
47. **The bootstrap dropped under vbat before the refresh** (blk_hbridge, tt: Pr's vbat-side p+
    and the idle cascode drains 0.4 V forward at the end of A_OFF). Cause: with the refresh
    waiting for the low side, bt followed out to 0 carrying the charge spent in the half period.
    Fix: the refresh request is hs low AND out under ~1 V, so Pr holds bt at vbat while the
    discharge takes out the rest of the way; Pr W=4 L=1 also holds bt during a set.
48. **The held output was kicked 1.1 V up** when the other leg's W=4 high side turned on
    (blk_hbridge, tt), and the held leg's refresh switch dragged its bootstrap 0.24 V under
    vbat. Cause: the W=4 L=0.5 high side charged the 10 pF at ~3 mA, more than the held low
    side carries at 0.3 V. Fix: high side W=1 L=0.5 (0.2-0.3 mA, out rises in ~0.3 us).
49. **The gate sense NMOS's drain junction came forward as g fell** (blk_hbridge, vdc 0.9 V:
    0.77 V at turn-off; 0.5 V in A_OFF after sg had crept above vbat on its leakage). A
    pull-down of sg to vss pulled g under out (0.47 V) before the latch had reset; a body on so
    failed because so itself lags out (body effect, 0.47 V); a long pull-down's gate kicked sg
    under vss and the pw2nd well diode stopped the run at fast. Fix: a keeper holds sg at vbat
    while hs is high, and at turn-off a switch takes sg to so (<= out) before g falls; so has a
    weak pull-down while hs is low; the deep n-well is carried as drain area of that switch.
50. **The bootstrap drooped 0.52 V per half period at fast** (blk_hbridge, fast). Cause: the
    cascode sources floated above vbat on their channel leakage from the floating nodes, and
    the deep n-wells' leakage at 125 C was drawn from the bootstrap through them (1.4 nA found
    by an operating point of one leg). Fix: a PMOS above each switch holds the source at vbat
    while idle (cascode Vgs = 0), L=1 cascodes. Left: 0.31 V per half period at fast, from the
    clamps' and the cascodes' subthreshold leakage (~90 pA each); the gate drive stays >= 2.5 V.
51. **Gate kicks of long switches** (blk_hbridge, fast: runs stopped, "timestep too small" at
    hb, as a cascode source or sg went 0.1-0.3 V under vss; a switched L=8 pull-up kicked the
    set cascode's source 0.3 V above its drain). Fix: switches L <= 2, the set cascode's
    pull-up always on (no switched gate), pw2nd diodes only on nodes that never forward-bias.

## controller
52. **A detour through 2x discharged VDC after a reset at VREF 2.4 V** (reg_2v4, tt and fast, the
    sign-off run of the first vhi controller: VDC preset at 7.2 V fell to 6.64 V in the first
    0.1 ms and recovered by 0.23 ms, so the ripple over the window read 477 mV at tt and 454 mV
    at fast against 400 mV). Cause: the rule "a step from 1x into 3x takes 7 periods of 2x
    first" (meant to lift a low VDC to about VBAT before 3x) also applied after a reset, when
    the mode register starts in 1x while VDC stands at 7.2 V; 2x tops reach only 2 VBAT = 6 V
    and drew charge out of VDC. Fix: no detour; the mode enters 3x straight from 1x once vhi
    (VDC above 0.7 VBAT) has passed its synchroniser, which bounds a unit's reversal at a 3x
    entry to 0.15 VBAT. Shown by reg_2v4 outside CI (README).

## whole-driver solver options
53. **Whole-driver runs took four times the time points they needed** (trial runs of the reg_1v5
    deck from 0 to 150 us at tt, schematic, not committed: trtol 7, 20 and 40 gave the same
    9751 accepted points to the last digit). Cause: ngspice lowers trtol to 1 whenever XSPICE
    devices are in the circuit (its log: "Reducing trtol to 1 for xspice 'A' devices"); the
    co-simulated controller's bridges and d_cosim are such devices, so every whole-driver deck
    ran its time-step control seven times tighter than ngspice's default. Fix: `xtrtol=7`
    (4350 points), with chgtol 1e-13 (2461 points) and the KLU solver (28 % less time per Newton
    iteration), benches/opts.inc; the mean VDC moved by at most 1.2 mV. Two looser settings were
    tried and dropped: chgtol 3e-13 broke the regulation of a full reg_1v5 run at slow (VDC held
    about 150 mV under its target from 50 to 500 us: -57.3 mV, ripple 225 mV, against -1.2 mV
    and 65 mV at 1e-13; cause not analysed, most likely a pump_core timing window stepped
    over), and `bypass=1` moved the mean VDC by -29 mV in the 150 us trial. itl4 30 and 100
    changed nothing (the rejected points are not Newton failures).
54. **VDC fell by 0.7 to 1.5 V inside single 3x transfers during the start-up** (startup at tt,
    schematic, with the solver options of entry 53: VDC rose to 5.2 V at 400 us, fell to 3.5 V,
    again at 520 us; settled at 896 us all the same; rampup at a 2.7 V cell settled at 1026 us
    against 1000 us). Two shortened copies of the startup deck with the pump lines saved
    (chgtol 1e-13 and 1e-14, 540 us, not committed) show the same at 408 us and 380 us: the
    controller's lines are those of a normal 3x transfer (t_abb, t_bvdc, par high; c_pre, sinker
    off), and VDC falls 0.2 V every 0.15 us while t_bvdc is on, so the series stack of the two
    units stood below VDC: the phase 1 before had not charged the units. It is the circuit, not
    the solver. Open: pump_core (its phase-1 top switches and their refresh at VDC near 5 V
    with a 3.0 V cell).
55. **The first complete stress runs miss the gate rating and the junction rows** (stress and
    stress_1v5 at tt, schematic, 32 and 24 minutes). hv_gate_v 7.38 V (7.83 V from 1.5 V):
    |Vgb| of XPavh1 and XPbvh1 in pump_core, the static-hold PMOS of the vdc switches' gate
    drive, whose gate swings in the floating domain [la, mca] while their n-well w_av follows
    max(mca, vdc) up to 7.2 V; junction_fwd_v 1.10 V (XPwpa2, XPsb1, XPsb3, XMctb, XPwbv2: p+
    sources and drains above their selector wells at the lifts, entry 35c) and vmin_pump_v
    -1.03 V (tops below ground after a reversed transfer). Every device on the worst lists is in
    pump_core. Open (signoff/pending).
## pump_core with a MOS precharge and MOS clamps (F4)
56. **The controller-like start bench ran into its 20-minute cap** (blk_pump_start, tt, first run
    of the bench that mirrors ctrl_ch; a 60 us copy of the deck crowded its steps at 24.77 us,
    in the phase 1 where vdc crossed 0.7 vbat). Cause, as far as seen: vhi was an ideal
    comparison with no memory, so c_pre could stop and start again around the crossing (c_pre
    stopping moves vdc by a few mV: XRpre2's 10 uA stops, XNpre drains x). The driver's vhi
    comparator has hysteresis. Fix: the bench holds vhi once it has tripped (vdc only rises
    through this start); the same 60 us then ran in 153 s.
57. **Probes as B-sources made blk_pump 5.3 times slower** (blk_pump, tt, 30 us: 414 s with the
    probes of every device of the core as about 1,400 B-source terms, 78 s without, the same
    11,602 time points; the full run passed signoff's 20-minute cap). Cause: every B-source term
    is evaluated with its derivatives at every Newton iteration. Fix: the benches save the
    core's nodes and reduce them after the transient in nutmeg (vecmax/vecmin per term,
    scripts/pump_probes.py writes those lines), which costs the simulation nothing.
58. **The controller-like start still drives junctions forward and nodes under ground**
    (blk_pump_start, schematic with XNpre2 L 1, slow / tt / fast, after entries 56-57, with
    rise_min_mv 19.3 / 21.4 / 23.7 mV, so the row pump_start is met: fwd_max_v 1.17 / 1.09 /
    0.94 V, vmin_pump_v -2.02 / -3.29 / -3.86 V, vgb_max_v 4.94 / 5.28 / 5.72 V; 70 / 78 / 81
    terms past a limit, named in each run's log). None of them is on the new precharge path
    (x_pre, g_pre2, XPpre2's vdc well) or on the MOS clamps. At tt the 55 forward terms fall in
    three groups: (a) selector wells lagging their terminals (20 terms, worst at23 over w_pa
    1.09 V, vdc over w_bv 1.03 V, vbat over mcb 1.05 V): every cross-coupled max-selector is
    open while its two terminals sit within |Vth| of each other, so in that window (a lift,
    vdc passing vbat or mcb) only the junction moves the well (entry 35c); (b) internal nodes
    of series PMOS stacks (13 terms, worst k1a 1.02 V over vbat, and k1a at -3.29 V, the
    lowest node of the run): the 1/4 and 1/2 stacks of the ack NORs float when their upper
    device is off, and the channel charge of a turning-off long PMOS lands on a few fF of
    diffusion; (c) latch and gate nodes of the floating domains under their p-well or under
    vss (19 terms, worst q_bv 0.76 V under lb; la itself 0.84 V under vss): the domain's low
    rail is pulled under ground at a phase-1 edge (entry 35b). Tops and bottoms dip to -0.33 V
    (at23, bt23, bb at tt; -0.40 V at fast). |Vgb| past 5 V is XPavh1 / XPbvh1 (gate on the
    domain latch at la or lb, n-well w_av or w_bv at vdc): 5.28 V at tt, 5.72 V at fast, with
    vdc at 4.7 / 5.2 V at the end of the run. Open: the rows pump_start_vmin and pump_start_fwd
    are not added (they fail at every corner); the wells need a selector with no dead zone or a
    drive that lifts them with their terminals, the acks a form without floating stacks, and
    the hold PMOS of the vdc switches a well or gate that stays within 5 V of its gate.
59. **blk_pump's own sequence overstresses the A1 top's devices at fast** (blk_pump, fast,
    schematic: vgs_top_max_v 5.56 V at XPpa1/XPpa2's well, vmim_top_max_v 5.20 V across XCma;
    4.89 V and 4.69 V at tt; vgb_max_v 6.68 V at XPpah1). Cause: the bench enters 2x from
    vdc = 1.09 V (after eight 1x cycles from 0.6 V), below the controller's 0.7 vbat gate,
    which leaves A1 reversed (F3); blk_pump_start, which follows the controller, keeps the
    same devices at 4.26-4.63 V and 2.85-3.50 V. The B bottom also falls to -0.68 V at tt in
    blk_pump's first 1x transfers from vdc = 0.6 V: the 1x top path (XMbv and the NMOS pair)
    is stronger than the 6 um bottom switch, so bb = -(vbat - vdc) R_b/(R_t + R_b). Open: the
    sequence is kept so that C_eff stays comparable with earlier revisions; a 1x transfer
    into a low vdc needs its current limited (or a far stronger bottom switch) to keep bb
    above -0.3 V.
## whole driver with the pump core of entries 56-59
60. **At slow the P-side high side turned off about 320 us into polarity A** (reg_2v4 at slow,
    schematic, the revision before the merge of the MOS-precharge core: bridge_2v4 -7.78 %,
    polarity_dc_2v4 -6.10 %, polarity_pos_2v4 +89.5 %; OUTP decayed through the LC cell's
    10 MOhm; met at tt and fast; blk_hbridge at slow held its high sides, -3.06 %). Cause not
    isolated: the diagnostic copy of reg_2v4 (the P leg's latch, gate, bootstrap and input
    nodes saved) was cut off with the machine before it finished, and on the merged core the
    same copy at slow holds the high side (bt - outp at least 2.29 V and q, g with it over
    polarity A; bt - rb at most 0.2 mV, so no reset input moved) with bridge_2v4 -3.06 %,
    polarity_pos_2v4 +100.01 %. The merged core makes far fewer edges on vdc (154 time points per
    pump period against 317-504), which points at the old core's kicks on vdc or on the cell
    supply, but that is not shown. Fix: none in the bridge; the rows are met at slow with the
    merged core (signoff sim of reg_2v4 at slow, schematic) and CI judges them at every corner.
61. **VDC collapsed from 6.8 to 3.3 V inside one 3x transfer** (rampup at tt, 2.7 V cell, and
    startup_late at tt, schematic, whole-driver decks with benches/opts.inc, `make whole` on the
    core of entries 56-59: rampup had not settled at 1.25 ms, 6.906 V at the end; startup_late
    fell from 5.65 to 3.33 V at 587 us and still settled, at 956 us). A copy of rampup with the
    pump lines and core nodes saved (620 to 690 us, not committed) showed every latch of both
    floating domains flip inside one 10 ns time step at 677.82 us, after a 0.7 us step, with every
    set and reset input quiet: both c_top switches came on in the 3x transfer and emptied VDC into
    the cell. The same copy at reltol 1e-4 has no flip (4753 time points against 1884) and copies
    of rampup settled at 756 us at chgtol 1e-14 and at 826 us at reltol 1e-4 (19 minutes); itl4 =
    40 changed nothing. The tight run shows the physical part: 1.5 us into a 3x transfer at VDC
    6.8 V, domain A's bootstrap (mca - la) shrank from 2.75 to 1.8 V within 3 us. A 3x deck of
    pump_core alone (VDC held at 6.8 V, vbat 2.7 V, reltol 1e-4, 32 us, not committed) reproduced
    it. Cause: with par on, at23 = at1 = mca, so both PMOS of the w_pa max-selector sit at Vgs = 0
    and the well sinks by leakage to 0.77 V under mca (its p+ forward); pdg_pa, which rests at
    w_pa, then turns XPpad on against the on-drive XNpad, and that current charges la. With half
    the domain supply left, the loose solver landed the latches in the other state. The same tie
    leaves w_bv and m_bv floating in 1x and 3x transfers (bt1 = vdc = mcb), m_pa in 3x, w_av and
    m_av in 2x. Fix (pump_core): a keeper PMOS on each of these six wells, gated by its switch's
    own gate, so that it conducts only while the switch is on and ties the well to the input it
    then equals (it carries leakage only); in the 3x deck la then stays at 1.935 V through the
    transfer. Results with the keepers (signoff sim, schematic, default whole-driver options):
    rampup settles at 686, 706 and 736 us at slow, tt and fast (2.7 V cell), startup_late at 976,
    776 and 676 us, and no 10 us window of startup_late at tt loses more than 0.1 V; reg_2v4 at
    fast met every row (91.9 time points per pump period); blk_pump gives C_eff 28.6 to 28.9 pF in
    3x and the same 37.8 to 38.1 ns gaps as before. The solver options are unchanged (but see
    entry 63: a flip with no droop).
62. **A 1.8 V device sees 2.065 V at fast** (stress and stress_1v5 at fast, schematic:
    rating_core 2.065 and 2.072 V against 1.98 V; 1.88 V at tt, 1.80 V at slow). A copy of
    stress at fast with the buffer and ls_up nodes saved (default whole-driver options, not
    committed) shows the internal node a_27_47# of the kit buffers of t_abb and t_abot (the gate
    of the output stage) at -85 mV against their 1.98 V rail and well at 276.0574 us, on a rising
    edge of both lines: the bridge's 100 ps ramp was taken in one 112 ps step after a 1.3 ns one,
    and the next step undershot, although the buffer's input and output both rise there.
    Cause, numerical: chgtol 1e-13 C (benches/opts.inc) hides the few-fF nodes of kit cells from
    the time-step control; at chgtol 1e-15 the same node stays within -21 to +50 mV. Cause,
    physical: the stress measurement on copies at chgtol 1e-15 (about twice the run time) gives
    2.0425 V at fast and 1.8721 V at tt. The worst there is ls_down's stage-2 node x at -62 mV
    when its input rises (XCx holds x only while it is high; its unloaded kit buffer also
    overshoots), then the feedthrough of the bridge's 100 ps edge into buf_2's first stage
    (+50 mV), then ls_up's kick on its logic input (x1/x2 dip about 1.3 V for 0.5 ns as the latch
    flips; +10 to +27 mV). At a 1.98 V rail any such excursion breaks the row. Three attempts:
    (1) estimated route loads on the 14 ls_up inputs (20 fF, 40 fF on the four bridge lines):
    2.077 V at fast; reg_1v5 at tt then missed the bridge rows (bridge_1v5 -7.84 %,
    polarity_neg_1v5 -89.25 %, the P-side high side turning off as in entry 60) with all 14
    loads and met them with either half alone (-3.076 %), not isolated; reverted. (2) Other kit
    output cells (buf_1, 2, 4, 6, 8, clkbuf_2, 4; block copy at fast, 100 ps edges, tight
    solver): their first-stage node goes 45-70 mV past the rail in each. (3) Slower bridge edges
    (block copy): 300 ps and 1 ns leave the buffer output at 2.006 and 1.996 V, and the kit's
    own cells switch faster than that, so slowing the bridge would hide a real edge. A PMOS
    capacitor on ls_down's x to the logic rail (W 4, L 2, the counterpart of XCx) moved x from
    -63.5 to -37 mV on a block copy, still about 2.017 V. Fix: none; the rows stay in
    signoff/pending. Open: ls_down's hold of x while it is low, the loads of the ls_down outputs
    in the co-simulation, and the solver's view of kit-cell nodes in stress.
63. **A latch of the pump core flipped inside one time step with its supply intact** (reg_2v4 at
    tt in the CI run of this revision, schematic: ripple 326 mV and vbat bounce 26.6 mV against
    135-177 mV and 8.6-11.3 mV at slow and fast; every row met). A copy with the pump lines saved
    (990 to 1040 us, default options, not committed) shows at 1017.32 us, in a 4 ns step after a
    0.3 us one, the t_avdc latch of domain A flip (q_av from la to mca) in the middle of a 3x
    transfer with every set and reset input quiet and mca - la = 3.05 V, and the flying-capacitor
    nodes all jump 0.2 to 0.5 V in that one step. A1's top then runs to VDC through the 2x switch:
    VDC loses 149 mV in that transfer and 134 mV more as the next phase 1 begins. The same copy at
    reltol 1e-4 has no flip there, and the whole reg_2v4 deck at tt at reltol 1e-4 (signoff sim,
    230 time points per pump period, about 11 minutes) gives ripple 153.6 mV, vbat bounce 10.4 mV,
    +1.7 mV, -3.08 %, every row met. So the solver options of benches/opts.inc (reltol 1e-3,
    chgtol 1e-13, chosen in entry 53 for run time) can still land the weak domain latches in the
    other state; chgtol 1e-14 costs about 1.4 times the run time (entry 61), over the CI budget.
    Open: a latch that the time-step control sees (or that its inputs keep forcing), or a solver
    setting that excludes such flips within the budget (signoff/pending, whole-driver-solver).
## pump_core gate ratings and the run time of the block benches
64. **Gates of the vdc switches' drive past 5 V** (stress at tt, schematic, the revision of
    entries 61-63: rating_gate 7.81 V; 7.33 / 7.77 V at slow / fast, and 7.28 to 7.80 V in
    stress_1v5). Three attempts, each a stress run at tt (signoff sim; a copy of the stress deck
    with the core's nodes saved, not committed, gave the time and the node voltages of each
    worst term):
    (1) XPavh1 and XPbvh1, the static holds whose gate swings in the floating domain [la, mca],
    sat in the selector well w_av = max(mca, vdc) and saw |Vgb| up to vdc - la. They move into
    the domain's own well (mca, mcb): hav stays at or below mca, since XPavh2 passes only from
    g_av <= max(mca, vdc) and only while g_av > vdc + |Vth|. rating_gate 7.81 -> 5.43 V at tt
    (junction_fwd unchanged, 1.053 V). Left: XPbvd and XPcbv, 5.43 and 5.37 V, at 641.04 us, 40
    ns after a 3x transfer: pdg_bv at 0.82 V with lb at 2.70 V and w_bv at 6.19 V; and XPav2 /
    XPbv2, 5.17 / 5.05 V, the max-selectors of m_av and m_bv whose gate is the flying top: when
    a 3x transfer ends and the bottom falls, at1 sits at (vdc - vbat)/2 until the top switch
    refreshes it, so vdc - at1 = (vdc + vbat)/2, 5.17 V at tt and more at fast.
    (2) The PMOS window clamps XPcav / XPcpa / XPcbv widened from 0.42 to 4 um: 5.37 -> 5.26 V
    (tt); the clamp is held back by its body effect (its well w_bv sits 3.6 V over its source
    lb), not by its overdrive. The same run with XPav2 / XPbv2 gated by mca / mcb instead of
    at1 / bt1 (a second copy of the project) took them off the list (under 4.69 V), and the
    forward junctions of m_av's devices fell below 0.97 V.
    (3) Domain B's clamp becomes an NMOS in the substrate (XNcbv: gate and drain on lb, source
    on pdg_bv; its Vsb is pdg_bv itself), the A-side clamps stay PMOS of 0.42 um (their wells
    sit near their sources), and the selector gates stay on mca / mcb; XPpah1 moves into mca
    as XPavh1 (blk_pump at slow showed its |Vgb| at 5.80 V in the bench's own F3 sequence).
    With a 1 um NMOS: rating_gate 4.946 V at tt, 4.688 V at slow, 5.025 V at fast (pdg_bv 1.3 V
    under lb); with 4 um: 4.924 V at fast (XMpb and XPbvd), and 4.885 V in stress_1v5 at tt
    (1 um). Fix: attempt 3, with the 4 um clamp. The margin at fast is 76 mV: the par switch
    XMpb (gate g_pb against its well m_pb) stands at 4.92 V there too.
65. **The pump block benches spent three quarters of their points on a 5 ns step bound**
    (blk_pump, 4.3 minutes a corner in CI, 3871 time points per pump period at tt; blk_pump_start
    2.8 minutes, 3709). Cause: `tran 5n 262u` without a step bound lets ngspice take the smaller
    of tstep and a fiftieth of the run as its largest step, 5 ns; and the configuration's
    chgtol of 1e-16 C, set for the controller's kit flops (entry 26), also held the step on the
    core's few-fF latch nodes, where no kit cell is. Fix: both benches bound the step at 0.1 us
    and set chgtol back to ngspice's default 1e-14 C in their control block: blk_pump at tt
    894 points per period and 91 s (258 s), C_eff 20.603 / 19.635 / 28.807 pF against 20.603 /
    19.633 / 28.807, gap_min 37.93 ns as before, stress figures within 0.4 %; at slow 926
    points and 109 s, C_eff within 0.2 % and 37.78 ns as in CI; blk_pump_start at tt 911 points,
    59 s (168 s), rise_min_mv 21.425 against 21.434 (signoff sim, schematic, the core of
    entry 64's first attempt). The whole-driver benches whose records ran past what their rows
    read were cut as well: stress 1.35 -> 1.1 ms (the 2.4 V plateau held 125 us instead of 250
    us before the step down, the 0.3 V hold 100 us instead of 150 us, and the second ramp ends
    350 us after its step, past its last 2x -> 3x change at ~300 us), stress_1v5 1.15 -> 1.05
    ms (the two steps down 100 us earlier), rampup 1.25 -> 1.1 ms (50 us past its 1000 us row),
    startup 1.35 -> 1.2 ms and startup_late / startup_early 1.55 -> 1.4 ms (100 us past their
    rows); a settling later than a row still ends the record outside the band or past the
    limit, and fails.
## pump_core latches under the whole-driver options
66. **Why the latch of entry 63 flipped, and 20 more such flips in the same run** (diagnostic
    copies, not committed, schematic: reg_2v4 at tt with the default whole-driver options and
    pump_core's nodes saved over the whole run; blk_pump with the whole-driver options and a
    1 us step limit, pump_core's nodes saved). In entry 63's step (1017.318 to 1017.322 us, a
    4.24 ns step after one of 298 ns) every pump node had been still to 0.3 mV for 1 us, so the
    step's prediction was the state before it; Newton landed with q_av at 4.30 V and qb_av at
    2.65 V (la 2.54, mca 5.56: the latch in its other state), and all else that moved in that
    step followed from it (g_av from vdc to 3.2 V, w_av 1 V down through XPavu, the
    flying-capacitor nodes 0.2 to 0.5 V up). In the same step the bridge's N-side high-side
    latch moved halfway (q - qb from +2.55 to -0.77 V) and came back in the next step. The run
    held 20 more changes of state with the inputs quiet: 19 times a c_top latch went on one
    accepted step (5 to 8 ns) before its set (rfra) rose, and the t_avdc latch's refresh reset
    came one step early once; blk_pump with the whole-driver options showed 36, 46 and 39 early
    c_top sets at tt, slow and fast in 262 us. Cause: a latch node of ~5 fF raised by a 0.42/4
    PMOS (5 to 10 uA) can swing by volts within a few ns, so a short time step has a solution
    with the latch in its other state, and the step control does not see it (1e-13 C of charge
    tolerance is 20 V on 5 fF). The short steps follow rejected longer attempts (several flips
    below come in a step of exactly 1 us / 64 after a 1 us step: two Newton failures, each
    cutting the step by 8), and Newton then starts from the rejected attempt's last iterate;
    that also explains the early c_top sets (the rejected attempt had passed the set edge). This
    is inferred from the step sizes, not traced inside the solver. Fix (pump_core): each latch
    node gets a 50 fF MIM to its domain's hi and the latch PMOS become 0.42/8 (2 to 4 uA), so a
    latch needs more than 15 ns to raise a node by the ~1.2 V of a change of state, and every
    change of state is driven from outside. The window-driven latches (t_abb, t_avdc, t_bvdc)
    become pc_latchw: the window NMOS (0.42/4) pull an input node that turns on a 4/0.5 PMOS,
    which drives q or qb to hi (through the slow latch PMOS a flip would not finish inside a
    ~17 ns window: a trial with 100 fF and 0.42/4 PMOS alone lost every t_bvdc set in blk_pump).
    The static c_top resets get a W 1 L 1 NMOS so that c_top still turns off within ~1 ns.
    Results (signoff sim, schematic, default options): reg_2v4 ripple 145.7 / 127.9 / 177.0 mV
    and vbat bounce 10.5 / 8.3 / 12.3 mV at tt / slow / fast, every row met, 106.6 / 157.3 /
    93.7 time points per pump period and 3.9 / 6.1 / 3.3 minutes (tt before the change:
    326.4 mV, 26.6 mV, 116.1 points, 3.3 minutes); reg_1v5 at tt every row met, 99.5 mV,
    120.9 uW; blk_pump at tt C_eff 20.61, 19.75, 28.81 pF (before 20.60, 19.63, 28.81) and gaps
    37.8, 39.4, 35.1 ns (before 37.9, 39.4, 38.8: t_abb turns off ~3 ns later, through its input
    node), at slow 28.89 pF and 34.1 ns (before 28.85 pF, 37.8 ns); blk_pump_start at slow
    19.25 mV (met). Uncommanded changes of state of the seven pump latches (state changes with
    no set or reset input of that latch up within 100 ns): reg_2v4 at tt 21 before, 0 after;
    blk_pump with the whole-driver options 36 / 46 / 39 before and 0 / 0 / 0 after at tt / slow
    / fast; reg_2v4 copies at tt with chgtol 3e-13 or reltol 2e-3 0 and 0 before, 0 and 0 after
    (a copy with xtrtol 14 gave the default run to the last point). Costs: a change of state now
    moves ~50 fF x vbat from hi to lo, so domain A's bootstrap ends a 3x transfer at 2.85 V
    instead of 3.05 V (blk_pump at tt; the former window pull-downs also pulled lo down by
    ~0.2 V), and a static set turns its switch on 20 to 60 ns after its input. Open: the
    bridge's floating latch takes the same kind of flip (its nodes are ~5 fF held by 0.42/1
    PMOS): besides entry 63's step, a reg_2v4 copy at chgtol 3e-13 with the former pump core
    lost the P-side high side at 308.66 us in a 1 us / 64 step (pos_pct 63 %), and with a first
    revision of this fix (100 fF, 0.42/4 PMOS) reg_2v4 at slow and a copy at reltol 2e-3 at tt
    lost a high side the same way at 899.66 and 358.66 us (bridge_2v4 -12.1 % at slow).
## hbridge latch under the whole-driver solver options
67. **A high side turned off in the middle of its polarity with every input quiet** (reg_1v5 at
    tt, schematic, with 20 fF route loads on the ten channel-controller inputs of ls_up and 40
    fF on the four bridge lines in cells/agalume_ch.spice, on the pump core before entries 64
    and 66: bridge_1v5 -7.84 %, polarity_dc_1v5 +5.70 %, polarity_neg_1v5 -89.25 %; met with either
    group of loads alone, -3.076 %; the symptom of entry 60, which was not re-run). A copy of
    the deck with both legs' nodes saved (not committed) shows the N leg's latch flip at
    968.669 us, 369 us into polarity C: after three steps at the 1 us bound the solver took a
    26 ns step in which q fell from bt to out (7.14 -> 4.52 V, out 4.49 V), qb and xg rose and g
    fell by 2.65 V, while sb, rb and fb stood at bt, the three cascode sources at vbat (3.000 V)
    and se, hb at 0; rb came 0.59 V above bt inside that step, pushed by qb through XPir's gate.
    OUTN then decayed through the cell's 10 MOhm. The same copy at reltol 1e-4 kept both high
    sides (-3.075 %; 244 time points per pump period against 99, 7.4 minutes against 3.2); at
    chgtol 1e-14 the P leg's latch flipped instead, at 340.500 us in a 7.9 ns step after three
    1 us steps (bridge_1v5 -12.88 %, polarity_pos_1v5 75.98 %). On the pump core of entry 64
    the same loads pass (-3.076 %), which says only that the flip hangs on round-off. Cause,
    numerical: the latch could change state inside one step. Its nodes carried ~8 fF and its
    PMOS (0.42/1) ~20 uA, so a flipped latch was a solution of any step longer than ~1 ns, and
    the ~20 fC a change of state moves was under the 0.1 pC charge tolerance of benches/opts.inc.
    The on state is the one the latch alone holds (the off state is forced by the reset level).
    Fix (cells/hbridge.spice, hbridge_leg): a 5 x 5 um MIM (~50 fF) on each latch node, q to bt
    and qb to out (each to the rail it holds in the on state, so that the set draws no charge
    for them from the bootstrap), and latch PMOS 0.42/16 (~1-2 uA): raising the low node to
    mid-domain on its own takes > 30 ns, and a change of state moves ~0.13 pC on each
    capacitor. A first form (~100 fF from each node to out, PMOS 0.42/8) also kept the state in
    the failing copy (-3.079 %) but took the bootstrap 0.33 V under vbat at the set (hbridge_fwd
    0.332 V at fast, 0.306 V at slow, where the slower reset also let g's fall kick xg under
    out). Runs with the fix (signoff sim, schematic, route loads kept): the failing copy holds
    both high sides (bridge_1v5 -3.077 %, 105 points per pump period), and its chgtol 1e-14
    form too (-3.066 %; in that run VDC fell from 4.46 to 3.02 V at 101-106 us with the bridge
    idle, a pump-core event of the older core, not analysed); reg_1v5 at tt -3.077 % (4.0
    minutes, 105.6 points per pump period; 3.8 minutes, 105.2 with the old latch), at fast
    -3.084 %, at slow -3.068 %; reg_2v4 at tt -3.077 %, at slow -3.070 % (every row of the four
    met); blk_hbridge at slow / tt / fast:
    hbridge_fwd 0.176 / 0.208 / 0.237 V (0.230 / 0.226 / 0.230 before), hbridge_vgs 4.14 /
    4.33 / 4.19 V (4.37 / 4.57 / 4.42), hbridge_rms_7v5 -3.065 / -3.068 / -3.075 %; the high
    side turns off 16 / 13 / 13 ns after hs falls (6 / 5 / 5 ns), its gate drive is 0.06-0.08 V
    lower.
## pump_core window clamps with a 3.3 V cell
68. **Window-latch PMOS of a lifted domain past the gate rating** (blk_pump_3x, steady 3x at VDC
    7.2 V, signoff sim, schematic, the revision before this entry: rating_gate_pump3x 5.40 V at
    slow with a 3.3 V cell, 5.20 V at tt, 4.89 V at fast; over slow / tt / fast x -40 / 27 /
    125 C x 2.7 / 3.3 V, every run with a 3.3 V cell below 125 C missed, 5.12 to 5.40 V, every
    run at 2.7 V met, 4.74 to 4.79 V). The worst device was XLbv's XPr (pc_latchw of t_bvdc,
    domain B): at the reset window after a 3x transfer, with the domain lifted to vdc, r_bv fell
    2.0 V under lb and XPr saw |Vgs| = |Vgb| = (mcb - lb) + 2.0 V; XLbv's XPs and XLab's XPr
    and XPs passed 5 V too. The project's corners had not shown it: they pair the 3.3 V cell
    with fast devices at 125 C alone, where the threshold is lowest. A copy of the bench in steady
    2x at the top of 2x (VDC 1.7 vbat, not committed as such; now benches/blk_pump_2x.sp) showed
    the same in domain A: XLav's XPs and XPr 5.07 V and XPavd 5.08 V at slow, -40 C, 3.3 V;
    5.05 V at tt, -40 C; 5.01 V at fast, -40 C. Cause: the clamps that stop s, r and pdg_av one
    threshold under lo were PMOS with their body at hi (XPcs, XPcr) or at a well above it (XPcav
    in w_av, XPcpa in w_pa); their source is lo, so their |Vth| carries the body effect of the
    whole domain voltage (vbat), about 2.0 V at slow, -40 C with a 3.3 V cell against 1.1 V
    without it. The bound vbat + |Vth| that the cell's comment gave passes 5 V once |Vth|
    passes about 1.6 V. It is the mechanism of entry 64's XPbvd. Two attempts, each over the 18
    crossings of both benches (signoff sim --at, schematic): (1) the clamps of pc_latchw become
    substrate NMOS (gate and drain on lo, source s or r, body vss), as XNcbv: blk_pump_3x 4.51
    to 4.78 V, but the 2x copy kept XPavd at 5.08 V through XPcav; (2) XPcav and XPcpa become
    the same substrate NMOS (4 um, as XNcbv): blk_pump_3x 4.51 to 4.78 V (the largest now lb to
    the substrate, the clamps' gate-body, at fast, -40 C, 2.7 V, 4.78 V as before the change;
    XLbv's XPr 4.76 V at slow, -40 C, 3.3 V), blk_pump_2x 3.58 to 4.51 V. Fix: attempt 2. The
    NMOS threshold carries the body effect of its source s (1 to 2.5 V over the substrate in a
    lifted domain), not that of the whole domain. Its n+ at lo adds a junction to the substrate
    that is forward only where lo itself falls under vss, as XNra's and XNrb's drains already
    are (G1). Other runs with the fix (signoff sim, schematic): stress at slow / tt / fast
    rating_gate 4.41 / 4.67 / 4.56 V, junction_fwd 1.123 / 1.041 / 0.891 V, pump_vmin -1.000 /
    -1.046 / -1.689 V, rating_core 2.0775 V at fast; stress_1v5 4.24 / 4.51 / 4.58 V, 1.182 /
    1.106 / 0.946 V, -0.967 / -1.032 / -1.690 V (the CI of e78c529, before: 4.57-4.83 V,
    1.12 / 1.04 / 0.89, -1.05 / -1.05 / -1.69; 1.18 / 1.10 / 0.94, -1.01 / -1.03 / -1.69);
    blk_pump gap_min 34.3 / 35.2 / 35.8 ns and C_eff within 0.13 % of before; blk_pump_start
    rise_min 19.24 / 21.42 / 23.76 mV as before; blk_pump with the whole-driver solver options
    (a copy, not committed, 1 us step bound) at slow, tt and fast: no uncommanded change of
    state of the seven pump latches (as before, at slow). The bench's own gaps matter here:
    with blk_pump's fixed 30-40 ns gaps between the groups, slow at 125 C also showed XPbvd at
    5.39 V (3.3 V) and 5.12 V (2.7 V, 27 C), with the turn-off window of t_bvdc still open as
    phase 1 took domain B down; with ctrl_ch's handshake (each group raised once the other's ack
    has fallen), which blk_pump_3x and blk_pump_2x follow, the ack's delay outlasts the window
    and those runs did not show it (before the fix: 4.74 V at 2.7 V; at 3.3 V the window latch
    set the figure, 5.00 V).
## hbridge input clamps with a 3.3 V cell
69. **The bridge's latch input PMOS past the gate rating at each reset** (blk_hbridge, signoff
    sim, schematic, revision 7076c6c: rating_gate_hbridge 5.029 V at slow with a 3.3 V cell,
    on the 4.5 V copy, 4.904 V on the 7.5 V copy, which alone hbridge_vgs reads; over slow /
    tt / fast x -40 / 27 / 125 C x 2.7 / 3.3 V 3.67 to 5.03 V, 4.90 to 5.03 V with a 3.3 V cell
    at -40 C; stress_1v5 at slow with a 3.3 V cell: XPir and XPrc of the P leg 4.965 V, the
    largest of the macro). As hs falls, the reset switch (51 uA with slow devices at -40 C and
    a 3.3 V cell) pulls rb down until the clamp XPrc (diode-connected PMOS from out, W=2 L=0.5,
    body bt) carries it; rb stopped 2.27 V under out with bt - out still at 2.75 V, and XPir
    saw (bt - out) + 2.27 V. The figure falls to 4.91 V as the reset takes its charge from bt
    and holds there while the discharge takes out down. Cause: the clamp's source is out and its
    body bt, so its threshold carries the body effect of bt - out (DC sweep of the kit model, ss,
    -40 C, bt - out 2.9 V: 2.29 V at 50 uA, 1.78 V with no body effect); the netlist comment's
    bound, vbat + ~1.3 V, had none. bt - out is largest at a middle VDC, where the bootstrap
    droops least over a high half period. The bench read the rating at 7.5 V alone, and the
    corners pair the 3.3 V cell only with fast devices at 125 C. The clamps of sb and fb carry
    little current (bt - sb 3.01 V, bt - fb 3.67 V in the same run) and stay. Fix, one attempt:
    XPrc W=8 L=0.5, so rb stops 1.89 V under out (same run). No clamp without the body effect
    fits: the node rises to bt, an NMOS clamp puts an n+ junction on it or its gate on out
    over the substrate. Runs with the fix (signoff sim, schematic): rating_gate_hbridge 4.65 V
    at slow, -40 C, 3.3 V; 3.37 to 4.65 V over the 18 crossings; the same bench with its
    copies at 6.0 / 5.0 / 2.5 V and 5.5 / 3.5 / 1.5 V (not committed), 18 crossings each: 4.64
    and 4.66 V at most. Over the 18 crossings, against before: hbridge_fwd 0.168-0.248 V
    (0.168-0.249), hbridge_rms -3.08 to -3.06 % as before, turn-off 0.3-0.8 ns later (7.6 to
    24.9 ns), turn-on as before, hbridge_vds 8.07 V (8.04). stress_1v5 at slow, 3.3 V cell:
    the bridge's largest 4.58 V, the macro's 4.76 V (pump_core's XPbvd). stress and stress_1v5
    at slow / tt / fast: junction_fwd 1.123 / 1.041 / 0.891 V, pump_vmin -1.000 / -1.046 /
    -1.689 V, rating_core 2.0775 V at fast; _1v5 1.182 / 1.106 / 0.946 V, -0.967 / -1.032 /
    -1.690 V, 2.0774 V, as in the CI of 7e049c1. reg_1v5 and reg_2v4 at slow, tt and fast:
    every row met (bridge -3.08 to -3.07 %, polarity 99.95 to 100.01 %, the latches held
    their state under the whole-driver options).
