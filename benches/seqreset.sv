// -------------------------------------------------------------- seqreset.sv
// Unknown outputs of the read sequencer after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module seqreset;

    localparam real PERIOD = 20.0;

    // ----------------------------------------------------------------- nets
    logic       clk    = 1'b0;
    logic       rst_n  = 1'bx;
    logic       valid  = 1'bx;
    logic [2:0] addr   = 3'bxxx;
    logic [2:0] settle = 3'bxxx;
    logic       connect, pre, sample, rst;
    logic [7:0] clr;
    logic       running = 1'b0;

    readseq sequencer (
        .clk     (clk),
        .rst_n   (rst_n),
        .valid   (valid),
        .addr    (addr),
        .settle  (settle),
        .connect (connect),
        .pre     (pre),
        .sample  (sample),
        .clr     (clr),
        .rst     (rst)
    );

    always #(PERIOD / 2) if (running) clk = ~clk;

    // ------------------------------------------------------------- counting
    int     unknowns = 0;
    string  phase;
    integer seed = 20260612;

    task automatic count_bit(input string name, input logic value);
        if (value === 1'bx || value === 1'bz) begin
            unknowns++;
            $display("%10.2f ns  %-36s %s is %b", $realtime, phase, name, value);
        end
    endtask

    task automatic count_all;
        count_bit("CONNECT", connect);
        count_bit("PRE",     pre);
        count_bit("SAMPLE",  sample);
        count_bit("RST",     rst);
        for (int bit_index = 0; bit_index < 8; bit_index++)
            count_bit($sformatf("CLR%0d", bit_index), clr[bit_index]);
    endtask

    task automatic random_inputs;
        valid  = $random(seed);
        addr   = $random(seed);
        settle = $random(seed);
    endtask

    // ---------------------------------------------------------------- phases
    initial begin
        // Reset with no clock edge at all: only the asynchronous reset can
        // make the outputs known here.
        phase = "reset, clock stopped, inputs unknown";
        #3 rst_n = 1'b0;
        #5 count_all();

        phase = "reset, clock running, inputs unknown";
        running = 1'b1;
        repeat (5) begin
            @(negedge clk);
            count_all();
        end

        phase = "reset, clock running, inputs random";
        repeat (10) begin
            @(posedge clk);
            #(3 + $unsigned($random(seed)) % 14) random_inputs();
            @(negedge clk);
            count_all();
        end

        phase = "released, inputs known";
        @(posedge clk);
        #7 valid = 1'b0;
        addr   = 3'd5;
        settle = 3'd3;
        #4 rst_n = 1'b1;
        repeat (6) begin
            @(negedge clk);
            count_all();
        end

        phase = "one read, inputs known";
        @(posedge clk);
        #6 valid = 1'b1;
        repeat (20) begin
            @(negedge clk);
            if (clr[5])
                valid = 1'b0;
            count_all();
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
