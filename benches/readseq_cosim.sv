// ------------------------------------------------------ readseq_cosim.sv
// readseq with one input and one output vector
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

// d_cosim lists vector bits from the top bit down.
module readseq_cosim (
    input  logic [8:0]  pins_in,
    output logic [11:0] pins_out
);

    readseq sequencer (
        .clk     (pins_in[8]),
        .rst_n   (pins_in[7]),
        .valid   (pins_in[6]),
        .addr    (pins_in[5:3]),
        .settle  (pins_in[2:0]),
        .connect (pins_out[11]),
        .pre     (pins_out[10]),
        .sample  (pins_out[9]),
        .rst     (pins_out[8]),
        .clr     (pins_out[7:0])
    );

endmodule
