// ----------------------------------------------------------------- seqtb.sv
// Self-checking testbench of the read sequencer
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module seqtb;

    // ------------------------------------------------------------- settings
    localparam real PERIOD     = 20.0;
    localparam int  SHOWN      = 100;
    localparam int  IDLE_LIMIT = 200;
    localparam int  WATCHDOG   = 20000;

    typedef enum int {IDLE, OPEN, CONNECT, AFTER, DISCONNECT, CLEAR, RELEASE} step_t;

    // ----------------------------------------------------------------- nets
    logic       clk    = 1'b0;
    logic       rst_n  = 1'b0;
    logic       valid  = 1'b0;
    logic [2:0] addr   = 3'd0;
    logic [2:0] settle = 3'd3;
    logic       connect, pre, sample, rst;
    logic [7:0] clr;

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

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------ reporting
    int    failures = 0;
    string case_name = "reset";

    task automatic fail(input string what);
        failures++;
        if (failures <= SHOWN)
            $display("%10.2f ns  %-30s %s", $realtime, case_name, what);
    endtask

    // ------------------------------------------------------ input timing
    // Inputs move at seeded random times inside the cycle, never within
    // 3 ns of a rising clock edge.
    integer seed = 20260611;

    function automatic real between(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) % 10001) / 10000.0;
    endfunction

    task automatic after_edge;
        @(posedge clk);
        #(between(3.0, 17.0));
    endtask

    // ---------------------------------------------------- arbiter stand-in
    // Flags wait here as in the tree. The grant moves on only after CLR of
    // the granted channel, and VALID stays high while another flag waits.
    logic [7:0] flags   = 8'h00;
    logic       granted = 1'b0;
    logic [2:0] grant   = 3'd7;
    logic [7:0] cleared;

    task automatic regrant;
        if (granted && !flags[grant])
            granted = 1'b0;
        for (int offset = 1; offset <= 8; offset++)
            if (!granted && flags[(grant + offset) % 8]) begin
                grant   = (grant + offset) % 8;
                granted = 1'b1;
            end
        valid = granted;
        addr  = granted ? grant : 3'd0;
    endtask

    task automatic raise(input logic [7:0] mask);
        flags = flags | mask;
        regrant();
    endtask

    // The grant is taken away with no CLR, which the tree never does.
    task automatic withdraw;
        flags[grant] = 1'b0;
        regrant();
    endtask

    always @(clr)
        if (clr != 8'h00) begin
            cleared = clr;
            #(between(3.0, 8.0));
            flags = flags & ~cleared;
            regrant();
        end

    // ------------------------------------------------------ reference model
    // Steps of the read cycle, counted in cycles from the edge on which PRE
    // falls. VALID passes two flip-flops first, and ADDR is latched on that
    // edge.
    logic       model_busy    = 1'b0;
    int         model_start   = 0;
    int         model_step    = 0;
    int         model_edge    = 0;
    int         model_trusted = 0;
    int         model_settle  = 0;
    logic [2:0] model_addr    = 3'd0;
    logic       sync_first    = 1'b0;
    logic       sync_second   = 1'b0;
    int         reads         = 0;

    logic       expect_connect, expect_pre, expect_sample, expect_rst;
    logic [7:0] expect_clr;

    function automatic step_t step_of(input logic busy, input int cycle, input int count);
        if (!busy)                  return IDLE;
        if (cycle == 0)             return OPEN;
        if (cycle <= count + 1)     return CONNECT;
        if (cycle == count + 2)     return AFTER;
        if (cycle == count + 3)     return DISCONNECT;
        if (cycle <= count + 5)     return CLEAR;
        if (cycle == count + 6)     return RELEASE;
        return IDLE;
    endfunction

    always @(posedge clk or negedge rst_n) begin : model
        if (!rst_n) begin
            model_busy     = 1'b0;
            model_edge     = 0;
            model_trusted  = 0;
            sync_first     = 1'b0;
            sync_second    = 1'b0;
            expect_pre     = 1'b1;
            expect_connect = 1'b0;
            expect_sample  = 1'b0;
            expect_clr     = 8'hff;
            expect_rst     = 1'b1;
        end else begin
            if (model_busy && model_edge - model_start == model_settle + 7)
                model_busy = 1'b0;

            // A queued read may use only VALID sampled on or after the edge
            // that ends Clear, because the tree grants the next request
            // during Clear. Its two synchronizer cycles therefore overlap
            // Release, and queued reads follow each other every SETTLE + 8
            // cycles.
            if (!model_busy && sync_second && model_edge - 2 >= model_trusted) begin
                model_busy   = 1'b1;
                model_start  = model_edge;
                model_addr   = addr;
                model_settle = settle;
                reads++;
            end
            model_step = model_edge - model_start;

            expect_rst     = 1'b0;
            expect_pre     = 1'b1;
            expect_connect = 1'b0;
            expect_sample  = 1'b0;
            expect_clr     = 8'h00;
            case (step_of(model_busy, model_step, model_settle))
                OPEN:       expect_pre = 1'b0;
                CONNECT: begin
                    expect_pre     = 1'b0;
                    expect_connect = 1'b1;
                    expect_sample  = (model_step == model_settle + 1);
                end
                AFTER: begin
                    expect_pre     = 1'b0;
                    expect_connect = 1'b1;
                end
                DISCONNECT: expect_pre = 1'b0;
                CLEAR:      expect_clr = 8'b1 << model_addr;
                RELEASE:    model_trusted = model_edge;
                default:    ;
            endcase

            sync_second = sync_first;
            sync_first  = valid;
            model_edge++;
        end
    end

    // ------------------------------------------------------ cycle compare
    logic checking = 1'b0;

    task automatic compare_bit(input string name, input logic seen, input logic wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %b, model gives %b", name, seen, wanted));
    endtask

    task automatic compare_clr(input string name, input logic [7:0] seen, input logic [7:0] wanted);
        if (seen !== wanted)
            fail($sformatf("%s is %b, model gives %b", name, seen, wanted));
    endtask

    always @(negedge clk)
        if (checking) begin
            compare_bit("PRE",     pre,     expect_pre);
            compare_bit("CONNECT", connect, expect_connect);
            compare_bit("SAMPLE",  sample,  expect_sample);
            compare_clr("CLR",     clr,     expect_clr);
            compare_bit("RST",     rst,     expect_rst);
        end

    // Reset acts at once, with no clock edge.
    always @(negedge rst_n)
        if (checking) begin
            #0.5;
            compare_bit("PRE in reset",     pre,     1'b1);
            compare_bit("CONNECT in reset", connect, 1'b0);
            compare_bit("SAMPLE in reset",  sample,  1'b0);
            compare_clr("CLR in reset",     clr,     8'hff);
            compare_bit("RST in reset",     rst,     1'b1);
        end

    // ------------------------------------------------------ order of strobes
    logic [2:0] addr_at_edge;
    logic [2:0] latched;
    logic       pre_before     = 1'b1;
    int         connect_cycles = 0;
    int         sample_cycles  = 0;
    int         sample_total   = 0;

    always @(posedge clk) addr_at_edge <= addr;

    always @(negedge clk)
        if (checking) begin
            if (!rst_n || rst) begin
                connect_cycles = 0;
                sample_cycles  = 0;
                sample_total   = 0;
                pre_before     = 1'b1;
            end else begin
                if (pre_before === 1'b1 && pre === 1'b0)
                    latched = addr_at_edge;
                pre_before = pre;

                if (pre && connect)
                    fail("PRE and CONNECT both high");

                if (sample && !connect)
                    fail("SAMPLE high with CONNECT low");

                if (connect) begin
                    connect_cycles++;
                end else if (connect_cycles > 0) begin
                    if (connect_cycles != settle + 2)
                        fail($sformatf("CONNECT high %0d cycles, SETTLE %0d needs %0d", connect_cycles, settle, settle + 2));
                    if (sample_total != 1)
                        fail($sformatf("%0d SAMPLE cycles in one CONNECT", sample_total));
                    connect_cycles = 0;
                    sample_total   = 0;
                end

                if (sample) begin
                    sample_cycles++;
                    sample_total++;
                    if (sample_cycles > 1)
                        fail("SAMPLE high a second cycle");
                    if (connect && connect_cycles != settle + 1)
                        fail($sformatf("SAMPLE in CONNECT cycle %0d, SETTLE %0d needs %0d", connect_cycles, settle, settle + 1));
                end else begin
                    sample_cycles = 0;
                end

                if (clr != 8'h00) begin
                    if (clr !== 8'b1 << latched)
                        fail($sformatf("CLR is %b with channel %0d latched", clr, latched));
                    if (!pre || connect)
                        fail("CLR high outside precharge");
                end
            end
        end

    // ------------------------------------------------------------ case steps
    task automatic at_step(input step_t wanted);
        int cycles = 0;
        do begin
            @(negedge clk);
            cycles++;
        end while (step_of(model_busy, model_step, model_settle) != wanted && cycles < IDLE_LIMIT);
        if (cycles >= IDLE_LIMIT)
            fail($sformatf("step %s never came", wanted.name()));
        #(between(1.0, 7.0));
    endtask

    task automatic settle_to(input int value);
        after_edge();
        settle = value;
        repeat (3) @(posedge clk);
    endtask

    task automatic finish_case(input int wanted_reads, input int first_read);
        int cycles = 0;
        while ((valid || model_busy || !pre) && cycles < IDLE_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        if (cycles >= IDLE_LIMIT)
            fail($sformatf("no return to idle within %0d cycles", IDLE_LIMIT));
        repeat (4) @(negedge clk);
        if (reads - first_read != wanted_reads)
            fail($sformatf("%0d reads, %0d expected", reads - first_read, wanted_reads));
    endtask

    task automatic pulse_reset;
        rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #(between(3.0, 17.0));
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // ---------------------------------------------------------------- cases
    int    first_read;
    step_t during;

    initial begin
        repeat (2) @(posedge clk);
        checking = 1'b1;
        repeat (2) @(posedge clk);
        #(between(3.0, 17.0));
        rst_n = 1'b1;
        repeat (3) @(posedge clk);

        // one flag at every SETTLE
        for (int count = 0; count < 8; count++) begin
            case_name = $sformatf("lone, SETTLE %0d", count);
            settle_to(count);
            first_read = reads;
            after_edge();
            raise(8'b1 << ((3 * count + 1) % 8));
            finish_case(1, first_read);
        end

        // eight queued flags, VALID held high
        for (int count = 0; count < 8; count++) begin
            case_name = $sformatf("queued, SETTLE %0d", count);
            settle_to(count);
            first_read = reads;
            after_edge();
            raise(8'hff);
            finish_case(8, first_read);
        end

        // flags that arrive during reads
        case_name = "joining, SETTLE 3";
        settle_to(3);
        first_read = reads;
        after_edge();
        raise(8'b0000_0100);
        at_step(CONNECT);
        raise(8'b0010_0000);
        at_step(CLEAR);
        raise(8'b0000_0010);
        at_step(RELEASE);
        raise(8'b1000_0000);
        finish_case(4, first_read);

        // VALID falls during a read
        for (int count = 0; count < 8; count += 7) begin
            for (int step = OPEN; step <= DISCONNECT; step++) begin
                during    = step_t'(step);
                case_name = $sformatf("falling in %s, SETTLE %0d", during.name(), count);
                settle_to(count);
                first_read = reads;
                after_edge();
                raise(8'b0100_0000);
                at_step(during);
                withdraw();
                finish_case(1, first_read);
            end
        end

        // ADDR moves to another grant during a read
        for (int step = OPEN; step <= DISCONNECT; step++) begin
            during    = step_t'(step);
            case_name = {"moving in ", during.name()};
            settle_to(3);
            first_read = reads;
            after_edge();
            raise(8'b0000_1000);
            at_step(during);
            withdraw();
            raise(8'b0001_0000);
            finish_case(2, first_read);
        end

        // reset during a read, then a fresh read
        for (int step = OPEN; step <= RELEASE; step++) begin
            during    = step_t'(step);
            case_name = {"reset in ", during.name()};
            settle_to(2);
            first_read = reads;
            after_edge();
            raise(8'b0010_0100);
            at_step(during);
            pulse_reset();
            if (flags != 8'h00)
                fail("flags left after reset");
            after_edge();
            raise(8'b0000_0001);
            finish_case(2, first_read);
        end

        $display("reads checked: %0d", reads);
        if (failures > SHOWN)
            $display("%0d further failures not shown", failures - SHOWN);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (WATCHDOG) @(posedge clk);
        $fatal(1, "seqtb: stopped after %0d cycles", WATCHDOG);
    end

endmodule
