# ls_up: logic rail to cell domain level shifter (datasheet)

`cells/ls_up.spice`, ports `in ok out outb vlogic vbat vss`: out = in AND ok at 0..vbat,
outb = NOT out. While ok is low, out = 0 and outb = vbat whatever the latch held. 13 MOS
(11 g5v0d10v5 and the kit inverter sky130_fd_sc_hd__inv_1); 14 instances per channel.

## How it works
The outputs are the latch nodes. outb is pulled down by an NMOS stack for in AND ok (enable,
cascode with its gate on vlogic, input), out by a stack for inb (cascode, input). Each output is
pulled up by two PMOS in series: one gated by the other output, one gated by the logic-rail input
of the stack on the same output. While a stack flips the latch, that series PMOS sees only
Vsg = vbat - vlogic, so the stack wins with little fight; when the output has to rise, the same
PMOS has Vsg = vbat. ok low opens the outb stack and turns on a PMOS that takes outb to vbat; an
NMOS gated by outb then takes out to 0. From the input edge to the first output edge there is one
VBAT stage, to the second one more.

## Figures (schematic, runs outside CI)
blk_ls_up (200 fF on out and on outb) and blk_vok_ramp (ok loaded with 300 fF for the other 13
shifters), `signoff sim` at each corner:

| figure | tt | slow | fast |
|---|---|---|---|
| delay in rise -> out rise (ns) | 3.13 | 3.89 | 2.89 |
| delay in fall -> out fall (ns) | 0.95 | 1.37 | 0.85 |
| delay in fall -> outb rise (ns) | 3.40 | 4.26 | 3.11 |
| delay in rise -> outb fall (ns) | 0.87 | 1.23 | 0.78 |
| out rise 10-90 % (ns) | 3.82 | 4.12 | 3.78 |
| out fall 90-10 % (ns) | 1.02 | 1.27 | 1.02 |
| out while ok low, largest (mV) | 21 | 17 | 24 |
| idle current from vbat, transient, in low (nA) | 3.7 | 3.4 | 4.9 |
| largest v(inl) / v(inb) (V) | 1.810 / 1.816 | 1.635 / 1.640 | 1.985 / 1.990 |
| largest cascode midpoint v(ma) (V) | 1.43 | 1.08 | 1.79 |
| lowest logic rail that works, ls_min_v (V) | 1.152 | 1.118 | 1.149 |
| vok_margin (mV) | 170 | 228 | 130 |

Idle current from vbat in each held state at fast (125 C, 3.3 V; private transient deck with
blk_ls_up's source and loads, average over 1.5-2 us): in high 3.1 nA, in low 2.0 nA, ok low with
in high 3.2 nA, logic rail absent with ok low 0.5 nA; out = 0 and outb = vbat in the last two.

The largest v(inl) and v(inb) at fast exceed the 1.98 V rail by 5 and 10 mV: the kit buffer that
drives in overshoots by itself (inl), and the kit inverter's output by its own Miller coupling
of the 5 ns input edge; the shifter's cascodes keep its 0..vbat nodes off these nodes. The old
design gave 1.986 / 1.995 V in the same bench.

Time points (tt; blk_ls_up's source and loads with a 100 kHz input for 51 us, at the
whole-driver solver options reltol 1e-4, trtol 20, chgtol 1e-16, maximum step 1 us; private
deck, not committed):

| netlist | MOS | accepted points per input edge | CPU time of the run |
|---|---|---|---|
| source and loads only | 0 | 61-72 | 0.02-0.04 s |
| previous ls_up (latch, NAND/NOR gating, inverters) | 22 | 164-175 | 0.24-0.35 s |
| this ls_up, both outputs loaded | 13 | 138-139 | 0.16-0.20 s |
| this ls_up, outb with 5 fF only (as in the channel, where one output is used) | 13 | 128-135 | - |

At slow: 175-184 before, 143-148 after; at fast: 161-162 before, 127-130 after (same deck).

![ls_up at three corners](plots/ls_up.png)

`doc/plots/ls_up.png`: in, ok, out and outb of blk_ls_up at tt, slow and fast (schematic),
drawn by `scripts/plot_ls_up.py` from rawfiles of the decks that signoff wrote for those runs
(ngspice -b -r).
