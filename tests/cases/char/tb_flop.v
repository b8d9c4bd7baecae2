// Test bench for the Verilog model of a characterised D flop with ports (Q_N, CLK, D)
// (tests/t/30_char_verilog.sh), written here. Compile with -DCELL=<module> and
// -DACT=1 (the cell captures at the rising CLK edge) or -DACT=0 (at the falling edge).
// Captures 1, 0, 0, 1 on the capturing CLK edges; D also changes in both clock phases,
// away from the edges. Checks Q_N = !D captured, no change on the other edge or on D
// alone, and the CLK->Q_N delays (+rise=, +fall= in ns, from the specify line).
`timescale 1ns/1ps
module tb;
  reg clk = !`ACT, d = 1;
  wire qn;
  real rise, fall, t_edge;
  integer errors = 0;
  `CELL dut (qn, clk, d);
  task edge_check(input expect_qn, input real dly);
    begin
      clk = `ACT; t_edge = $realtime;
      if (dly > 0) begin
        #(dly - 0.002); if (qn === expect_qn) begin errors = errors + 1; $display("TB FAIL Q_N changed early at %0t", $realtime); end
        #0.004; if (qn !== expect_qn) begin errors = errors + 1; $display("TB FAIL Q_N=%b, want %b at %0t", qn, expect_qn, $realtime); end
      end else begin
        #1; if (qn !== expect_qn) begin errors = errors + 1; $display("TB FAIL Q_N=%b, want %b (no change) at %0t", qn, expect_qn, $realtime); end
      end
    end
  endtask
  initial begin
    if (!$value$plusargs("rise=%f", rise) || !$value$plusargs("fall=%f", fall)) begin $display("TB FAIL no delays"); $finish; end
    #5 edge_check(1'b0, fall);          // capture 1: Q_N falls after the fall delay
    #1 d = 0;                            // D changes in the phase after the capturing edge: no effect
    #1 if (qn !== 1'b0) begin errors = errors + 1; $display("TB FAIL Q_N moved on D after the capturing edge"); end
    #1 clk = !`ACT;                      // the other edge: no effect
    #1 if (qn !== 1'b0) begin errors = errors + 1; $display("TB FAIL Q_N moved on the other clock edge"); end
    #1 edge_check(1'b1, rise);          // capture 0: Q_N rises after the rise delay
    #3 clk = !`ACT; #2 d = 1; #1 d = 0;  // D toggles in the phase before the capturing edge
    #1 if (qn !== 1'b1) begin errors = errors + 1; $display("TB FAIL Q_N moved on D before the capturing edge"); end
    #2 edge_check(1'b1, 0);             // capture 0 again: no change
    #3 clk = !`ACT; #2 d = 1;
    #3 edge_check(1'b0, fall);          // capture 1
    #3 clk = !`ACT;
    if (errors == 0) $display("TB PASS captures 1,0,0,1 on the %0s CLK edges with rise %0.3f ns, fall %0.3f ns", `ACT ? "rising" : "falling", rise, fall);
    else $display("TB FAIL %0d errors", errors);
    $finish;
  end
endmodule
