// ditap_spine -- the spine block of the DITAP specification, §9, as built so far: a
// 4-tap delay line of kit delay cells whose taps are sampled by four dfpt_tspc_1 flops on
// one clock; kit flops re-time the inverted samples and kit XOR gates mark where the
// sampled edge lies, so that dfpt_tspc_1 sits in rows beside kit cells. Four dfnt_tspc_1
// flops take the samples again at the falling clock edge (half a period after they were
// taken) and four more kit flops re-time theirs at the next rising edge, so that the
// block has paths captured and paths launched at the falling clock edge.
// Structural: every cell is instantiated by name, so synthesis keeps them all.
module ditap_spine (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       din,
    output wire [3:0] q,
    output wire [2:0] mark,
    output wire [3:0] qh
);
    wire [3:0] tap;
    wire [3:0] qn;
    wire [3:0] qf;

    // delay line: kit delay cells (kept by set_dont_touch, block/hooks.tcl)
    sg13g2_dlygate4sd1_1 u_dly0 (.A(din),    .X(tap[0]));
    sg13g2_dlygate4sd1_1 u_dly1 (.A(tap[0]), .X(tap[1]));
    sg13g2_dlygate4sd1_1 u_dly2 (.A(tap[1]), .X(tap[2]));
    sg13g2_dlygate4sd1_1 u_dly3 (.A(tap[2]), .X(tap[3]));

    // samplers: the DITAP cell, Q_N = not D captured at the CLK rise
    dfpt_tspc_1 u_tspc0 (.CLK(clk), .D(tap[0]), .Q_N(qn[0]));
    dfpt_tspc_1 u_tspc1 (.CLK(clk), .D(tap[1]), .Q_N(qn[1]));
    dfpt_tspc_1 u_tspc2 (.CLK(clk), .D(tap[2]), .Q_N(qn[2]));
    dfpt_tspc_1 u_tspc3 (.CLK(clk), .D(tap[3]), .Q_N(qn[3]));

    // re-timing: kit flops with reset
    sg13g2_dfrbpq_1 u_kff0 (.CLK(clk), .D(qn[0]), .RESET_B(rst_n), .Q(q[0]));
    sg13g2_dfrbpq_1 u_kff1 (.CLK(clk), .D(qn[1]), .RESET_B(rst_n), .Q(q[1]));
    sg13g2_dfrbpq_1 u_kff2 (.CLK(clk), .D(qn[2]), .RESET_B(rst_n), .Q(q[2]));
    sg13g2_dfrbpq_1 u_kff3 (.CLK(clk), .D(qn[3]), .RESET_B(rst_n), .Q(q[3]));

    // half-period stage: the DITAP falling-edge cell, Q_N = not D captured at the CLK fall,
    // then kit flops at the next rise
    dfnt_tspc_1 u_ntspc0 (.CLK(clk), .D(qn[0]), .Q_N(qf[0]));
    dfnt_tspc_1 u_ntspc1 (.CLK(clk), .D(qn[1]), .Q_N(qf[1]));
    dfnt_tspc_1 u_ntspc2 (.CLK(clk), .D(qn[2]), .Q_N(qf[2]));
    dfnt_tspc_1 u_ntspc3 (.CLK(clk), .D(qn[3]), .Q_N(qf[3]));
    sg13g2_dfrbpq_1 u_kfh0 (.CLK(clk), .D(qf[0]), .RESET_B(rst_n), .Q(qh[0]));
    sg13g2_dfrbpq_1 u_kfh1 (.CLK(clk), .D(qf[1]), .RESET_B(rst_n), .Q(qh[1]));
    sg13g2_dfrbpq_1 u_kfh2 (.CLK(clk), .D(qf[2]), .RESET_B(rst_n), .Q(qh[2]));
    sg13g2_dfrbpq_1 u_kfh3 (.CLK(clk), .D(qf[3]), .RESET_B(rst_n), .Q(qh[3]));

    // edge marks: kit XOR gates of neighbouring re-timed samples (1 where the line edge lies)
    sg13g2_xor2_1 u_edge0 (.A(q[0]), .B(q[1]), .X(mark[0]));
    sg13g2_xor2_1 u_edge1 (.A(q[1]), .B(q[2]), .X(mark[1]));
    sg13g2_xor2_1 u_edge2 (.A(q[2]), .B(q[3]), .X(mark[2]));
endmodule
