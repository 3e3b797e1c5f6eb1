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
`SIGNOFF OPEN`: what is not met yet is listed in `signoff/pending`). The whole driver does its
job at every corner in CI (function); most other whole-driver rows run outside CI for their run
time. No block is drawn yet.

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
which is not built yet. "CI" is the sign-off run of `make check` on this revision (`.ci/run` on
a fresh clone, 2026-12-23, 27.4 minutes on 8 cores); "outside CI" names a `signoff sim` run of the same decks on this
machine, with its commit. The whole list of a run's rows and figures is
`build/signoff/agalume/spec/table.md`.

| row | limit | worst figure (corner) | netlist, run |
|---|---|---|---|
| function_tt: RMS of OUTP-OUTN, VREF 1.5 V | 4.12 to 4.89 V | 4.361 V (tt) | schematic, CI |
| function: the same at every corner | 4.12 to 4.89 V | 4.361 V (slow); 4.364 V fast | schematic, CI |
| regulation_1v5: mean VDC - 4.5 V | +-165 mV | +3.7 mV (fast) | schematic, CI |
| bridge_1v5: RMS against mean VDC | +-5 % | -3.09 % (fast) | schematic, CI |
| power: cell and logic rail, VREF 1.5 V | <= 300 uW | 121 uW (tt) | schematic, CI |
| polarity at 1.5 V: mean, high half, low half | +-2 %, >= 95 %, <= -95 % | +0.02 % (fast), +99.98 % (slow), -99.94 % (fast) | schematic, CI |
| reg_1v5 further figures (no row) | | VDC ripple 75 to 103 mV, vbat bounce 7.6 to 10.5 mV, 317 to 504 time points per pump period | schematic, CI |
| regulation_2v4, ripple, bridge_2v4 | +-246 mV, <= 400 mV, +-5 % | -1.4 mV, 154 mV, -3.08 % (tt only) | schematic, outside CI (reg_2v4 at tt, 20 min; pending) |
| rampdown: 2.4 -> 0.3 V, settled | <= 100 us | 37.2 us, undershoot 19.8 mV, in the band for 1.05 ms after (tt only) | schematic, outside CI, netlist before the MOS-refresh bridge (pending) |
| regulation_0v3 (and 10 mismatch samples), rampup, startup, step0v9, startup_late/early, stress, stress_1v5 (ratings, junctions, pump-node minimum) | see signoff/pending | not measured in CI; rampup, startup and stress did not finish in 30 minutes at tt | run time (pending) |
| vok_margin: vlogic_ok trip above ls_up resolve | >= 0 mV | 129.8 mV (fast) | schematic, CI |
| sinker_idle | <= 100 nA | 2.19 nA (fast) | schematic, CI |
| cmp_offset: offset at 0.3 V, 8 mismatch samples | +-10 mV | -6.61 to +2.29 mV | schematic, CI |
| pump_nonoverlap: shortest gap between groups | >= 10 ns | 37.8 ns (slow) | schematic, CI |
| pump_start: the controller's start from VDC = 0 (precharge and 1x, then 3x) | rise >= 0 mV | 19.3 mV (slow), 21.4 (tt), 23.7 (fast); the same runs show forward junctions up to 1.17 V and a node at -3.86 V inside the core (doc/failures.md 58) | schematic, CI |
| ctrl_spice_bridge / start / rate: controller as transistors | 0 / <= 70 us / 10 +-0.1 us | 0 / 46.0 us (slow) / 10 us | extracted kit cells, CI |
| ctrl_bench, ctrl_reset, ctrl_reset_state | 0 | 0 | RTL and gate netlist in Icarus, CI |
| flow: route violations, slack slow / fast, derate | 0, >= 0, >= 0, >= 5 % | 0, 0.58 ns, 0.17 ns, 5 % | OpenROAD flow and OpenSTA, CI |
| model_regulation, model_rampup | | not built | pending |

![reg_1v5 at tt](doc/plots/reg_1v5_tt.png)

`doc/plots/reg_1v5_tt.png`: VDC and OUTP-OUTN of the CI run of reg_1v5 at tt (schematic,
VREF 1.5 V), drawn by `scripts/plot_sim.py` from that run's reg.raw, as `make sim` does. The dip
in the first 40 us is the shutdown state (sinker on) until the controller leaves reset at 16 us
and the sinker is released; VDC is back in its limit cycle by 0.18 ms, and the regulation mean
is taken from the first upward crossing after 0.15 ms (0.176 ms in this run).

## Commands

The main job, the whole driver at typical with VREF 1.5 V (prints its figures and writes
`build/sim_reg_1v5.png`, VDC and OUTP-OUTN; about 15 minutes on one thread):

    make sim

The test command (builds the controller netlists, the co-simulation and the flow from source,
runs the short tests and `signoff run` on each configuration in `signoff/`); `.ci/run` installs
what it needs and calls it:

    make check

`make whole` runs the whole-driver benches that CI does not run (signoff/whole/agalume_whole.toml)
at one corner (`CORNER=tt`); `make tables` rewrites the gm/ID and delay tables in `doc/tables/`.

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
first transfer at 46.0 us, as in Icarus). One solver setting for the whole driver:
benches/opts.inc (reltol 1e-3, gear).

Measured on this machine, one ngspice thread a run:

| bench | what | run time |
|---|---|---|
| reg_1v5 (whole driver, 1.15 ms) | regulation, bridge, power at VREF 1.5 V | 18.6 min (fast), 20.9 min (tt), 27.1 min (slow) in CI beside the other benches |
| reg_2v4 (whole driver, 1.15 ms) | the same at 2.4 V | 20.1 min at tt outside CI; did not finish in 30 minutes at slow in a sign-off run |
| rampdown (whole driver, 1.15 ms) | 2.4 -> 0.3 V | 11.5 min at tt outside CI |
| rampup, startup, stress | whole driver, 1.25 to 1.35 ms | did not finish in 30 minutes at tt outside CI |
| blk_pump | pump_core in 1x, 2x, 3x; every device's stress from the saved nodes | 10.9 to 11.6 min (three corners at once on a loaded machine; 6.3 min at tt before the saved nodes, two runs at once) |
| blk_pump_start | pump_core started as the controller starts it (precharge and 1x, then 3x) | 8.7 to 9.3 min (three corners at once, loaded machine) |
| blk_ctrl_ch, blk_ctrl | controller as transistors, 50 ns step bound | 3.5 min, 1 min |
| blk_vok_ramp | vlogic_ok and ls_up, logic rail ramped | 0.7 min |
| blk_cmp (8 samples), blk_sink | blocks | 15 s each run |
| flow | OpenROAD flow of the controller, OpenSTA at slow and fast | about 3 min |
| whole of `make check` (CI) | 8 cores | 27.4 min wall, 101.5 CPU-minutes (user) |

The budget is 250 time points per pump period and 3 minutes for 1.15 ms; a regulation run takes
about 330 to 430 points per period (printed as points_per_period) and 13 to 20 minutes. A
profile of the whole driver (doc/failures.md 38) puts most of the short steps in pump_core's
control logic and the two ls_down of the acknowledgements; the pump core's redesign without
delay lines (doc/failures.md 33-36) is not adopted yet. So CI runs reg_1v5 at every corner, and
the other whole-driver benches run outside CI (`make whole`; rows in `signoff/pending`).

## Documents

- `doc/blocks.md`: ports, signal conventions, the switch map.
- `doc/design_review.rst`: every review finding (R1-R10, S1-S5, F1-F4, L1-L5), its fix, what
  covers it and its status.
- `doc/failures.md`: each design failure met (symptom, cause, fix, run).
- `doc/ls_up.md`: the level shifter's figures before and after its redesign.
- `doc/tables/`: gm/ID and delay tables of the g5v0d10v5 devices (generated by `make tables`).
