// Agalume controller, per-channel part: mode, transfer decision, phase handshake, switch map.
// Repeat one instance per channel; clk, rst_n come from the shared ctrl_clk.
//
// Phases: phase 1 (clk high) charges every flying-capacitor unit across the cell supply
// (group 1: c_bot, c_top, c_pre); phase 2 (clk low) transfers in the present mode (group 2:
// the t_* lines). See doc/blocks.md for the switch map.
//
// Decision (bang-bang): d1 samples the regulation comparator (reg = VDC above target) at the
// rising clk edge, the end of a transfer, so the packet just delivered is seen; d2 resamples it
// at the falling edge half a period later (metastability time), and that flop gates the
// transfer that the same falling edge would start. A skipped transfer leaves group 1 on.
//
// Handshake (break-before-make): group 1 is raised only while ack2 is low and group 2 only
// while ack1 is low; ack1/ack2 are the VBAT-side ORs of the group lines after the level
// shifters, returned through ls_down. want1 and want2 never overlap, so the loop settles.
//
// Mode: m12 (VREF above the 1x/2x tap) and m23 (above the 2x/3x tap) are synchronised by two
// flops. The mode register changes only at the rising edge (start of phase 1); `par` follows
// it there, when every unit sits across the cell supply. The transfer map reads mode_t, a copy
// taken at the falling edge, before group 2 can rise (it waits for ack1 to fall), so no
// transfer line can glitch on a mode change.
//
// Start: the mode register holds a synchronised comparator value only from the third rising
// edge after reset; until then no transfer is made (a 1x transfer in a 2x or 3x condition
// would connect a flying capacitor charged to the cell supply across a higher VDC and
// discharge VDC into it).
//
// No 2x or 3x transfer into a low VDC: a 2x unit ends its transfer at VDC - VBAT and a 3x unit
// at (VDC - VBAT)/2, so a transfer into VDC far below VBAT leaves the units reversed and pulls
// their tops below ground in the next phase 1. The mode stays 1x until vhi (VDC above 0.7 VBAT,
// a comparator on the divider's midpoint; every 2x or 3x target lies above 0.75 VBAT) has passed
// its synchroniser: a 3x entry at 0.7 VBAT leaves each unit at -0.15 VBAT at most. (A detour
// through 2x on a step from 1x into 3x was tried and dropped: from a VDC already above 2 VBAT,
// as after a reset at a high VREF, 2x transfers discharge VDC.) Until vhi rises (after a start, or below 0.7 VBAT in 1x with 2x or 3x
// wanted), c_pre joins group 1 while reg_hi is low; it stops at once (not at a clock) when vhi
// or reg_hi rises.
//
// Reset (rst_n low): rst_n is released at a falling edge (ctrl_clk); the falling-edge flops
// here are released by rst_q, a copy of rst_n taken at the next rising edge, so that no flop
// leaves reset at the edge that clocks it. No transfer, tops open, bottoms to VSS (c_bot_n low) once ack2 is low,
// par off, run low (sinker forced on). Lines whose safe state is "on" leave as active low
// (c_bot_n); while the logic rail is not proven the level shifters force that state anyway.
module ctrl_ch (
    inout  wire VPWR,
    inout  wire VGND,
    input  wire clk,      // clk_pump
    input  wire rst_n,    // from ctrl_clk
    input  wire reg_hi,   // regulation comparator: VDC above target
    input  wire m12,      // VREF above the 1x/2x threshold
    input  wire m23,      // VREF above the 2x/3x threshold
    input  wire vhi,      // VDC above 0.7 VBAT
    input  wire ack1,     // some group-1 line is on (VBAT side)
    input  wire ack2,     // some group-2 line is on (VBAT side)
    output wire c_bot_n,  // A and B bottoms to VSS: off when high
    output wire c_top,    // A1 and B1 tops to VBAT
    output wire c_pre,    // precharge VBAT -> VDC
    output wire t_abot,   // A bottom to VBAT (2x, 3x)
    output wire t_avdc,   // A1 top to VDC (2x)
    output wire t_abb,    // A1 top to B bottom (3x)
    output wire t_bbot,   // B bottom to VSS (1x)
    output wire t_bvdc,   // B1 top to VDC (1x, 3x)
    output wire par,      // A2+A3, B2+B3 joined (3x)
    output wire run       // high: sinker released
);
    localparam [1:0] M1 = 2'd0, M2 = 2'd1, M3 = 2'd2;

    // comparator synchronisers (mode thresholds and vhi)
    reg s12a, s12b, s23a, s23b, shia, shib;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            s12a <= 1'b0; s12b <= 1'b0; s23a <= 1'b0; s23b <= 1'b0; shia <= 1'b0; shib <= 1'b0;
        end else begin
            s12a <= m12; s12b <= s12a; s23a <= m23; s23b <= s23a; shia <= vhi; shib <= shia;
        end

    // the mode VREF asks for, and the mode taken: 1x until vhi
    reg [1:0] mode;
    wire [1:0] mode_want = s23b ? M3 : (s12b ? M2 : M1);
    wire [1:0] mode_next = shib ? mode_want : M1;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) mode <= M1;
        else        mode <= mode_next;
    wire prewin = (mode_want != M1) & ~vhi;

    // release of the falling-edge flops, one rising edge after rst_n
    reg rst_q;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) rst_q <= 1'b0;
        else        rst_q <= 1'b1;

    // start: transfers wait until the mode register has taken a synchronised value
    reg [1:0] rdy;
    always @(posedge clk or negedge rst_n)
        if (!rst_n)             rdy <= 2'd0;
        else if (rdy != 2'd3)   rdy <= rdy + 2'd1;
    wire ready = (rdy == 2'd3);

    // decision: d1 at the end of a transfer, d2 half a period later
    reg d1, d2;
    reg [1:0] mode_t;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) d1 <= 1'b1;
        else        d1 <= reg_hi;
    always @(negedge clk or negedge rst_q)
        if (!rst_q) begin d2 <= 1'b1; mode_t <= M1; end
        else        begin d2 <= d1;   mode_t <= mode; end

    // phase requests: want1 = clk | skip, written hazard-free (d1 == d2 through phase 2; ready
    // changes only at a rising edge, while clk is high)
    wire want1 = clk | d1 | d2 | ~ready;
    wire want2 = ~clk & ~d1 & ~d2 & rst_n & ready;

    // handshake; in reset the bottoms go to VSS (group 1) only once every transfer line is
    // seen off (ack2 low), so a reset in the middle of a transfer keeps break-before-make
    wire g1 = (want1 | ~rst_n) & ~ack2;
    wire g2 = want2 & ~ack1;

    assign c_top   = g1 & rst_n;
    assign c_bot_n = ~g1;
    assign c_pre   = g1 & rst_n & prewin & ~reg_hi;
    assign t_abot  = g2 & ((mode_t == M2) | (mode_t == M3));
    assign t_avdc  = g2 & (mode_t == M2);
    assign t_abb   = g2 & (mode_t == M3);
    assign t_bbot  = g2 & (mode_t == M1);
    assign t_bvdc  = g2 & ((mode_t == M1) | (mode_t == M3));
    assign par     = rst_n & (mode == M3);
    assign run     = rst_n;
endmodule
