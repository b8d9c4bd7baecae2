// DITAP C4 digital bench: drives one cell of a Verilog file (the cell's model source, or the
// library's Verilog view with its specify delays) from the C4 stimulus file (the same file
// the ngspice bench reads through its filesource model) and prints the cell's output at each
// sample time listed in the file, with the time of the output's last change before it.
// Defines: C4_CELL (module name), C4_OUT (output port name). Plusargs: +stim=<file> +out=<file>.
// Input changes are applied at the midpoint of each ramp of the stimulus, where the analog
// input crosses VDD/2. Output line: C4SAMPLE <k> <out> <CLK> <D> <time of last out change, ns>.
`timescale 1ns/1ps
module c4_tb;
    reg clk = 1'b0;
    reg d = 1'b0;
    wire q;
    `C4_CELL dut (.`C4_OUT(q), .CLK(clk), .D(d));

    localparam MAXROWS = 100000;
    localparam MAXSAMP = 10000;
    real rt [0:MAXROWS-1];
    integer rc [0:MAXROWS-1];
    integer rd [0:MAXROWS-1];
    real st [0:MAXSAMP-1];
    integer nrows, nsamp, nhead;
    integer fd, fo, k, n, c, dv, sk, sc, errors;
    real t;
    real tq = 0.0;
    string line, ename, stimfile, outfile;

    always @(q) tq = $realtime;

    initial begin
        errors = 0;
        nrows = 0;
        nsamp = 0;
        nhead = -1;
        if (!$value$plusargs("stim=%s", stimfile)) begin $display("C4 ERROR no +stim"); $finish_and_return(2); end
        if (!$value$plusargs("out=%s", outfile)) begin $display("C4 ERROR no +out"); $finish_and_return(2); end
        fd = $fopen(stimfile, "r");
        if (fd == 0) begin $display("C4 ERROR cannot open %0s", stimfile); $finish_and_return(2); end
        fo = $fopen(outfile, "w");
        if (fo == 0) begin $display("C4 ERROR cannot open %0s", outfile); $finish_and_return(2); end
        while ($fgets(line, fd) > 0) begin
            if (line.len() == 0 || line == "\n") begin
            end else if (line[0] == 8'h23) begin
                if ($sscanf(line, "# sample %d %f %s %d", sk, t, ename, sc) == 4) begin
                    if (sk != nsamp || nsamp >= MAXSAMP) begin
                        $display("C4 ERROR sample line out of order: %0s", line); errors = errors + 1;
                    end else begin
                        st[nsamp] = t * 1.0e9;
                        nsamp = nsamp + 1;
                    end
                end else if ($sscanf(line, "# samples %d", n) == 1) begin
                    nhead = n;
                end
            end else if (line[0] == 8'h2a) begin
            end else if ($sscanf(line, "%f %d %d", t, c, dv) == 3 && nrows < MAXROWS
                         && (c == 0 || c == 1) && (dv == 0 || dv == 1)) begin
                if (nrows > 0 && t * 1.0e9 < rt[nrows-1]) begin
                    $display("C4 ERROR stimulus rows out of time order: %0s", line); errors = errors + 1;
                end
                rt[nrows] = t * 1.0e9;
                rc[nrows] = c;
                rd[nrows] = dv;
                nrows = nrows + 1;
            end else begin
                $display("C4 ERROR stimulus row not parsed: %0s", line); errors = errors + 1;
            end
        end
        $fclose(fd);
        if (nhead != nsamp || nrows < 2 || errors != 0) begin
            $display("C4 ERROR stimulus: %0d rows, %0d samples, header says %0d, %0d errors", nrows, nsamp, nhead, errors);
            $finish_and_return(2);
        end
        clk = rc[0];
        d = rd[0];
        fork
            begin : drive
                for (k = 1; k < nrows; k = k + 1) begin
                    if (rc[k] != rc[k-1] || rd[k] != rd[k-1]) begin
                        #((rt[k-1] + rt[k]) / 2.0 - $realtime);
                        clk = rc[k];
                        d = rd[k];
                    end
                end
            end
            begin : sample
                for (n = 0; n < nsamp; n = n + 1) begin
                    #(st[n] - $realtime);
                    $fdisplay(fo, "C4SAMPLE %0d %b %b %b %.4f", n, q, clk, d, tq);
                end
            end
        join
        $fdisplay(fo, "C4END %0d", nsamp);
        $fclose(fo);
        $finish;
    end
endmodule
