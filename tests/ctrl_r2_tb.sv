// Controller test of design-review finding R2 (decision latency) and of the phase handshake,
// on the RTL of ctrl_ch, in Icarus. Prints "failures = N" and exits non-zero on a failure.
//
// The VBAT side is modelled by delays: ack1/ack2 follow the OR of each group's lines after
// 40 ns (level shifter plus OR gate). The regulation comparator (reg_hi) is driven by the
// bench. Cases:
//   1. reg_hi rises 0.5 us before the end of a transfer (the rising clk edge): the next
//      transfer (starting at the following falling edge) must not happen.
//   2. reg_hi falls 0.5 us before the end of a skipped phase: the next transfer happens.
//   3. reg_hi rises 0.5 us after the end of a transfer: the next transfer still happens, and
//      the one after it is skipped (one packet of latency, no more).
//   4. Throughout: no group-1 line is on while a group-2 line is on (handshake), and once the mode has
//      reached 2x only t_abot and t_avdc of group 2 ever turn on.
`timescale 1ns/1ps
module ctrl_r2_tb;
    reg clk = 1'b1, rst_n = 1'b0, reg_hi = 1'b0, m12 = 1'b1, m23 = 1'b0, vhi = 1'b1;
    wire ack1, ack2;
    wire c_bot_n, c_top, c_pre, t_abot, t_avdc, t_abb, t_bbot, t_bvdc, par, run;
    wire VPWR = 1'b1, VGND = 1'b0;

    ctrl_ch dut (.VPWR(VPWR), .VGND(VGND), .clk(clk), .rst_n(rst_n), .reg_hi(reg_hi),
                 .m12(m12), .m23(m23), .vhi(vhi), .ack1(ack1), .ack2(ack2), .c_bot_n(c_bot_n),
                 .c_top(c_top), .c_pre(c_pre), .t_abot(t_abot), .t_avdc(t_avdc),
                 .t_abb(t_abb), .t_bbot(t_bbot), .t_bvdc(t_bvdc), .par(par), .run(run));

    wire g1 = c_top | ~c_bot_n | c_pre;
    wire g2 = t_abot | t_avdc | t_abb | t_bbot | t_bvdc;
    assign #40 ack1 = g1;
    assign #40 ack2 = g2;

    always #5000 clk = ~clk;   // 100 kHz: high (phase 1) 5 us, low (phase 2) 5 us

    integer failures = 0;
    integer transfers = 0;     // rising edges of t_avdc
    always @(posedge t_avdc) transfers = transfers + 1;

    // 4: handshake and map
    always @(g1 or g2) if (rst_n && g1 && g2) begin
        failures = failures + 1; $display("FAIL overlap of groups at %0t", $time);
    end
    reg check_map = 1'b0;      // set once the mode has reached 2x after reset
    always @(posedge t_abb or posedge t_bbot or posedge t_bvdc) if (check_map) begin
        failures = failures + 1; $display("FAIL a 1x/3x line in 2x at %0t", $time);
    end

    task expect_transfers(input integer n, input [8*64-1:0] what);
        if (transfers != n) begin
            failures = failures + 1;
            $display("FAIL %0s: %0d transfers, expected %0d", what, transfers, n);
        end
    endtask

    initial begin
        #12000 rst_n = 1'b1;                    // release in phase 2 of the 2nd period
        // let the mode settle into 2x (two synchroniser edges and the mode edge)
        repeat (6) @(posedge clk);
        check_map = 1'b1;
        // 1: transfer under way (phase 2); raise reg_hi 0.5 us before its end
        @(negedge clk); #4500 reg_hi = 1'b1;
        @(posedge clk); transfers = 0;
        @(negedge clk); #4000;
        expect_transfers(0, "case 1, flip 0.5 us before the end");
        // 2: skipped phase; lower reg_hi 0.5 us before its end: the next transfer happens
        #500 reg_hi = 1'b0;                     // 0.5 us before the rising edge
        @(posedge clk); transfers = 0;
        @(negedge clk); #4000;
        expect_transfers(1, "case 2, release 0.5 us before the end");
        // 3: reg_hi rises 0.5 us after the end of that transfer
        @(posedge clk); #500 reg_hi = 1'b1; transfers = 0;
        @(negedge clk); #4000;
        expect_transfers(1, "case 3, flip 0.5 us after the end: this transfer");
        @(posedge clk); transfers = 0;
        @(negedge clk); #4000;
        expect_transfers(0, "case 3, the next transfer is skipped");
        $display("failures = %0d", failures);
        if (failures != 0) $fatal(1, "ctrl_r2_tb failed");
        $finish;
    end
endmodule
