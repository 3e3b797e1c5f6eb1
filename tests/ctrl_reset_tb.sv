// Reset test of the controller's gate netlists (build/ctrl/ctrl_clk.v, ctrl_ch.v, Yosys output
// on sky130_fd_sc_hd) in Icarus, with the kit's functional cell models. Every flop starts
// unknown; en is held low (reset) while the clocks run, with every input at a defined level.
// After reset, and again after its release, every output must be 0 or 1: prints
// "unknown_outputs = N" (outputs that were X or Z at a check) for the command bench ctrl_reset,
// and "reset_state_errors = N" (1 when the outputs in reset are not the safe state).
`timescale 1ns/1ps
module ctrl_reset_tb;
    reg clk = 1'b0, clk_bridge = 1'b0, en = 1'b0, vok = 1'b1;
    reg reg_hi = 1'b0, m12 = 1'b0, m23 = 1'b0, vhi = 1'b0, ack1 = 1'b1, ack2 = 1'b0;
    wire rst_n, hsp, lsp_n, hsn, lsn_n;
    wire c_bot_n, c_top, c_pre, t_abot, t_avdc, t_abb, t_bbot, t_bvdc, par, run;
    wire VPWR, VGND;

    ctrl_clk uclk (.VPWR(VPWR), .VGND(VGND), .clk(clk), .clk_bridge(clk_bridge), .en(en),
                   .vok(vok), .rst_n(rst_n), .hsp(hsp), .lsp_n(lsp_n), .hsn(hsn), .lsn_n(lsn_n));
    ctrl_ch uch (.VPWR(VPWR), .VGND(VGND), .clk(clk), .rst_n(rst_n), .reg_hi(reg_hi), .m12(m12),
                 .m23(m23), .vhi(vhi), .ack1(ack1), .ack2(ack2), .c_bot_n(c_bot_n), .c_top(c_top),
                 .c_pre(c_pre), .t_abot(t_abot), .t_avdc(t_avdc), .t_abb(t_abb),
                 .t_bbot(t_bbot), .t_bvdc(t_bvdc), .par(par), .run(run));

    always #5000 clk = ~clk;

    wire [14:0] outs = {rst_n, hsp, lsp_n, hsn, lsn_n, c_bot_n, c_top, c_pre, t_abot, t_avdc,
                        t_abb, t_bbot, t_bvdc, par, run};
    integer unknown = 0, state_errors = 0, i;
    task check(input [8*32-1:0] when);
        for (i = 0; i < 15; i = i + 1)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) begin
                unknown = unknown + 1;
                $display("unknown output bit %0d (%b) %0s", i, outs[i], when);
            end
    endtask

    initial begin
        #25000 check("in reset");
        // safe state expected in reset: no transfer, tops open, bottoms on, bridge zero state
        if ({c_top, t_abot, t_avdc, t_abb, t_bbot, t_bvdc, par, run, hsp, hsn} !== 10'b0 ||
            c_bot_n !== 1'b0 || lsp_n !== 1'b0 || lsn_n !== 1'b0) begin
            state_errors = state_errors + 1;
            $display("reset state differs from the safe state");
        end
        en = 1'b1;
        #60000 check("after release");
        $display("unknown_outputs = %0d", unknown);
        $display("reset_state_errors = %0d", state_errors);
        $finish;
    end
endmodule
