// =============================================================================
// decoder_cosim.v  Decoder wrapper with one port vector each way
// =============================================================================

// vlnggen lists the top module's ports in its own order, so the decoder is
// reached through exactly one input vector and one output vector. d_cosim maps
// the first node of each instance vector to the vector's MSB. The file keeps
// the .v suffix because vlnggen names the library after the first .v source.
//
//   inputs[18]     clk
//   inputs[17]     rst_n
//   inputs[16:9]   d[7:0]
//   inputs[8]      twos_complement
//   inputs[7]      test_en
//   inputs[6:2]    test_sel[4:0]
//   inputs[1]      standby
//   inputs[0]      power_down
//   outputs[20]    pwdn
//   outputs[19]    park
//   outputs[18:0]  q[18:0]

module decoder_cosim (
    input  wire [18:0] inputs,
    output wire [20:0] outputs
);

    decoder core (
        .clk             (inputs[18]),
        .rst_n           (inputs[17]),
        .d               (inputs[16:9]),
        .twos_complement (inputs[8]),
        .test_en         (inputs[7]),
        .test_sel        (inputs[6:2]),
        .standby         (inputs[1]),
        .power_down      (inputs[0]),
        .q               (outputs[18:0]),
        .park            (outputs[19]),
        .pwdn            (outputs[20])
    );

endmodule
