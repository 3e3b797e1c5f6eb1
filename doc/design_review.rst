Second review of the plan: cases that held
==========================================

Five cases were raised by reading the plan and the specification, before any simulation. Each
that held for the plan is entered here in short, with what the design does about it now and the
bench or row that shows it. The project's own review table of the first round (R1 to R10) is
doc/review.md; the status of every bench named here is in doc/review.md and signoff/pending.

S1. The reservoir's MIM capacitors were overstressed
-----------------------------------------------------
The plan built the reservoir as one cap_mim_m3_1 array from VDC to ground. VDC reaches 7.2 V
(7.5 V on the port), while the kit gives this capacitor a range of 0 to 5.0 V across its plates.
No row measured it, and the MIM model does not break down, so every row would have passed.

Now: the reservoir is two series banks of about 1640 pF each (800 pF effective at typical), with
the midpoint held at VDC/2 by the regulation divider (cells/reservoir.spice, cells/divider.spice).
Each bank sees at most half of VDC. The cost is area: about 1.6 mm2 of MIM instead of 0.4 mm2.
The stress bench prints the largest voltage across any MIM (stress.mim_v), a project row of
at most 5.0 V at every corner.

S2. Precharge to the cell supply overshoots the bottom of 2x
-------------------------------------------------------------
2x starts at VREF = 0.25 VBAT, whose target (0.75 VBAT) lies below the cell. A precharge that
takes VDC to VBAT on a step into 2x leaves VDC hundreds of millivolts above target, and only
the load discharges it.

Now: the precharge switch is current-limited, conducts only while the controller's precharge
window is open (seven pump periods after a start or a step out of 1x) and while the regulation
comparator reports VDC below target; it stops at once, not at a clock edge, when the comparator
trips (rtl/ctrl_ch.sv, c_pre). A bench steps VREF from 0 to 0.9 V at a 3.3 V cell
(benches/step0v9.sp) and prints the overshoot above 2.7 V (step0v9.peak_mv, project row
step0v9_peak: at most the regulation band, 111 mV; pending while the whole-driver run does not
finish inside CI).

S3. The bridge rows pass with DC or the wrong frequency on the LC cell
------------------------------------------------------------------------
RMS and mean-VDC rows cannot tell a 1 kHz bipolar square wave from a bridge stuck in one
polarity, or one toggling at 500 Hz; DC damages a liquid crystal.

Now: the regulation benches also print the mean of OUTP-OUTN over the bridge period against
VDC (dc_pct) and the mean of each half period with its sign (pos_pct while clk_bridge is high,
neg_pct while it is low). Project rows at every corner, for VREF 1.5 and 2.4 V: |dc_pct| at most
2 %, pos_pct at least 95 %, neg_pct at most -95 % (polarity_*). These benches are whole-driver
runs that do not finish inside CI yet, so the rows stand on the pending list.

S4. The safe state was released before the level shifters could work
----------------------------------------------------------------------
With the cell up first and the logic rail rising slowly, a 1.1 V vlogic_ok trip would release
the VBAT-side gating while the level shifters still could not flip, so latch states chosen at
random would reach the switches.

Now: vlogic_ok trips at about 1.32 V rising and 1.10 V falling (blk_vok_ramp, tt, schematic),
and the slowest level shifter resolves from 0.99 V of logic rail, a margin of 331 mV at tt
(benches/blk_vok_ramp.sp: cell first, logic rail ramped over 200 us; project row vok_margin,
at least 0 mV at every corner; the corners' figures are in the sign-off report). The whole
driver with the logic rail 200 us late (benches/startup_late.sp) prints the cell current before
the rail comes (ibat_safe_ua, row startup_late_safe; pending while the run does not finish
inside CI).

S5. The controller was sealed inside one channel
-------------------------------------------------
A second channel, planned to share the controller and clocks, would have needed new controller
ports, a new hierarchy and a new logic flow.

Now: the controller is two modules. ctrl_clk (clock synchronisation, reset, bridge sequence) is
shared; ctrl_ch (mode, decision, handshake, switch map) is repeated per channel. The analog
channel is its own subcircuit (cells/agalume_ch.spice, with its ctrl_ch), and the top
(cells/agalume.spice) holds the shared parts: a second channel is a second agalume_ch instance
on the same rst_n, ok and bridge lines. The flow places both parts as one block (rtl/ctrl_top.sv).
