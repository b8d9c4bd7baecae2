// DITAP library Verilog view: written by char/verilog.tcl from the cells' model sources,
// with specify delays from ditap_typ_1p20V_25C.lib (bilinear in its tables at input
// transition 0.100 ns and output load 0.010 pF, the DITAP specification §12).
// Regenerate with make char-build; do not edit.

// ---- dfnt_tspc_1 (from cells/dfnt_tspc_1/dfnt_tspc_1.v) ----
// dfnt_tspc_1 -- negative-edge TSPC D flop, inverting: Q_N is the complement of the D
// captured at the falling CLK edge (the DITAP specification, §4). Verilog model source.
// Ports: the CDL .SUBCKT order without the supplies (Q_N CLK D).
// The delays below are placeholders: char/verilog.tcl writes the library view
// views/verilog/ditap.v with the specify delays taken from the typical Liberty file.
// The flop state is kept in the UDP ditap_udp_dff_n (written here, with the same
// notifier convention as the kit's flops: a timing-check violation makes the state x).

`timescale 1ns/1ps

`ifdef _udp_def_ditap_udp_dff_n_
`else
`define _udp_def_ditap_udp_dff_n_
primitive ditap_udp_dff_n (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
	//	v   clk   d  : q : q+
		*   ?     ?  : ? : x;	// timing-check violation
		?   (10)  0  : ? : 0;
		?   (10)  1  : ? : 1;
		?   (1x)  0  : 0 : -;	// unknown edge, data equal to the state: keep
		?   (1x)  1  : 1 : -;
		?   (x0)  0  : 0 : -;
		?   (x0)  1  : 1 : -;
		?   (01)  ?  : ? : -;
		?   (x1)  ?  : ? : -;
		?   (0x)  ?  : ? : -;
		?   ?     *  : ? : -;	// data change without a falling edge
	endtable
endprimitive
`endif

`celldefine
module dfnt_tspc_1 (Q_N, CLK, D);

	output Q_N;
	input CLK, D;
	reg notifier;
	wire delayed_CLK, delayed_D;

	// Function
	wire int_fwire_IQ;

	ditap_udp_dff_n u_ff (int_fwire_IQ, notifier, delayed_CLK, delayed_D);
	not (Q_N, int_fwire_IQ);

	// Timing

	specify
		(negedge CLK => (Q_N : D)) = (0.129, 0.168);
		$setuphold (negedge CLK, posedge D, 0.112, -0.063, notifier,,, delayed_CLK, delayed_D);
		$setuphold (negedge CLK, negedge D, 0.170, 0.074, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
`endcelldefine

// ---- dfpt_tspc_1 (from cells/dfpt_tspc_1/dfpt_tspc_1.v) ----
// dfpt_tspc_1 -- positive-edge TSPC D flop, inverting: Q_N is the complement of the D
// captured at the rising CLK edge (the DITAP specification, §4). Verilog model source.
// Ports: the CDL .SUBCKT order without the supplies (Q_N CLK D).
// The delays below are placeholders: char/verilog.tcl writes the library view
// views/verilog/ditap.v with the specify delays taken from the typical Liberty file.
// The flop state is kept in the UDP ditap_udp_dff_p (written here, with the same
// notifier convention as the kit's flops: a timing-check violation makes the state x).

`timescale 1ns/1ps

`ifdef _udp_def_ditap_udp_dff_p_
`else
`define _udp_def_ditap_udp_dff_p_
primitive ditap_udp_dff_p (q, v, clk, d);
	output q;
	reg q;
	input v, clk, d;

	table
	//	v   clk   d  : q : q+
		*   ?     ?  : ? : x;	// timing-check violation
		?   (01)  0  : ? : 0;
		?   (01)  1  : ? : 1;
		?   (0x)  0  : 0 : -;	// unknown edge, data equal to the state: keep
		?   (0x)  1  : 1 : -;
		?   (x1)  0  : 0 : -;
		?   (x1)  1  : 1 : -;
		?   (10)  ?  : ? : -;
		?   (x0)  ?  : ? : -;
		?   (1x)  ?  : ? : -;
		?   ?     *  : ? : -;	// data change without a rising edge
	endtable
endprimitive
`endif

`celldefine
module dfpt_tspc_1 (Q_N, CLK, D);

	output Q_N;
	input CLK, D;
	reg notifier;
	wire delayed_CLK, delayed_D;

	// Function
	wire int_fwire_IQ;

	ditap_udp_dff_p u_ff (int_fwire_IQ, notifier, delayed_CLK, delayed_D);
	not (Q_N, int_fwire_IQ);

	// Timing

	specify
		(posedge CLK => (Q_N : D)) = (0.153, 0.110);
		$setuphold (posedge CLK, posedge D, 0.179, 0.060, notifier,,, delayed_CLK, delayed_D);
		$setuphold (posedge CLK, negedge D, 0.125, -0.067, notifier,,, delayed_CLK, delayed_D);
	endspecify

endmodule
`endcelldefine
