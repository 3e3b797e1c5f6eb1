// Self-checking bench of the Agalume controller (ctrl_clk + one ctrl_ch), in Icarus.
// Prints "failures = N" (the command bench `ctrl` of signoff/agalume.toml) and exits 0 either
// way; the figure is judged by the row ctrl_bench.
//
// The reference model below is written from doc/blocks.md and the architecture, period by
// period, not from the RTL: each pump period it predicts what the phase-1 and phase-2 lines
// must be, and the bench compares them 2.5 us into each phase (after every handshake settles).
//   - reset (en or vok low): tops open, bottoms to VSS, no transfer, par off, run low, bridge
//     in the zero state (both low sides on); released at the second falling edge with en and
//     vok high;
//   - decision: a transfer happens in phase 2 of period k exactly when reg_hi was low at the
//     rising edge that opened period k (the end of the previous transfer);
//   - mode: m12/m23 pass two synchronising flops and the mode register (three rising edges);
//     the transfer lines follow the mode of the rising edge that opened the period; the mode is
//     1x while vhi (VDC above 0.7 VBAT, two synchronising flops) is low;
//   - precharge: c_pre in phase 1 only, while the synchronised comparators ask for 2x or 3x,
//     vhi is low and reg_hi is low;
//   - bridge: OUTP-OUTN follows clk_bridge (A when high, C when low) after the synchroniser;
//     a high side and the low side of its own leg are never on together, and no two bridge
//     lines change at the same pump edge.
// Random stimulus (fixed seed, named below) drives reg_hi, m12/m23, vhi and clk_bridge; the VBAT side
// is modelled by ack1/ack2 following the group lines after a random 20-200 ns.
`timescale 1ns/1ps
module ctrl_tb;
    localparam integer SEED_CTRL_TB = 20261222;   // named fixed seed
    localparam integer PERIODS = 600;

    reg clk = 1'b1, clk_bridge = 1'b0, en = 1'b1, vok = 1'b1;   // en falls at 1 ns: reset
    reg reg_hi = 1'b0, m12 = 1'b0, m23 = 1'b0, vhi = 1'b0;
    wire rst_n, hsp, lsp_n, hsn, lsn_n;
    wire c_bot_n, c_top, c_pre, t_abot, t_avdc, t_abb, t_bbot, t_bvdc, par, run;
    reg ack1 = 1'b1, ack2 = 1'b0;
    wire VPWR = 1'b1, VGND = 1'b0;
    integer seed = SEED_CTRL_TB;

    ctrl_clk uclk (.VPWR(VPWR), .VGND(VGND), .clk(clk), .clk_bridge(clk_bridge), .en(en),
                   .vok(vok), .rst_n(rst_n), .hsp(hsp), .lsp_n(lsp_n), .hsn(hsn), .lsn_n(lsn_n));
    ctrl_ch uch (.VPWR(VPWR), .VGND(VGND), .clk(clk), .rst_n(rst_n), .reg_hi(reg_hi), .m12(m12),
                 .m23(m23), .vhi(vhi), .ack1(ack1), .ack2(ack2), .c_bot_n(c_bot_n), .c_top(c_top),
                 .c_pre(c_pre), .t_abot(t_abot), .t_avdc(t_avdc), .t_abb(t_abb),
                 .t_bbot(t_bbot), .t_bvdc(t_bvdc), .par(par), .run(run));

    // VBAT side: acks follow the group lines after a random delay
    wire g1 = c_top | ~c_bot_n | c_pre;
    wire g2 = t_abot | t_avdc | t_abb | t_bbot | t_bvdc;
    always @(g1) begin : a1
        integer d; d = 20 + ($unsigned($random(seed)) % 181); #(d) ack1 = g1;
    end
    always @(g2) begin : a2
        integer d; d = 20 + ($unsigned($random(seed)) % 181); #(d) ack2 = g2;
    end

    always #5000 clk = ~clk;

    integer failures = 0;
    task fail(input [8*80-1:0] what);
        begin failures = failures + 1;
              if (failures <= 20) $display("FAIL at %0t ns: %0s", $time, what); end
    endtask

    // ---------------------------------------------------------------- reference model
    // state of the model, updated at each rising edge (start of a period)
    integer k = 0;
    reg run_ref = 1'b0;
    reg [1:0] rs = 2'd0;            // reset release counter (two rising edges)
    reg xfer_ref = 1'b0;            // transfer expected in this period's phase 2
    integer nrun = 0;               // rising edges since reset release (mode valid from the 3rd)
    reg [1:0] sm12 = 2'd0, sm23 = 2'd0, shi = 2'd0;   // synchroniser model
    reg [1:0] mode_ref = 2'd0;      // 0: 1x, 1: 2x, 2: 3x
    reg [1:0] bsync = 2'd0;         // bridge synchroniser model
    reg pol_ref;                    // expected settled polarity (1: A)
    reg reg_at_rise;

    always @(negedge en or negedge vok) begin
        run_ref <= 1'b0; rs <= 2'd0;
    end

    // reset release after two falling edges with en and vok high
    always @(negedge clk) begin
        if (!(en && vok)) begin rs = 0; run_ref = 0; end
        else begin
            if (rs < 2) rs = rs + 1;
            run_ref = (rs == 2);
        end
    end

    // the mode that the synchronised comparators ask for
    function [1:0] want(input [1:0] s12, input [1:0] s23);
        want = s23[1] ? 2'd2 : (s12[1] ? 2'd1 : 2'd0);
    endfunction

    always @(posedge clk) begin : model
        reg [1:0] mode_new, w;
        reg_at_rise = reg_hi;
        if (!(en && vok) || !run_ref) begin
            xfer_ref = 0;
            if (!(en && vok)) begin
                sm12 = 0; sm23 = 0; shi = 0; mode_ref = 0; nrun = 0; bsync = 0;
            end
        end else begin
            w = want(sm12, sm23);
            mode_new = shi[1] ? w : 2'd0;
            mode_ref = mode_new;
            sm12 = {sm12[0], m12}; sm23 = {sm23[0], m23}; shi = {shi[0], vhi};
            if (nrun < 3) nrun = nrun + 1;
            xfer_ref = ~reg_at_rise && (nrun == 3);
            bsync = {bsync[0], clk_bridge};
        end
        k = k + 1;
    end

    // ---------------------------------------------------------------- checks
    // phase 1, 2.5 us after the rising edge
    always @(posedge clk) begin
        #2500;
        if (!run_ref) begin
            if (c_top || !(c_bot_n == 1'b0) || c_pre || g2 || par || run)
                fail("reset: not the safe state (phase 1)");
        end else begin
            if (!c_top || c_bot_n) fail("phase 1: charge lines not on");
            if (g2) fail("phase 1: a transfer line is on");
            if (par != (mode_ref == 2'd2)) fail("phase 1: par differs from the 3x mode");
            if (c_pre != ((want(sm12, sm23) != 2'd0) && !vhi && !reg_hi))
                fail("phase 1: precharge differs from the model");
            if (!run) fail("running but run is low");
        end
    end
    // phase 2, 2.5 us after the falling edge
    always @(negedge clk) begin
        #2500;
        if (!run_ref) begin
            if (c_top || c_bot_n || g2) fail("reset: not the safe state (phase 2)");
        end else if (xfer_ref) begin
            if (c_top || !c_bot_n || c_pre) fail("phase 2: charge lines still on");
            case (mode_ref)
                2'd0: if ({t_abot, t_avdc, t_abb, t_bbot, t_bvdc} != 5'b00011)
                          fail("phase 2: 1x lines wrong");
                2'd1: if ({t_abot, t_avdc, t_abb, t_bbot, t_bvdc} != 5'b11000)
                          fail("phase 2: 2x lines wrong");
                default: if ({t_abot, t_avdc, t_abb, t_bbot, t_bvdc} != 5'b10101)
                          fail("phase 2: 3x lines wrong");
            endcase
        end else begin
            if (!c_top || c_bot_n || g2) fail("phase 2: skipped transfer not held in phase 1");
        end
    end
    // handshake: never a group-1 and a group-2 line at once (checked on every change)
    always @(g1 or g2) if (g1 && g2) fail("groups 1 and 2 on together");
    // handshake order: a group-2 line may rise only while ack1 is low
    always @(posedge g2) if (ack1) fail("group 2 rose while ack1 was high");
    always @(posedge g1) if (ack2 && run) fail("group 1 rose while ack2 was high");
    // bridge: a leg's high and low sides never together; one line changes per edge
    always @(hsp or lsp_n or hsn or lsn_n) begin
        if (hsp && !lsp_n) fail("bridge: P high and low on together");
        if (hsn && !lsn_n) fail("bridge: N high and low on together");
    end
    reg [3:0] br_prev = 4'b0000, br_x;
    always @(posedge clk) begin
        #1000;
        br_x = {hsp, lsp_n, hsn, lsn_n} ^ br_prev;
        if (run_ref && (br_x[0] + br_x[1] + br_x[2] + br_x[3]) > 1)
            fail("bridge: two lines changed at one pump edge");
        br_prev = {hsp, lsp_n, hsn, lsn_n};
    end
    // bridge polarity: settled 7 pump edges after a clk_bridge edge (2 synchroniser edges,
    // then one switch line per edge: high side off, low side on, other low off, other high on)
    integer since_bchange = 0;
    reg cb_last = 1'b0;
    always @(posedge clk) begin
        #3000;
        if (clk_bridge != cb_last || !run_ref) begin since_bchange = 0; cb_last = clk_bridge; end
        else since_bchange = since_bchange + 1;
        if (run_ref && since_bchange >= 7) begin
            if (clk_bridge && !(hsp && lsn_n == 1'b0 && !hsn && lsp_n))
                fail("bridge: not in A while clk_bridge is high");
            if (!clk_bridge && !(hsn && lsp_n == 1'b0 && !hsp && lsn_n))
                fail("bridge: not in C while clk_bridge is low");
        end
        if (!run_ref && !rst_n && !(lsp_n == 1'b0 && lsn_n == 1'b0 && !hsp && !hsn))
            fail("bridge: not in the zero state during reset");
    end

    // ---------------------------------------------------------------- stimulus
    initial begin
        #1 en = 1'b0;
        #3000 en = 1'b1;
        repeat (PERIODS) begin
            @(posedge clk);
            // the comparator flips at a random time of the period
            #($unsigned($random(seed)) % 10000);
            if (($unsigned($random(seed)) % 3) == 0) reg_hi = ~reg_hi;
            if (($unsigned($random(seed)) % 40) == 0) begin
                case ($unsigned($random(seed)) % 3)
                    0: begin m12 = 1'b0; m23 = 1'b0; end
                    1: begin m12 = 1'b1; m23 = 1'b0; end
                    default: begin m12 = 1'b1; m23 = 1'b1; end
                endcase
            end
            if (($unsigned($random(seed)) % 25) == 0) clk_bridge = ~clk_bridge;
            // VDC passes 0.7 VBAT now and then (held for many periods: vhi moves slowly)
            if (($unsigned($random(seed)) % 30) == 0) vhi = ~vhi;
            if (($unsigned($random(seed)) % 200) == 0) begin
                // a short reset by en, or a dip of the logic-rail detector
                if ($unsigned($random(seed)) % 2) en = 1'b0; else vok = 1'b0;
                #20000 en = 1'b1; vok = 1'b1;
            end
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
