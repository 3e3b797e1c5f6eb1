# Agalume: blocks, ports and signal conventions

This page fixes the port list of every leaf block, the meaning and level of each signal, and
the wiring of the channel. The electrical limits are those of the specification; the budgets
are those of the architecture. A block's own file says how it meets its part.

## Hierarchy

```
agalume (cells/agalume.spice, top; shared by every channel)
 |- ctrl_clk      shared logic: clock synchronisation, reset, bridge phase sequence
 |- vlogic_ok     VBAT-side detector of the logic rail (safe-state gating of every channel)
 |- ls_down       vlogic_ok -> logic rail (controller reset)
 '- agalume_ch (cells/agalume_ch.spice, one channel; repeat it for a second channel)
     |- ctrl_ch         per-channel logic: mode, transfer decision, phase handshake, switch map
     |- ls_up x14       controller lines -> VBAT domain, gated by vlogic_ok
     |- ls_down x6      reg, m12, m23, vhi, ack1, ack2 -> logic rail
     |- bias, cmp x 7, divider, ladder, reservoir, sinker
     |- pump_core       switch array, drivers, flying caps, precharge
     '- hbridge         four-phase H-bridge
```

`agalume` and `agalume_ch` are wiring only; the decks `.include` them and list only the leaves
in signoff/agalume.toml.

## Domains and levels
- Logic rail `vlogic` (1.62 to 1.98 V): ctrl_clk, ctrl_ch (kit cells sky130_fd_sc_hd), the low side
  of ls_up and the output buffer of ls_down. No 1.8 V device sees more than the logic rail.
- Cell domain `vbat` (2.7 to 3.3 V): every analog block, g5v0d10v5 devices only. A "VBAT-level"
  signal swings 0 to vbat.
- Pump domain: nodes between 0 and 3·vbat (flying-cap tops, vdc). Floating drivers take their
  rails from bootstrap capacitors.
- Every VBAT-level control line into pump_core, hbridge and sinker is **active high = switch on**.
  Lines whose safe state is "on" (bottoms to VSS, bridge low sides, the sinker) are sent by the
  controller as active-low lines and taken from ls_up's `outb`, so that ls_up's gating (every
  `out` low while the logic rail is not proven) gives the safe state of the plan by itself.

## Leaf ports (order as written)

| block | ports | notes |
|---|---|---|
| bias | `vbn vbp vbat vss` | self-biased with start-up; vbn/vbp are gate voltages for the unit mirrors that cells/bias.spice defines |
| cmp | `inp inn out vbn vbp vbat vss` (parameter wh) | out = vbat when inp > inn (hysteresis about the crossing; the regulation comparator has wh=0.7, a smaller hysteresis) |
| divider | `vdc mid tap vss` | tap = vdc/3, mid = vdc/2 (joined to the reservoir's midpoint) |
| reservoir | `vdc mid vss` | two series cap_mim_m3_1 banks, each under its 5 V range |
| ladder | `vbat t12 t23 thi vss` | t12 = 0.25·vbat, t23 = 0.567·vbat, thi = 0.35·vbat (vhi: mid = vdc/2 against thi, VDC above 0.7·vbat) |
| sinker | see cells/sinker.spice | falling-step detector, SR latch, sink; force = VBAT-level shutdown |
| ls_up | `in ok out outb vlogic vbat vss` | out = in AND ok at VBAT level; outb = not out |
| ls_down | `in out vlogic vbat vss` | in VBAT-level, out on the logic rail through a kit buffer |
| vlogic_ok | `vlogic ok vbat vss` | ok high (vbat) once the logic rail can drive ls_up |
| pump_core | `c_top c_bot c_pre t_abot t_avdc t_abb t_bbot t_bvdc par ack1 ack2 vdc vbat vss` | see below |
| hbridge | `hsp lsp hsn lsn outp outn vdc vbat vss` | high/low sides of the P and N legs |
| ctrl_clk | see rtl/ctrl_clk.sv | gate netlist; in the whole-driver decks co-simulated in Icarus (build/ctrl/ctrl_clk_cosim.spice: adc_bridge in, dac_bridge and one kit buf_2 out), as extracted kit cells in blk_ctrl (ctrl_clk_sc) |
| ctrl_ch | see rtl/ctrl_ch.sv | as ctrl_clk (ctrl_ch, ctrl_ch_sc); a second channel is ctrl_ch_2 of `scripts/ctrl_cosim.py --channels 2` |

## Pump switch map
Flying capacitor A is unit A1 (20 pF) plus units A2+A3 (40 pF) whose top joins A1's top through
the switch `par` (3x only); the bottoms of all A units are one node. B likewise. Phase 1 charges
every unit in use across vbat; phase 2 transfers.

| line | switch | phase 1 | phase 2, 1x | phase 2, 2x | phase 2, 3x |
|---|---|---|---|---|---|
| c_bot | A and B bottoms to vss | on | off | off | off |
| c_top | A1 and B1 tops to vbat | on | off | off | off |
| c_pre | vbat to vdc, precharge (current-limited) | start-up window, VDC below target | off | off | off |
| t_bbot | B bottom to vss | off | on | off | off |
| t_bvdc | B1 top to vdc | off | on | off | on |
| t_abot | A bottom to vbat | off | off | on | on |
| t_avdc | A1 top to vdc | off | off | on | off |
| t_abb | A1 top to B bottom | off | off | off | on |
| par | A2+A3 and B2+B3 tops to A1 and B1 tops | 3x | 3x | 3x | 3x |

Group 1 = {c_bot, c_top, c_pre}, group 2 = {t_*}. ack1 (VBAT-level) is high while any group-1
line is on; ack2 while any group-2 line is on. Both are sensed after the level shifters and
returned through ls_down. The controller raises a group only when the other group's ack is low
(break-before-make by handshake); floating drivers turn off faster than on.

In a skipped transfer (the regulation comparator said VDC is above target) group 1 simply stays
on through phase 2: nothing toggles.

## Bridge map
| state | hsp | lsp | hsn | lsn | OUTP-OUTN |
|---|---|---|---|---|---|
| A | on | off | off | on | +VDC |
| B, D (zero) | off | on | off | on | 0 |
| C | off | on | on | off | -VDC |
| reset | off | on | off | on | 0 |

On each change of the synchronised clk_bridge level, one switch changes at each rising clk_pump
edge (rtl/ctrl_clk.sv): A -> A_OFF (hsp off) -> Z (lsp on: both low sides on) -> C_PRE (lsn off)
-> C (hsn on), and C -> C_OFF -> Z -> A_PRE -> A in the same way. A high side and the low side
of its own leg are never commanded on within one pump period of each other, and the zero phase
lasts two pump periods per polarity change. clk_bridge high selects A, low selects C; the
reset state is Z.
