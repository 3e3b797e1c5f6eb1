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
pump core still misses the junction and pump-node rows (it drives junctions forward at its
lifts), and kit logic cells on the 1.98 V logic rail break the 1.8 V rating at fast. No block is
drawn yet; the system model is not built yet.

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
of commit 56927ad (2026-12-25, eight cores; the netlists, benches and sign-off configuration
of this revision): the worst figure over the row's corners, the corner
that gave it, and the range over the corners. The whole list of a run's rows and figures is
`build/signoff/agalume/spec/table.md`.

| row | limit | worst figure (corner) | over the corners | status (CI) |
|---|---|---|---|---|
| function_tt: RMS of OUTP-OUTN, VREF 1.5 V | 4.12 to 4.89 V | 4.361 V (tt) | | met |
| function: the same at every corner | 4.12 to 4.89 V | 4.359 V (slow) | 4.359 to 4.365 V | met |
| regulation_0v3: mean VDC - 0.9 V | +-57 mV | +9.38 mV (tt) | +5.18 to +9.38 mV | met |
| regulation_0v3_mismatch: 10 fixed-seed samples | +-57 mV | +21.14 mV (tt, sample 1) | -0.59 to +21.14 mV | met |
| regulation_1v5: mean VDC - 4.5 V | +-165 mV | +3.74 mV (fast) | -2.39 to +3.74 mV | met |
| regulation_2v4: mean VDC - 7.2 V | +-246 mV | +14.65 mV (fast) | -3.06 to +14.65 mV | met |
| ripple: VDC peak-to-peak, VREF 2.4 V | <= 400 mV | 199.4 mV (fast), at the CI run's bridge-clock phase: the figure moves with where the bridge edge falls in the pump's limit cycle | 127.7 to 199.4 mV | met (schematic core; the row names the extracted core) |
| rampup: 0 -> 2.4 V settled, 2.7 V cell | <= 1000 us | 726 us (fast) | 676 to 726 us | met (schematic core); stretch 500 us not met |
| rampdown: 2.4 -> 0.3 V settled | <= 100 us | 48.0 us (slow) | 31.3 to 48.0 us | met |
| bridge_1v5, bridge_2v4: RMS against mean VDC | +-5 % | -3.08 % (fast), -3.08 % (tt) | -3.08 to -3.07 % | met |
| polarity at 1.5 and 2.4 V: mean, high half, low half | +-2 %, >= 95 %, <= -95 % | -0.037 % (fast, 2.4 V), +99.96 % (fast, 2.4 V), -99.95 % (slow, 1.5 V) | | met |
| power: cell and logic rail, VREF 1.5 V | <= 300 uW | 121.0 uW (tt) | | met |
| startup: cell ramped at VREF 2.4 V | <= 1100 us | 746 us (slow) | 436 to 746 us | met |
| startup_late, startup_late_safe (logic rail late) | <= 1300 us, <= 100 uA | 776 us, 37.4 uA (tt) | | met |
| startup_early, startup_early_logic (cell late) | <= 1300 us, <= 10 uA | 536 us, 0.0034 uA (tt) | | met |
| step0v9_peak, step0v9_settle (3.3 V cell) | <= 111 mV, <= 1000 us | 96.9 mV (tt), 66.1 us (fast) | 78.4 to 96.9 mV | met |
| rating_gate, rating_gate_1v5: \|Vgs\|, \|Vgb\| | <= 5 V | 4.67 V (tt) | 4.08 to 4.67 V | met |
| rating_gate_pump3x, rating_gate_pump2x: pump_core in steady 3x at 7.2 V and 2x at 1.7 vbat, 3.3 V cell | <= 5 V | 4.77 V (slow, 3x) | 4.25 to 4.77 V | met |
| rating_drain, rating_drain_1v5 | <= 10.5 V | 7.78 V (fast, from 1.5 V) | 6.71 to 7.78 V | met |
| rating_mim, rating_mim_1v5 | <= 5 V | 3.89 V (fast, from 1.5 V) | 3.19 to 3.89 V | met |
| rating_diode: margin to breakdown | >= 0 V | 1.16 V (fast) | 1.16 to 2.05 V | met |
| rating_core, rating_core_1v5: 1.8 V devices | <= 1.98 V | 2.078 V (fast) | 1.80 to 2.08 V | **missed at fast** (pending; doc/failures.md 62) |
| junction_fwd, junction_fwd_1v5 | <= 0.3 V | 1.18 V (slow, from 1.5 V) | 0.89 to 1.18 V | **missed** (pending; doc/failures.md 58) |
| pump_vmin, pump_vmin_1v5 | >= -0.3 V | -1.69 V (fast) | -0.97 to -1.69 V | **missed** (pending; doc/failures.md 55, 58) |
| vok_margin: vlogic_ok trip above ls_up resolve | >= 0 mV | 129.8 mV (fast) | 129.8 to 228.4 mV | met |
| sinker_idle | <= 100 nA | 2.19 nA (fast) | | met |
| cmp_offset: offset at 0.3 V, 8 mismatch samples | +-10 mV | -6.61 mV | -6.61 to +2.29 mV | met |
| pump_nonoverlap: shortest gap between groups | >= 10 ns | 34.3 ns (slow) | 34.3 to 35.8 ns | met |
| pump_start: the controller's start from VDC = 0 | rise >= 0 mV | 19.2 mV (slow) | 19.2 to 23.8 mV | met |
| hbridge_fwd, hbridge_vds, hbridge_vgs | <= 0.3, 10.5, 5 V | 0.236 V (fast), 8.06 V (slow), 3.99 V (tt) | | met |
| rating_gate_hbridge: hbridge at VDC 0.9, 4.5 and 7.5 V, 3.3 V cell | <= 5 V | 4.65 V (slow) | 4.02 to 4.65 V | met |
| hbridge_rms_0v9, hbridge_rms_7v5 | +-5 % | -3.08 % (fast) | | met |
| ctrl_spice_bridge / start / rate: controller as transistors | 0 / <= 70 us / 10 +-0.1 us | 0 / 46.0 us (slow) / 10 us | | met (extracted kit cells) |
| ctrl_bench, ctrl_reset, ctrl_reset_state | 0 | 0 | | met (RTL and gate netlist in Icarus) |
| flow: route violations, slack slow / fast, derate | 0, >= 0, >= 0, >= 5 % | 0, 0.58 ns, 0.17 ns, 5 % | | met (OpenROAD flow and OpenSTA) |
| model_regulation, model_rampup | | not built | | pending |

Further figures of the same CI run (no row): VDC ripple 89.6 to 109.6 mV at 1.5 V and 45.1 to
89.6 mV at 0.3 V (51.8 to 68.6 mV over the 10 samples); vbat bounce at the macro's pin 3.6 to
12.7 mV; 57 to 157 accepted time points per 10 us pump period in the regulation runs (printed as
points_per_period).

![reg_1v5 at tt](doc/plots/reg_1v5_tt.png)

`doc/plots/reg_1v5_tt.png`: VDC and OUTP-OUTN of the CI run of reg_1v5 at tt above (schematic,
VREF 1.5 V), drawn by `scripts/plot_sim.py` from that run's reg.raw, as `make sim` does. The dip
in the first 40 us is the shutdown state (sinker on) until the controller leaves reset at 16 us
and the sinker is released; the regulation mean is taken from the first upward crossing of the
window's mean after 0.15 ms to the last. The dip at 0.62 ms is the bridge's polarity change.

Floating latches and the whole-driver solver options: with reltol 1e-3 and chgtol 1e-13
(benches/opts.inc) a latch of a few fF whose own PMOS can swing it by volts in a few ns is a
valid solution of a short retry step in its other state, and the charge tolerance does not see
it. Such flips were found in the pump core's floating domains (21 in one reg_2v4 run at tt, one
of which set a ripple of 326 mV: doc/failures.md 63 and 66) and in the bridge's high-side latch
(doc/failures.md 60 and 67). Both latches now carry about 50 fF on each node with slow latch
PMOS, so that only their inputs change their state; no uncommanded change of state was found
after that in the runs of those entries (reg_2v4 at tt, blk_pump with the whole-driver options
at every corner, copies at other tolerances).

## Commands

The main job, the whole driver at typical with VREF 1.5 V (prints its figures and writes
`build/sim_reg_1v5.png`, VDC and OUTP-OUTN; reg_1v5 at tt took 5.9 minutes on one thread in the
CI of 56927ad, with eight runs sharing eight cores):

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
signoff/agalume.toml (reltol 1e-4, chgtol 1e-16); the pump-core benches, which hold no kit
cell, set chgtol back to ngspice's 1e-14 and bound their step at 0.1 us (doc/failures.md 65).

A loose setting hides nothing only while the circuit is sound: in doc/failures.md 61 the
latches of the pump core's floating domains flipped inside one time step after a floating
selector well had taken half of their supply (keepers now tie the wells), and in entries 63, 66
and 67 latches of a few fF flipped with their supply intact, which the charge tolerance could
not see (their nodes now carry about 50 fF; see above).

Run times, from the CI run of 56927ad on this machine (eight cores, eight ngspice runs at once,
one thread each; wall time of each run):

| bench | what | simulated | time points per pump period | run time |
|---|---|---|---|---|
| reg_1v5, reg_2v4 | whole driver regulating at 1.5 and 2.4 V | 1.15 ms | 94 to 157 | 4.9 to 8.7 min |
| reg_0v3 (3 corners + 10 samples) | the same at 0.3 V | 1.15 ms | 57 to 61 | 2.1 to 2.7 min |
| rampdown | 2.4 -> 0.3 V | 1.15 ms | | 3.0 to 3.2 min |
| rampup | 0 -> 2.4 V at a 2.7 V cell | 1.1 ms | | 10.9 to 12.1 min |
| startup, startup_late, startup_early | supplies ramped | 1.2 to 1.4 ms | | 6.3 to 11.1 min |
| step0v9 | 0 -> 0.9 V at a 3.3 V cell | 0.7 ms | | 2.2 to 2.3 min |
| stress, stress_1v5 | every device's ratings and junctions (all nodes saved) | 1.1, 1.05 ms | | 7.6 to 12.5 min |
| blk_pump | pump_core in 1x, 2x, 3x, every device's stress | 262 us | 908 to 961 | 1.5 to 1.6 min |
| blk_pump_start | pump_core started as the controller starts it | 183.5 us | 908 to 960 | 1.1 to 1.3 min |
| blk_pump_3x, blk_pump_2x | pump_core in steady 3x at 7.2 V and 2x at 1.7 vbat, 3.3 V cell | 81 us | 871 to 1022 | 0.5 to 0.6 min |
| blk_ctrl_ch, blk_ctrl | controller as transistors, 50 ns step bound | 120, 210 us | | 3.0 to 3.3, 0.6 min |
| blk_vok_ramp, blk_hbridge, blk_cmp (8 samples), blk_sink | blocks | | | 0.1 to 0.5 min each run |
| flow | OpenROAD flow of the controller, OpenSTA at slow and fast | | | 1.1 min |
| whole of `make check` (CI), eight cores | | | | 32.9 min wall, 247.6 CPU-minutes (user + system), 56927ad |
| the same, revision 7e049c1, eight cores | | | | 28.9 min wall, 219.4 CPU-minutes |
| the same, revision e78c529 (window clamps as PMOS), eight cores, two runs | | | | 31.8 and 28.2 min wall, 233.4 and 209.4 CPU-minutes |

Budgets, not met. The CI's 150 CPU-minutes: the CI of 56927ad took 247.6 CPU-minutes on eight
cores, against 219.4 at 7e049c1, for the same time points per pump period (94 to 157 in
reg_1v5 and reg_2v4, 871 to 1022 in blk_pump_3x and blk_pump_2x); its three added blk_hbridge
runs took 1.2 of them, and two CI runs of e78c529 spread 209 to 233. The two-core run was not
made (CPU-minutes over two give about 124 minutes, past the 120-minute limit: open in
signoff/pending, ci-budget). The largest shares (the sum of each bench's runs, one thread
each): rampup 34.0 CPU-minutes, stress 33.8, reg_0v3 with its 10 samples 31.2, startup 26.0,
stress_1v5 24.7, reg_2v4 19.4, reg_1v5 18.3; blk_pump_3x and blk_pump_2x 3.1. The latch capacitors of doc/failures.md 66 and 67 cost about 16 % more time per
point (reg_1v5 at tt alone, 244 s at 108 points per pump period against 205 s at 105 without
them, the same hour). Cuts made earlier: the pump block benches' step bound (21.4 to 10.7
CPU-minutes, doc/failures.md 65), and the start-up, ramp-up and stress records cut to what their
rows read. A 2 us step bound instead of 1 us was tried on reg_0v3 at tt and saved nothing (53.7
against 57.7 points per period, 139 against 131 s). Stress costs about 1.5 times startup per
simulated ms; whether saving every node or its extra mode changes cost that was not separated.

3 minutes for 1.15 ms: not met; reg_1v5 at tt took 4.1 minutes alone at e78c529 (5.9 minutes in
the CI of 56927ad, eight runs at once). 250 time points per pump period: met by the regulation
runs (57 to 157). Where the time of a point goes: a
150 us copy of reg_1v5 at tt with `rusage` (before the latch redesign) spent 73 % of its
transient in device evaluation (28.8 of 39.6 s), 13 % in factoring; 23 % of its time points
were rejected and it took 6.3 Newton iterations per accepted point. The MOS count of one channel
with the shared part, by block (counted from the netlists): pump_core 364, the 14 ls_up 182,
the 8 comparators 161, hbridge 110, the 7 ls_down 81, sinker 70, the controller's kit output
buffers 90, vlogic_ok 29, bias 10: about 1100 BSIM4 devices. The next steps are at the largest
groups (pump_core's floating-domain logic and the level shifters) and at the stress benches.

## Documents

- `doc/blocks.md`: ports, signal conventions, the switch map.
- `doc/design_review.rst`: every review finding (R1-R10, S1-S5, F1-F4, L1-L5), its fix, what
  covers it and its status.
- `doc/failures.md`: each design failure met (symptom, cause, fix, run).
- `doc/ls_up.md`: the level shifter's figures before and after its redesign.
- `doc/tables/`: gm/ID and delay tables of the g5v0d10v5 devices (generated by `make tables`).
