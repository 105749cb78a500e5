// =============================================================================
// decoder_cosim.v  Decoder wrapper with one port vector each way
// =============================================================================

// vlnggen lists the top module's ports in its own order, so the decoder is
// reached through exactly one input vector and one output vector. d_cosim maps
// the first node of each instance vector to the vector's MSB. The file keeps
// the .v suffix because vlnggen names the library after the first .v source.
//
//   inputs[15]     clk
//   inputs[14]     rst_n
//   inputs[13:6]   d[7:0]
//   inputs[5]      test_en
//   inputs[4:0]    test_sel[4:0]
//   outputs[18:0]  q[18:0]

module decoder_cosim (
    input  wire [15:0] inputs,
    output wire [18:0] outputs
);

    decoder core (
        .clk      (inputs[15]),
        .rst_n    (inputs[14]),
        .d        (inputs[13:6]),
        .test_en  (inputs[5]),
        .test_sel (inputs[4:0]),
        .q        (outputs)
    );

endmodule
