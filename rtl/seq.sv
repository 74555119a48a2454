// ============================================================================
// seq.sv   wake-up sequencer for bias, run and ready
// ============================================================================
module seq #(
    parameter int RUN_CYCLES   = 4,
    parameter int READY_CYCLES = 12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic en,
    output logic bias_en,
    output logic run,
    output logic ready
);

    localparam int LAST  = RUN_CYCLES + READY_CYCLES;
    localparam int WIDTH = $clog2(LAST + 1);

    logic             clear_n;
    logic             gated_clk;
    logic             en_meta;
    logic [WIDTH-1:0] count;

    // clock gate
    // In power-down the gate stops clk at the input so that a running clk
    // toggles no flop. Its latch holds GATE while clk is high, so en changing
    // at any time leaves no runt pulse on gated_clk.
    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .GATE (en),
        .CLK  (clk),
        .GCLK (gated_clk)
    );

    // asynchronous clear
    assign clear_n = rst_n & en;

    // enable synchroniser
    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n) {bias_en, en_meta} <= 2'b00;
        else          {bias_en, en_meta} <= {en_meta, en};

    // run and ready counter
    always_ff @(posedge gated_clk or negedge clear_n)
        if (!clear_n) begin
            count <= '0;
            run   <= 1'b0;
            ready <= 1'b0;
        end else if (bias_en && !ready) begin
            count <= count + 1'b1;
            if (count == WIDTH'(RUN_CYCLES - 1)) run   <= 1'b1;
            if (count == WIDTH'(LAST - 1))       ready <= 1'b1;
        end

endmodule
