# Agalume: LC lens driver macro on SKY130

Agalume drives one liquid-crystal lens electrode. From a 2.7 to 3.3 V cell supply it regulates
VDC = 3·VREF (VREF 0.3 to 2.4 V, so VDC 0.9 to 7.2 V) with a 1x/2x/3x series-parallel charge
pump under bang-bang control, and drives the electrode (10 pF || 10 MOhm) with a 1 kHz
four-phase bipolar square wave whose RMS is VDC. A sinker pulls VDC down on a falling VREF
step. The analog blocks are hand-written SPICE on the kit's g5v0d10v5 devices, res_high_po and
cap_mim_m3_1; the controller is synthesisable SystemVerilog, synthesised to sky130_fd_sc_hd; its
gate netlist runs co-simulated (Icarus inside ngspice) in every whole-driver deck, and as the
kit's extracted transistor cells in its own benches.

Status: **first cut, schematic level, not signed off** (the sign-off's last line is
`SIGNOFF OPEN`: what is not met yet is listed in `signoff/pending`). CI judges every row of the
whole driver at every corner of the row, the 10-sample mismatch run at 0.3 V among them; the
pump core still misses the gate rating, the junction and pump-node rows (it drives junctions
forward at its lifts), and the controller's kit output buffers break the 1.8 V rating at fast.
No block is drawn yet; the system model is not built yet.

```
 vref ---+----------------------------+--------------------------------+
         |                            |                                |
 ladder(vbat) -> cmp m12, m23 (mode)  |     sinker: low-pass copy of vref + threshold
         |                            |     -> SR latch -> sink (coarse/fine), stop cmp
 vdc -> divider 1:3 (MIM-compensated, midpoint holds the reservoir's middle)
         |  -> cmp reg (regulation), cmp vhi (vdc/2 against 0.35 vbat)  |
         |                                                             |
   ls_down (vbat -> vlogic): reg, m12, m23, vhi, ack1, ack2, ok    bias (self-biased)
         |                                                             |
 clk_pump, clk_bridge, en -> ctrl_clk (reset, bridge A/Z/C sequence, shared)
                             ctrl_ch  (mode, decision, handshake; one per channel)
         |                                                             |
   ls_up (vlogic -> vbat, cascoded input, forced to the safe state by vlogic_ok)
         |                                  |                          |
   pump_core: switch array, floating       hbridge: NMOS low sides, bootstrapped
   drivers on bootstrap rails, selector    NMOS high sides in deep n-well
   wells, flying caps A, B (3 x 20 pF      -> outp / outn -> LC 10 pF || 10 MOhm
   each), precharge -> vdc                  ^
   reservoir: two series MIM banks (800 pF effective) --- vdc --------+
   decoupling: 100 pF MIM on vbat
```

Top: `cells/agalume.spice` (shared controller part, vlogic_ok) with one channel,
`cells/agalume_ch.spice`; one block a file under `cells/`; the controller in `rtl/`.
Ports, signal conventions and the switch map: `doc/blocks.md`.

## Results

Every figure is from the **schematic** netlists (no block is drawn yet; the controller runs as
its synthesised gate netlist, co-simulated in Icarus inside ngspice); none is from the model,
which is not built yet. "CI" is the sign-off run of `make check` by `.ci/run` on a fresh clone
of commit fb7b959 (2026-12-24, eight cores; the netlists, benches and sign-off configuration
of this revision): the worst figure over the row's corners, the corner
that gave it, and the range over the corners. The whole list of a run's rows and figures is
`build/signoff/agalume/spec/table.md`.

| row | limit | worst figure (corner) | over the corners | status (CI) |
|---|---|---|---|---|
| function_tt: RMS of OUTP-OUTN, VREF 1.5 V | 4.12 to 4.89 V | 4.361 V (tt) | | met |
| function: the same at every corner | 4.12 to 4.89 V | 4.359 V (slow) | 4.359 to 4.365 V | met |
| regulation_0v3: mean VDC - 0.9 V | +-57 mV | +9.41 mV (tt) | +5.18 to +9.41 mV | met |
| regulation_0v3_mismatch: 10 fixed-seed samples | +-57 mV | +20.76 mV (tt, sample 1) | -1.22 to +20.76 mV | met |
| regulation_1v5: mean VDC - 4.5 V | +-165 mV | +4.29 mV (fast) | -2.29 to +4.29 mV | met |
| regulation_2v4: mean VDC - 7.2 V | +-246 mV | +12.75 mV (fast) | -8.56 to +12.75 mV | met |
| ripple: VDC peak-to-peak, VREF 2.4 V | <= 400 mV | 326.4 mV (tt; a solver artifact, 153.6 mV at reltol 1e-4: Known behaviour below) | 134.7 to 326.4 mV | met (schematic core; the row names the extracted core) |
| rampup: 0 -> 2.4 V settled, 2.7 V cell | <= 1000 us | 736 us (fast) | 686 to 736 us | met (schematic core); stretch 500 us not met |
| rampdown: 2.4 -> 0.3 V settled | <= 100 us | 47.8 us (slow) | 31.1 to 47.8 us | met |
| bridge_1v5, bridge_2v4: RMS against mean VDC | +-5 % | -3.08 % (tt), -3.09 % (fast) | -3.09 to -3.07 % | met |
| polarity at 1.5 and 2.4 V: mean, high half, low half | +-2 %, >= 95 %, <= -95 % | +0.117 % (tt, 2.4 V), +99.96 % (fast), -99.83 % (tt, 2.4 V) | | met |
| power: cell and logic rail, VREF 1.5 V | <= 300 uW | 120.7 uW (tt) | | met |
| startup: cell ramped at VREF 2.4 V | <= 1100 us | 756 us (slow) | 436 to 756 us | met |
| startup_late, startup_late_safe (logic rail late) | <= 1300 us, <= 100 uA | 776 us, 37.4 uA (tt) | | met |
| startup_early, startup_early_logic (cell late) | <= 1300 us, <= 10 uA | 536 us, 0.0020 uA (tt) | | met |
| step0v9_peak, step0v9_settle (3.3 V cell) | <= 111 mV, <= 1000 us | 95.1 mV (tt), 66.1 us (fast) | 75.3 to 95.1 mV | met |
| rating_drain, rating_drain_1v5 | <= 10.5 V | 7.85 V (fast) | 7.28 to 7.85 V | met |
| rating_mim, rating_mim_1v5 | <= 5 V | 3.89 V (fast, from 1.5 V) | 3.38 to 3.89 V | met |
| rating_diode: margin to breakdown | >= 0 V | 0.90 V (fast) | 0.90 to 1.80 V | met |
| rating_gate, rating_gate_1v5: \|Vgs\|, \|Vgb\| | <= 5 V | 7.81 V (tt) | 7.28 to 7.81 V | **missed** (pending; doc/failures.md 55) |
| rating_core, rating_core_1v5: 1.8 V devices | <= 1.98 V | 2.072 V (fast) | 1.80 to 2.07 V | **missed at fast** (pending; doc/failures.md 62) |
| junction_fwd, junction_fwd_1v5 | <= 0.3 V | 1.18 V (slow) | 0.91 to 1.18 V | **missed** (pending; doc/failures.md 58) |
| pump_vmin, pump_vmin_1v5 | >= -0.3 V | -1.72 V (fast) | -1.04 to -1.72 V | **missed** (pending; doc/failures.md 55) |
| vok_margin: vlogic_ok trip above ls_up resolve | >= 0 mV | 129.8 mV (fast) | 129.8 to 228.4 mV | met |
| sinker_idle | <= 100 nA | 2.19 nA (fast) | | met |
| cmp_offset: offset at 0.3 V, 8 mismatch samples | +-10 mV | -6.61 mV | -6.61 to +2.29 mV | met |
| pump_nonoverlap: shortest gap between groups | >= 10 ns | 37.8 ns (slow) | 37.8 to 38.1 ns | met |
| pump_start: the controller's start from VDC = 0 | rise >= 0 mV | 19.3 mV (slow) | 19.3 to 23.7 mV | met |
| hbridge_fwd, hbridge_vds, hbridge_vgs | <= 0.3, 10.5, 5 V | 0.230 V (fast), 8.09 V (slow), 4.57 V (tt) | | met |
| hbridge_rms_0v9, hbridge_rms_7v5 | +-5 % | -3.07 % (fast) | | met |
| ctrl_spice_bridge / start / rate: controller as transistors | 0 / <= 70 us / 10 +-0.1 us | 0 / 46.0 us (slow) / 10 us | | met (extracted kit cells) |
| ctrl_bench, ctrl_reset, ctrl_reset_state | 0 | 0 | | met (RTL and gate netlist in Icarus) |
| flow: route violations, slack slow / fast, derate | 0, >= 0, >= 0, >= 5 % | 0, 0.58 ns, 0.17 ns, 5 % | | met (OpenROAD flow and OpenSTA) |
| model_regulation, model_rampup | | not built | | pending |

Further figures of the same CI run (no row): VDC ripple 92 to 107 mV at 1.5 V and 45 to 90 mV at
0.3 V; vbat bounce at the macro's pin 3.1 to 11.3 mV, except reg_2v4 at tt, 26.6 mV (the same
run whose ripple is 326 mV: see "Known behaviour" below); 55 to 153 accepted time points per
10 us pump period in the regulation runs (printed as points_per_period).

![reg_1v5 at tt](doc/plots/reg_1v5_tt.png)

`doc/plots/reg_1v5_tt.png`: VDC and OUTP-OUTN of the CI run of reg_1v5 at tt above (schematic,
VREF 1.5 V), drawn by `scripts/plot_sim.py` from that run's reg.raw, as `make sim` does. The dip
in the first 40 us is the shutdown state (sinker on) until the controller leaves reset at 16 us
and the sinker is released; the regulation mean is taken from the first upward crossing of the
window's mean after 0.15 ms to the last. The dip at 0.62 ms is the bridge's polarity change.

Known behaviour of the whole-driver runs: the solver options of benches/opts.inc (reltol 1e-3,
chgtol 1e-13, chosen for run time) can land one of the pump core's weak floating-domain latches
in the other state inside one time step. The CI run of reg_2v4 at tt shows one such flip at
1017 us (doc/failures.md 63): VDC loses 149 mV in that transfer and 134 mV as the next phase 1
begins, which sets that run's 326 mV ripple and 26.6 mV vbat bounce; the same deck at reltol
1e-4 (signoff sim, 11 minutes) has no flip and gives 153.6 mV and 10.4 mV. Every row is met all
the same, but the tt figures of reg_2v4 carry the artifact; the item is open in signoff/pending
(whole-driver-solver).

## Commands

The main job, the whole driver at typical with VREF 1.5 V (prints its figures and writes
`build/sim_reg_1v5.png`, VDC and OUTP-OUTN; reg_1v5 at tt took 3.2 minutes on one thread in CI,
with eight runs sharing eight cores):

    make sim

The test command (builds the controller netlists, the co-simulation and the flow from source,
runs the short tests and `signoff run` on each configuration in `signoff/`); `.ci/run` installs
what it needs and calls it:

    make check

`make whole` runs every whole-driver bench at one corner (`CORNER=tt`, no mismatch samples);
`make tables` rewrites the gm/ID and delay tables in `doc/tables/`.

## Sign-off

`signoff` is a required tool: it judges every row of the specification (the locked
`signoff/agalume.limits.toml`, included unchanged by `signoff/agalume.toml`) and the project's own
rows. Its last line is the verdict; only **SIGNOFF PASS** is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list in `signoff/pending`, which CI prints.

Planted faults (patches under `tests/faults/`, applied to a copy by signoff's fault check):
`logic_decision_edge` (the decision flop samples at the start of the transfer; caught by
ctrl_bench) and `circuit_fine_sink_on` (the fine sink's switch gate on the cell supply; caught
by sinker_idle). The second circuit fault (one that moves a figure of the model) and the layout
fault are not built yet.

## Simulation of the whole driver, and its run time

The whole-driver decks run the controller's gate netlist in ngspice's d_cosim with Icarus and
the kit's functional cell models (one instance for every controller leaf, through global
digital nodes), entered through adc_bridge at the ls_down outputs and leaving through dac_bridge
into one kit buffer on the macro's logic rail at every output: `scripts/ctrl_cosim.py` writes
the wrapper and the bridge leaves from the gate netlist (`make ctrl`), and `--channels 2` adds a
second channel to the same instance. The controller as extracted kit transistors is judged by
blk_ctrl and blk_ctrl_ch at every corner (their own solver options, benches/opts_ctrl.inc:
first transfer at 46.0 us, as in Icarus). One solver setting for every whole-driver deck, in
benches/opts.inc: reltol 1e-3, gear, xtrtol 7, chgtol 1e-13, KLU (each with its reason and
trial runs there and in doc/failures.md 53). The block benches take the tighter options of
signoff/agalume.toml (reltol 1e-4, chgtol 1e-16); the two pump-core benches, which hold no kit
cell, set chgtol back to ngspice's 1e-14 and bound their step at 0.1 us (doc/failures.md 65).

A loose setting hides nothing only while the circuit is sound: in doc/failures.md 61 the
latches of the pump core's floating domains flipped inside one time step, but only after a
floating selector well had taken half of their supply; copies of the deck at reltol 1e-4 and
at chgtol 1e-14 showed the droop without the flip. The keepers that mend the well removed the
collapse at the default options.

Run times, from the CI run of fb7b959 on this machine (eight cores, eight ngspice runs at once,
one thread each; wall time of each run):

| bench | what | simulated | time points per pump period | run time |
|---|---|---|---|---|
| reg_1v5, reg_2v4 | whole driver regulating at 1.5 and 2.4 V | 1.15 ms | 92 to 153 | 2.3 to 4.9 min |
| reg_0v3 (3 corners + 10 samples) | the same at 0.3 V | 1.15 ms | 55 to 59 | 1.2 to 1.8 min |
| rampdown | 2.4 -> 0.3 V | 1.15 ms | | 1.6 to 1.8 min |
| rampup | 0 -> 2.4 V at a 2.7 V cell | 1.25 ms | | 7.6 to 8.7 min |
| startup, startup_late, startup_early | supplies ramped | 1.25 to 1.55 ms | | 4.1 to 8.3 min |
| step0v9 | 0 -> 0.9 V at a 3.3 V cell | | | 1.3 to 1.6 min |
| stress, stress_1v5 | every device's ratings and junctions (all nodes saved) | 1.35 ms | | 5.2 to 9.9 min |
| blk_pump | pump_core in 1x, 2x, 3x, every device's stress | 262 us | 3640 to 3940 (block options) | 4.2 to 4.6 min |
| blk_pump_start | pump_core started as the controller starts it | | 3750 | 2.7 to 3.0 min |
| blk_ctrl_ch, blk_ctrl | controller as transistors, 50 ns step bound | | | 2.1 to 2.3, 0.6 to 0.7 min |
| blk_vok_ramp, blk_hbridge, blk_cmp (8 samples), blk_sink | blocks | | | 0.1 to 0.6 min each run |
| flow | OpenROAD flow of the controller, OpenSTA at slow and fast | | | 1.2 min |
| whole of `make check` (CI), eight cores | | | | 25.5 min wall, 180.1 CPU-minutes (user + system), fb7b959 |
| whole of `make check` (CI), two cores (taskset -c 0,1) | | | | 87.2 min wall, 170.7 CPU-minutes, fb7b959, the same figures row for row |

Budgets: 250 time points per pump period is met by the regulation runs (55 to 153, against 317 to
504 before the pump core of doc/failures.md 56-59); the ramp-up, which transfers in every period,
took about 270 in a 3x window (the saved-node copy of doc/failures.md 61). 3 minutes for 1.15 ms
is met by reg_0v3 and rampdown at every corner and by reg_1v5 and reg_2v4 at fast (2.7 and 2.3
min), not by reg_1v5 and reg_2v4 at tt and slow (3.2 to 4.9 min). The CI's 150 CPU-minutes are not
met: the CI takes 170.7 to 180.1 CPU-minutes, 87.2 minutes on two cores (inside the 120-minute
limit with 33 minutes to spare, not the aimed margin); the largest shares are stress (25 CPU-
minutes over three corners), rampup (24), reg_0v3 with its 10 samples (19), startup (18) and
stress_1v5 (17). What the time per point costs now is set by the number of devices that every
Newton iteration evaluates (about 16 ms a time point in reg_1v5 at tt). The MOS count of one
channel with the shared part, by block (counted from the netlists, not a profile): pump_core 340,
the 14 ls_up 182, the 8 comparators 161, hbridge 110, the 7 ls_down 81, sinker 70, the
controller's kit output buffers 90, vlogic_ok 29, bias 10: about 1070 BSIM4 devices. The next
steps are at the largest groups: pump_core's floating-domain logic and the level shifters.

## Documents

- `doc/blocks.md`: ports, signal conventions, the switch map.
- `doc/design_review.rst`: every review finding (R1-R10, S1-S5, F1-F4, L1-L5), its fix, what
  covers it and its status.
- `doc/failures.md`: each design failure met (symptom, cause, fix, run).
- `doc/ls_up.md`: the level shifter's figures before and after its redesign.
- `doc/tables/`: gm/ID and delay tables of the g5v0d10v5 devices (generated by `make tables`).
