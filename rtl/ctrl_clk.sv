// Agalume controller, shared part: reset synchroniser and the four-phase bridge sequence.
// One instance serves every channel; each channel has its own ctrl_ch.
//
// Clock: clk = clk_pump (100 kHz). clk_bridge (1 kHz) is asynchronous to it and is
// synchronised by two flops. Reset: the controller runs only while en and vok (the VBAT-side
// detector of the logic rail, through ls_down) are both high; reset is asserted at once and
// released through a two-flop synchroniser on the falling edge (rst_n, for every channel).
//
// Bridge: OUTP-OUTN is +VDC in state A (hsp, lsn on) and -VDC in state C (hsn, lsp on).
// On a change of the synchronised bridge polarity, one switch changes at each rising pump edge:
//   A -> A_OFF (hsp off) -> Z (lsp on: both low sides on) -> C_PRE (lsn off) -> C (hsn on)
//   C -> C_OFF (hsn off) -> Z (lsn on)                    -> A_PRE (lsp off) -> A (hsp on)
// so a high side and the low side of the same leg are never commanded on within one pump
// period of each other (break-before-make by a whole pump period), and the zero phase (Z plus
// the step that follows) lasts two pump periods per polarity change: RMS >= 0.98 VDC at 1 kHz.
// Low-side lines leave as active-low (lsp_n, lsn_n), so that the level shifters' safe state
// (all outputs low) turns both low sides on. Reset state: Z.
module ctrl_clk (
    inout  wire VPWR,        // logic rail (power pins become subcircuit ports)
    inout  wire VGND,
    input  wire clk,         // clk_pump
    input  wire clk_bridge,  // 1 kHz bridge clock, asynchronous
    input  wire en,          // run when high
    input  wire vok,         // logic rail proven on the VBAT side
    output wire rst_n,       // synchronised reset release for every channel
    output wire hsp,         // P-side high switch on
    output wire lsp_n,       // P-side low switch off (active low)
    output wire hsn,         // N-side high switch on
    output wire lsn_n        // N-side low switch off (active low)
);
    wire arst_n = en & vok;

    // reset synchroniser: asserts at once, releases after two falling pump edges, so that
    // rst_n rises half a period away from the rising edge that clocks the flops it releases
    reg r1, r2;
    always @(negedge clk or negedge arst_n)
        if (!arst_n) begin r1 <= 1'b0; r2 <= 1'b0; end
        else         begin r1 <= 1'b1; r2 <= r1;   end
    assign rst_n = r2;

    // bridge polarity synchroniser
    reg b1, b2;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin b1 <= 1'b0; b2 <= 1'b0; end
        else        begin b1 <= clk_bridge; b2 <= b1; end

    // State = {dir, hsp, lsp, hsn, lsn}: the four switch lines are state bits themselves, so
    // every output comes straight from a flop (no decode glitch can reach a level shifter);
    // dir tells the two states with equal switch lines apart (A_PRE/A_OFF, C_PRE/C_OFF).
    localparam [4:0] Z     = 5'b0_0101,   // both low sides on
                     A_PRE = 5'b1_0001,   // P low off, heading for A
                     A     = 5'b1_1001,   // P high, N low: +VDC
                     A_OFF = 5'b0_0001,   // P high off, leaving A
                     C_PRE = 5'b0_0100,   // N low off, heading for C
                     C     = 5'b0_0110,   // N high, P low: -VDC
                     C_OFF = 5'b1_0100;   // N high off, leaving C
    reg [4:0] st;
    always @(posedge clk or negedge rst_n)
        if (!rst_n) st <= Z;
        else case (st)
            Z:       st <= b2 ? A_PRE : C_PRE;
            A_PRE:   st <= A;
            A:       st <= b2 ? A : A_OFF;
            A_OFF:   st <= Z;
            C_PRE:   st <= C;
            C:       st <= b2 ? C_OFF : C;
            C_OFF:   st <= Z;
            default: st <= Z;
        endcase

    assign hsp   = st[3];
    assign lsp_n = ~st[2];
    assign hsn   = st[1];
    assign lsn_n = ~st[0];
endmodule
