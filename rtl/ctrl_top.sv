// Agalume controller as one block for the place-and-route flow: the shared part (ctrl_clk) and
// one channel (ctrl_ch), as the top netlist wires them. The driver's SPICE decks use the two
// parts as separate leaves (a second channel adds a second ctrl_ch on the same clk and rst_n).
module ctrl_top (
    input  wire clk, clk_bridge, en, vok,
    input  wire reg_hi, m12, m23, vhi, ack1, ack2,
    output wire hsp, lsp_n, hsn, lsn_n,
    output wire c_bot_n, c_top, c_pre, t_abot, t_avdc, t_abb, t_bbot, t_bvdc, par, run
);
    wire rst_n;
    ctrl_clk u_clk (.VPWR(), .VGND(), .clk(clk), .clk_bridge(clk_bridge), .en(en), .vok(vok),
                    .rst_n(rst_n), .hsp(hsp), .lsp_n(lsp_n), .hsn(hsn), .lsn_n(lsn_n));
    ctrl_ch u_ch (.VPWR(), .VGND(), .clk(clk), .rst_n(rst_n), .reg_hi(reg_hi), .m12(m12),
                  .m23(m23), .vhi(vhi), .ack1(ack1), .ack2(ack2), .c_bot_n(c_bot_n), .c_top(c_top),
                  .c_pre(c_pre), .t_abot(t_abot), .t_avdc(t_avdc), .t_abb(t_abb),
                  .t_bbot(t_bbot), .t_bvdc(t_bvdc), .par(par), .run(run));
endmodule
