// DITAP energy check bench (the DITAP specification, §5): drives the one-cell design
// energy_top with the fixed-seed stimulus of char/check/energy/common.tcl and writes the
// activity of the measured cycles as a VCD for OpenSTA.
// From the run folder (written by char/check/energy/run.tcl): params.vh (times in ns, the
// edge count, ENERGY_PORTS: the port connections of energy_top, ENERGY_NOUT: its output
// count, ENERGY_CLKACT: the CLK level after the capturing edge, 1 for a cell that captures
// at the rising edge, 0 for one that captures at the falling edge). Plusargs:
// +bits=<file> (one bit a line, $readmemb; bit k is D before capturing edge k),
// +vcd=<file>, +out=<file> (the outputs 0.6 period after each capturing edge).
// Input changes are applied at the 50 % point of each analog ramp. The VCD starts at the
// window's start (a quiet time: every value is settled and known, so OpenSTA counts no
// transition from x) and the bench stops at its end, so the VCD spans exactly the measured
// cycles.
`timescale 1ns/1fs
`include "params.vh"
module energy_tb;
    reg CLK = !`ENERGY_CLKACT;
    reg D = 1'b0;
    wire [`ENERGY_NOUT-1:0] q;
    energy_top dut (`ENERGY_PORTS);

    reg bitv [0:`ENERGY_EDGES];
    integer k, kd, ks, fo;
    string bitsfile, vcdfile, outfile;

    initial begin
        if (!$value$plusargs("bits=%s", bitsfile)) begin $display("ENERGY ERROR no +bits"); $finish_and_return(2); end
        if (!$value$plusargs("vcd=%s", vcdfile)) begin $display("ENERGY ERROR no +vcd"); $finish_and_return(2); end
        if (!$value$plusargs("out=%s", outfile)) begin $display("ENERGY ERROR no +out"); $finish_and_return(2); end
        for (k = 0; k <= `ENERGY_EDGES; k = k + 1) bitv[k] = 1'bx;
        $readmemb(bitsfile, bitv);
        for (k = 0; k <= `ENERGY_EDGES; k = k + 1)
            if (bitv[k] !== 1'b0 && bitv[k] !== 1'b1) begin
                $display("ENERGY ERROR bit %0d of %0s is not 0 or 1", k, bitsfile); $finish_and_return(2);
            end
        fo = $fopen(outfile, "w");
        if (fo == 0) begin $display("ENERGY ERROR cannot open %0s", outfile); $finish_and_return(2); end
        D = bitv[0];
        fork
            begin : drive
                for (kd = 0; kd < `ENERGY_EDGES; kd = kd + 1) begin
                    #(`ENERGY_T0 + kd * `ENERGY_PERIOD - $realtime);
                    CLK = `ENERGY_CLKACT;
                    #(`ENERGY_DOFF);
                    D = bitv[kd + 1];
                    #(`ENERGY_T0 + (kd + 0.5) * `ENERGY_PERIOD - $realtime);
                    CLK = !`ENERGY_CLKACT;
                end
            end
            begin : sample
                for (ks = 0; ks < `ENERGY_EDGES; ks = ks + 1) begin
                    #(`ENERGY_T0 + (ks + 0.6) * `ENERGY_PERIOD - $realtime);
                    $fdisplay(fo, "ENQ %0d %b", ks, q);
                end
            end
            begin : dump
                #(`ENERGY_WIN0 - $realtime);
                $dumpfile(vcdfile);
                $dumpvars(0, energy_tb.dut);
                #(`ENERGY_WIN1 - $realtime);
                $fdisplay(fo, "ENEND %0d", `ENERGY_EDGES);
                $fclose(fo);
                $finish;
            end
        join
    end
endmodule
