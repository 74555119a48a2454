// ============================================================================
// seq_cosim.v   timed top of the sequencer netlist for d_cosim
// ============================================================================
`timescale 1ns / 1ps

// Port order here is the bridge order of the d_cosim instance: inputs, then outputs.
module seq_cosim (
    input  wire clk,
    input  wire rst_n,
    input  wire en,
    output wire bias_en,
    output wire run,
    output wire ready
);

    seq core (
        .clk     (clk),
        .rst_n   (rst_n),
        .en      (en),
        .bias_en (bias_en),
        .run     (run),
        .ready   (ready)
    );

endmodule
