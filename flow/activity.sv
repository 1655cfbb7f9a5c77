// -------------------------------------------------------------- activity.sv
// Routed sequencer, one read per microsecond
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module activity;

    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       valid  = 1'b0;
    logic [2:0] addr   = 3'd0;
    logic [2:0] settle = 3'd3;
    logic       connect, pre, sample, rst;
    logic [7:0] clr;
    integer     reads  = 0;

    readseq dut (.clk, .rst_n, .valid, .addr, .settle, .connect, .pre, .sample, .clr, .rst);

    always #10 clk = ~clk;

    // Events
    // A grant comes 3.7 ns off a clock edge once a microsecond, its channel
    // stepping through the eight, and VALID falls once CLR has cleared it.
    initial begin
        $dumpfile(`VCD);
        $dumpvars(0, activity.dut);
        #33 rst_n = 1'b1;
        for (int event_time = 1000; event_time <= 20000; event_time += 1000) begin
            #(event_time - $realtime - 5.0) addr = addr + 3'd5;
            #(5.0 - 1.3) valid = 1'b1;
            wait (clr != 8'h00);
            #5 valid = 1'b0;
            reads = reads + 1;
        end
        #1000;
        if (reads != 20 || (^{connect, pre, sample, clr, rst}) === 1'bx) begin
            $display("activity: %0d reads, outputs %b", reads, {connect, pre, sample, clr, rst});
            $fatal(1);
        end
        $display("activity: %0d reads in %0t ps", reads, $time);
        $finish;
    end

endmodule
