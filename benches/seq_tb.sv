// ============================================================================
// seq_tb.sv   self-checking sequencer benches for Icarus
// ============================================================================
`timescale 1ns / 1ps

// ============================================================================
// Sequence bench
// ============================================================================
module seq_tb;

    // defaults of seq, so that the same bench runs on the gate netlist
    localparam int    RUN_CYCLES   = 4;
    localparam int    READY_CYCLES = 12;
    localparam int    BIAS_EDGE    = 2;
    localparam int    RUN_EDGE     = BIAS_EDGE + RUN_CYCLES;
    localparam int    READY_EDGE   = RUN_EDGE + READY_CYCLES;
    localparam real   PERIOD       = 100.0;
    localparam real   HALF         = PERIOD / 2;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic bias_en;
    logic run;
    logic ready;

    int   failures = 0;
    int   edges    = 0;
    int   pulses   = 0;

    seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .run     (run),
        .ready   (ready)
    );

    always #(HALF) clk = ~clk;

    function automatic void fail(input string message);
        failures++;
        $display("FAIL %.1f ns: %s", $realtime, message);
    endfunction

    // ------------------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------------------
    // Clock edges since the clear was released; outputs follow from the count.
    wire clear_n = rst_n & en;

    always @(negedge clear_n) begin
        edges = 0;
        #0.01;
        if ({bias_en, run, ready} !== 3'b000)
            fail($sformatf("outputs %b %b %b not cleared at once", bias_en, run, ready));
    end

    function automatic logic [2:0] expected();
        if (clear_n !== 1'b1)
            return 3'b000;
        return {edges >= BIAS_EDGE, edges >= RUN_EDGE, edges >= READY_EDGE};
    endfunction

    task automatic compare(input string where);
        logic [2:0] want;
        want = expected();
        if ({bias_en, run, ready} !== want)
            fail($sformatf("%s: outputs %b%b%b, expected %b after %0d edges",
                           where, bias_en, run, ready, want, edges));
    endtask

    always @(posedge clk) begin
        if (clear_n === 1'b1)
            edges = edges + 1;
        #1 compare("after clk rise");
    end

    always @(negedge clk)
        #1 compare("after clk fall");

    // ------------------------------------------------------------------------
    // Output times in cycles
    // ------------------------------------------------------------------------
    always @(posedge bias_en)
        if (edges != BIAS_EDGE)
            fail($sformatf("bias_en rose at edge %0d, expected %0d", edges, BIAS_EDGE));

    always @(posedge run)
        if (edges != RUN_EDGE)
            fail($sformatf("run rose at edge %0d, expected %0d", edges, RUN_EDGE));

    always @(posedge ready)
        if (edges != READY_EDGE)
            fail($sformatf("ready rose at edge %0d, expected %0d", edges, READY_EDGE));

    // ------------------------------------------------------------------------
    // Gated clock
    // ------------------------------------------------------------------------
    // Every gated high or low phase is a whole clk phase; a gated edge with
    // en low is a leak through the gate.
    real gated_rise = -1.0;
    real gated_fall = -1.0;

    always @(posedge dut.gated_clk) begin
        if (en !== 1'b1)
            fail("gated clock rose with en low");
        if (gated_fall >= 0 && $realtime - gated_fall < HALF - 0.01)
            fail($sformatf("gated clock low for %.2f ns", $realtime - gated_fall));
        gated_rise = $realtime;
    end

    always @(negedge dut.gated_clk) begin
        if (gated_rise >= 0 && $realtime - gated_rise < HALF - 0.01)
            fail($sformatf("gated clock high for %.2f ns", $realtime - gated_rise));
        gated_fall = $realtime;
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------
    // Times are counted from clk rises and kept off clk edges, where the
    // reference model would race the gate latch.
    task automatic to_edge(input int count);
        repeat (count) @(posedge clk);
    endtask

    task automatic to_count(input int count);
        wait (edges >= count);
    endtask

    // Fresh wake-up released 70 ns after a clk rise, then en low for width ns
    // from offset ns after the rise of edge index; edge 0 is the rise
    // before the release.
    task automatic en_pulse(input int index, input real offset, input real width);
        #(20) en = 1'b0;
        to_edge(1);
        #(70) en = 1'b1;
        #(PERIOD * index + offset - 70);
        if (edges != index)
            fail($sformatf("pulse for edge %0d came after edge %0d", index, edges));
        en = 1'b0;
        #(width) en = 1'b1;
        pulses++;
        to_edge(READY_EDGE + 2);
    endtask

    // ------------------------------------------------------------------------
    // Tests
    // ------------------------------------------------------------------------
    real widths  [5] = '{1.0, 10.0, 45.0, 60.0, 99.0};
    real offsets [5] = '{10.0, 45.0, 60.0, 80.0, 95.0};
    int  states  [8] = '{0, 1, BIAS_EDGE, BIAS_EDGE + 1, RUN_EDGE, RUN_EDGE + 5,
                         READY_EDGE, READY_EDGE + 1};
    int  planned = 0;

    initial begin
        #5  rst_n = 1'b0;
            en    = 1'b0;
        #20 rst_n = 1'b1;

        // wake-up with en rising in either clk phase
        to_edge(1);
        #(70) en = 1'b1;
        to_edge(READY_EDGE + 2);
        #(20) en = 1'b0;
        to_edge(3);
        #(20) en = 1'b1;
        to_edge(READY_EDGE + 2);

        // en falling mid-count
        #(20) en = 1'b0;
        to_edge(2);
        #(30) en = 1'b1;
        to_count(RUN_EDGE + 4);
        #(25);
        if (!run || ready)
            fail("first mid-count fall is not between run and ready");
        en = 1'b0;
        to_edge(3);
        #(80) en = 1'b1;
        to_count(BIAS_EDGE + 1);
        #(65);
        if (!bias_en || run)
            fail("second mid-count fall is not between bias_en and run");
        en = 1'b0;
        to_edge(1);
        #(40) en = 1'b1;
        to_edge(READY_EDGE + 2);

        // short en-low pulses in every state
        foreach (states[s])
            foreach (offsets[o])
                foreach (widths[w])
                    if (states[s] > 0 || offsets[o] > 70) begin
                        planned++;
                        en_pulse(states[s], offsets[o], widths[w]);
                    end

        // rst_n pulses
        #(20) en = 1'b0;
        to_edge(1);
        #(70) en = 1'b1;
        to_count(RUN_EDGE + 2);
        #(15);
        if (!run || ready)
            fail("short rst_n pulse is not between run and ready");
        rst_n = 1'b0;
        #(20) rst_n = 1'b1;
        to_edge(READY_EDGE + 2);
        #(55) rst_n = 1'b0;
        to_edge(3);
        #(10) rst_n = 1'b1;
        to_edge(READY_EDGE + 2);

        // rst_n released in power-down
        #(20) en = 1'b0;
        to_edge(1);
        #(30) rst_n = 1'b0;
        to_edge(2);
        #(30) rst_n = 1'b1;
        to_edge(10);
        #(30) en = 1'b1;
        to_edge(READY_EDGE + 2);

        if (pulses != planned || pulses == 0)
            fail($sformatf("%0d of %0d en pulses applied", pulses, planned));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule

// ============================================================================
// Reset bench
// ============================================================================
module seq_reset_tb;

    logic clk = 1'b0;
    logic rst_n;
    logic en;
    logic bias_en;
    logic run;
    logic ready;

    int   reset_unknowns = 0;
    bit   armed          = 1'b0;

    seq dut (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .run     (run),
        .ready   (ready)
    );

    always #50 clk = ~clk;

    // Reduction XOR finds x and z: Icarus 13 reports $isunknown true for a
    // concatenation of known ones.
    task automatic sample(input string where);
        if (^{bias_en, run, ready} === 1'bx) begin
            reset_unknowns++;
            $display("UNKNOWN %.1f ns: %s outputs %b %b %b",
                     $realtime, where, bias_en, run, ready);
        end
    endtask

    always @(posedge clk) if (armed) #1 sample("after clk rise");
    always @(negedge clk) if (armed) #1 sample("after clk fall");

    // en unknown until after the reset, as from a block not yet powered
    initial begin
        #5  rst_n = 1'b0;
        #1  sample("reset with en unknown");
            armed = 1'b1;
        #300 en   = 1'b0;
        #300 rst_n = 1'b1;
        #300 en   = 1'b1;
        #2000 rst_n = 1'b0;
        #1  sample("reset mid-sequence");
        #200 rst_n = 1'b1;
        #2000;

        $display("reset_unknowns = %0d", reset_unknowns);
        $finish;
    end

endmodule
