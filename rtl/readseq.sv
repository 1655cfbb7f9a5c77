// ------------------------------------------------------------- readseq.sv
// Read sequencer of the suktree readout
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module readseq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       valid,
    input  logic [2:0] addr,
    input  logic [2:0] settle,
    output logic       connect,
    output logic       pre,
    output logic       sample,
    output logic [7:0] clr,
    output logic       rst
);

    typedef enum logic [2:0] {
        IDLE    = 3'd0,
        OPEN    = 3'd1,
        CONNECT = 3'd2,
        AFTER   = 3'd3,
        DISCON  = 3'd4,
        CLEAR   = 3'd5,
        RELEASE = 3'd6
    } state_t;

    state_t     state;
    logic [1:0] valid_sync;
    logic [2:0] channel;
    logic [3:0] count;
    logic       enable;
    logic       enable_latched;
    logic       read_clk;

    // VALID synchronizer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid_sync <= 2'b00;
        else        valid_sync <= {valid_sync[0], valid};

    // Clock gate
    // The read cycle's registers are clocked only while a read runs, a read
    // waits, or the first cycle after reset clears RST and CLR, because
    // their clock pins would otherwise draw most of the power in idle. The
    // latch is open while clk is low, so read_clk cannot glitch.
    assign enable = valid_sync[1] || (state != IDLE) || rst;

    always_latch
        if (!clk) enable_latched = enable;

    assign read_clk = clk && enable_latched;

    // Read cycle
    // A read starts on the level of VALID, because VALID need not fall between two queued grants.
    always_ff @(posedge read_clk or negedge rst_n) begin
        if (!rst_n) begin
            state   <= IDLE;
            channel <= 3'd0;
            count   <= 4'd0;
            connect <= 1'b0;
            pre     <= 1'b1;
            sample  <= 1'b0;
            clr     <= 8'hff;
            rst     <= 1'b1;
        end else begin
            rst <= 1'b0;
            case (state)
                IDLE: begin
                    clr <= 8'h00;
                    if (valid_sync[1]) begin
                        channel <= addr;
                        pre     <= 1'b0;
                        state   <= OPEN;
                    end
                end
                OPEN: begin
                    connect <= 1'b1;
                    count   <= {1'b0, settle};
                    sample  <= (settle == 3'd0);
                    state   <= CONNECT;
                end
                CONNECT: begin
                    if (count == 4'd0) begin
                        sample <= 1'b0;
                        state  <= AFTER;
                    end else begin
                        count  <= count - 4'd1;
                        sample <= (count == 4'd1);
                    end
                end
                AFTER: begin
                    connect <= 1'b0;
                    state   <= DISCON;
                end
                DISCON: begin
                    pre            <= 1'b1;
                    clr[channel]   <= 1'b1;
                    count          <= 4'd1;
                    state          <= CLEAR;
                end
                CLEAR: begin
                    if (count == 4'd0) begin
                        clr   <= 8'h00;
                        state <= RELEASE;
                    end else begin
                        count <= count - 4'd1;
                    end
                end
                RELEASE: begin
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

endmodule
