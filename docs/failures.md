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
