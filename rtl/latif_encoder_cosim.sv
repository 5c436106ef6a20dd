// ============================================================================
// latif_encoder_cosim.sv
// Encoder wrapper for ngspice d_cosim on Icarus
// ============================================================================

`timescale 1ps / 1ps

// d_cosim numbers the bits of a port from its left end, so ascending ranges
// make bit i of a port its i-th node in the A-device list. The Icarus shim
// keeps each port in one 32-bit word, so the 33 inputs are split in two ports
// that follow each other in declaration order.
module latif_encoder_cosim (
    input  logic [0:1]  control,
    input  logic [0:30] decisions,
    output logic [0:4]  outputs
);

    logic [15:0] therm;
    logic [14:0] tc;
    logic [4:0]  code;

    always_comb begin
        for (int j = 0; j < 16; j++)
            therm[j] = decisions[j];
        for (int j = 0; j < 15; j++)
            tc[j] = decisions[16 + j];
        for (int j = 0; j < 5; j++)
            outputs[j] = code[j];
    end

    latif_encoder encoder (
        .clk   (control[0]),
        .rst_n (control[1]),
        .therm (therm),
        .tc    (tc),
        .code  (code)
    );

endmodule
