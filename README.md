# Agalume: LC lens driver macro on SKY130

Agalume drives one liquid-crystal lens electrode. From a 2.7 to 3.3 V cell supply it regulates
VDC = 3·VREF (VREF 0.3 to 2.4 V, so VDC 0.9 to 7.2 V) with a 1x/2x/3x series-parallel charge
pump under bang-bang control, and drives the electrode (10 pF || 10 MOhm) with a 1 kHz
four-phase bipolar square wave whose RMS is VDC. A sinker pulls VDC down on a falling VREF
step. The analog blocks are hand-written SPICE on the kit's g5v0d10v5 devices, res_high_po and
cap_mim_m3_1; the controller is synthesisable SystemVerilog, synthesised to sky130_fd_sc_hd and
simulated as the kit's transistor cells in every whole-driver deck.

Status: **first cut, schematic level, not signed off** (the sign-off's last line is
`SIGNOFF OPEN`: what is not met yet is listed in `signoff/pending`). No block is drawn yet.

```
 vref ---+----------------------------+--------------------------------+
         |                            |                                |
 ladder(vbat) -> cmp m12, m23 (mode)  |     sinker: low-pass copy of vref + threshold
         |                            |     -> SR latch -> sink (coarse/fine), stop cmp
 vdc -> divider 1:3 (MIM-compensated, midpoint holds the reservoir's middle)
         |  -> cmp reg (regulation)   |                                |
         |                                                             |
   ls_down (vbat -> vlogic): reg, m12, m23, ack1, ack2, ok         bias (self-biased)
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
```

Top: `cells/agalume.spice` (shared controller part, vlogic_ok) with one channel,
`cells/agalume_ch.spice`; one block a file under `cells/`; the controller in `rtl/`.
Ports, signal conventions and the switch map: `doc/blocks.md`.

## Results

Figures of the sign-off run in CI (`make check`, this revision; `signoff run
signoff/agalume.toml` ends `SIGNOFF OPEN` when every failure is on the pending list), and of
runs made outside CI with the whole-driver time cap raised (`signoff sim ... --corner tt`).
Every analog figure is from the **schematic** netlists (no block is drawn; the controller's
kit cells are extracted from the kit's layout views); none is from the model, which is not
built yet.

| row | limit | figure | where | netlist, run |
|---|---|---|---|---|
| function_tt: RMS of OUTP-OUTN, VREF 1.5 V | 4.12 to 4.89 V | 4.393 V | tt | schematic, outside CI (reg_1v5, 127 min); in CI stopped at the 5-minute cap (pending) |
| regulation_1v5: mean VDC - 4.5 V | +-165 mV | +5.3 mV | tt | schematic, outside CI (same run) |
| bridge_1v5: RMS against mean VDC | +-5 % | -2.49 % | tt | schematic, outside CI (same run) |
| power: cell and logic rail, VREF 1.5 V | <= 300 uW | 110 uW | tt | schematic, outside CI (same run) |
| polarity at 1.5 V: mean, clk_bridge-high half, low half | +-2 %, >= 95 %, <= -95 % | -0.04 %, +99.99 %, -100.07 % | tt | schematic, outside CI (same run) |
| reg_1v5 VDC peak-to-peak (no locked row at 1.5 V) | | 82 mV | tt | schematic, outside CI (same run) |
| regulation_0v3: mean VDC - 0.9 V | +-57 mV | +24.2 mV | tt | schematic, outside CI (reg_0v3, 61 min) |
| reg_0v3 further figures (no locked row at 0.3 V) | | ripple 108 mV, RMS of OUTP-OUTN 0.900 V (-2.66 % of VDC), mean -0.69 % of VDC, halves +99.6 % / -101.2 %, 107 uW | tt | schematic, outside CI (same run) |
| rampdown: VREF 2.4 -> 0.3 V, settled | <= 100 us | 38.2 us (undershoot 34.8 mV) | tt | schematic, outside CI (36 min) |
| other whole-driver rows (regulation, ripple, rampup, bridge, ratings, power, startup, polarity, step0v9, startup_late/early) | see signoff/pending | not measured in CI | all | stopped at CI's 5-minute cap (pending) |
| vok_margin: vlogic_ok trip above ls_up resolve | >= 0 mV | 244.7 mV | slow | schematic, CI |
| sinker_idle: sinker at a held VREF | <= 100 nA | 2.19 nA | fast | schematic, CI |
| cmp_offset: offset at 0.3 V, 8 mismatch samples | +-10 mV | -6.64 to +2.30 mV | tt | schematic, CI |
| pump_nonoverlap: shortest gap between groups | >= 10 ns | 37.8 ns | slow | schematic, CI |
| pump_start: 3x from VDC = 0 | rise >= 0 mV | no result (simulator stops at 11 us) | all | schematic, CI (pending) |
| ctrl_spice_bridge: bridge sequence as transistors | 0 errors | 0 | tt, slow, fast | controller leaf with extracted kit cells, CI |
| ctrl_spice_start / rate: transfers as transistors | <= 70 us / 10 +-0.1 us | 46 us (fast), 56 us (slow), 66 us (tt) / 10 us | tt, slow, fast | controller leaf with extracted kit cells, CI |
| ctrl_bench, ctrl_reset, ctrl_reset_state | 0 | 0 | logic | RTL and gate netlist in Icarus, CI |
| flow: route violations, slack slow / fast, derate | 0, >= 0, >= 0, >= 5 % | 0, 0.57 ns, 0.20 ns, 5 % | flow | OpenROAD flow and OpenSTA, CI |
| model_regulation, model_rampup | | not built | | pending |

The whole list of rows, limits and figures of a run is `build/signoff/agalume/spec/table.md`.

![reg_1v5 at tt](doc/plots/reg_1v5_tt.png)

`doc/plots/reg_1v5_tt.png`: VDC and OUTP-OUTN of that reg_1v5 run (schematic, tt, VREF 1.5 V),
drawn by `scripts/plot_sim.py` from the run's reg.raw, as `make sim` does.

## Commands

The main job, the whole driver at typical with VREF 1.5 V (prints its figures and writes
`build/sim_reg_1v5.png`, VDC and OUTP-OUTN; an hour or more on one thread, see the run times
below):

    make sim

The test command (builds the controller netlist and the flow from source, runs the short tests
and `signoff run` on each configuration in `signoff/`); `.ci/run` installs what it needs and calls
it:

    make check

`make tables` rewrites the gm/ID and delay tables in `doc/tables/` (scripts/gmid.py through
signoff's corner headers; the sizes in `cells/` cite them).

## Sign-off

`signoff` is a required tool: it judges every row of the specification (the locked
`signoff/agalume.limits.toml`, included unchanged by `signoff/agalume.toml`) and the project's own
rows. Its last line is the verdict; only **SIGNOFF PASS** is signed off. `SIGNOFF OPEN` means
that everything that failed is on the list in `signoff/pending`, which CI prints.

Planted faults (patches under `tests/faults/`, applied to a copy by signoff's fault check):
`logic_decision_edge` (the decision flop samples at the start of the transfer; caught by
ctrl_bench) and `circuit_fine_sink_on` (the fine sink's switch gate on the cell supply; caught
by sinker_idle, 10.2 uA against 100 nA at tt). The second circuit fault (one that moves a
figure of the model) and the layout fault are not built yet.

## Bench run times

Run on this machine, one ngspice thread a run. The whole-driver benches run at the solver
options that the controller's kit flops need (benches/opts.inc, checked by blk_ctrl): 60 us of
the whole driver took about 3 minutes at tt (profile run), the 350 us rampdown 36 minutes and
the 1.15 ms reg_0v3 61 minutes and reg_1v5 127 minutes (all with other runs beside them). CI stops each
whole-driver run at 5 minutes; the whole of `make check` took 28 minutes.

| bench | what | time per corner (CI, 8 runs at once) |
|---|---|---|
| reg_0v3, reg_1v5, reg_2v4 | whole driver, 1.15 ms | stopped at 5 min (to finish at tt: reg_0v3 61 min, reg_1v5 127 min) |
| rampup, startup, startup_late, startup_early, stress | whole driver, 1.25 to 1.55 ms | stopped at 5 min |
| rampdown, step0v9 | whole driver, 0.35 / 0.7 ms | stopped at 5 min (rampdown: 36 min to finish) |
| blk_pump | pump_core in 1x, 2x, 3x | about 6 min |
| blk_vok_ramp | vlogic_ok and ls_up, logic rail ramped | about 1.5 min |
| blk_ctrl, blk_ctrl_ch | controller as transistors | under 1 min |
| blk_cmp (8 mismatch samples), blk_sink, blk_pump_start | blocks | 10 to 60 s each |
| flow | OpenROAD flow of the controller, OpenSTA at slow and fast | about 3 min |
| ctrl, ctrl_reset | Icarus | seconds |

## Documents

- `doc/blocks.md`: ports, signal conventions, the switch map.
- `doc/review.md`: the findings R1 to R10 of the plan's review and what shows each.
- `doc/design_review.rst`: the cases of the second review that held, and what the design does.
- `doc/failures.md`: each design failure met (symptom, cause, fix, run).
- `doc/tables/`: gm/ID and delay tables of the g5v0d10v5 devices (generated by `make tables`).
