// ---------------------------------------------------------------------------
// selftest_cosim.sv  --  d_cosim wrapper of the sequencer
// ---------------------------------------------------------------------------

// vlnggen reorders separate ports, so the sequencer is seen through exactly
// one input and one output vector. Bits are listed MSB first on the d_cosim
// instance.
module selftest_cosim (
    input  logic [5:0] digital_in,     // CLK RST_N TEST ABOVE BELOW PD
    output logic [9:0] digital_out     // CLAMP BUSY DONE PASS COUNT[5:0]
);

    selftest sequencer (
        .CLK   (digital_in[5]),
        .RST_N (digital_in[4]),
        .TEST  (digital_in[3]),
        .ABOVE (digital_in[2]),
        .BELOW (digital_in[1]),
        .PD    (digital_in[0]),
        .CLAMP (digital_out[9]),
        .BUSY  (digital_out[8]),
        .DONE  (digital_out[7]),
        .PASS  (digital_out[6]),
        .COUNT (digital_out[5:0])
    );

endmodule
