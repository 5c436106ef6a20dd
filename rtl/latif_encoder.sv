// ============================================================================
// latif_encoder.sv
// Bubble-corrected thermometer to binary encoder
// ============================================================================

`timescale 1ns / 1ps

module latif_encoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] therm,
    input  logic [14:0] tc,
    output logic [4:0]  code
);

    logic [17:0] padded;
    logic [15:0] corrected;
    logic [15:0] tc_padded;
    logic [3:0]  top;
    logic        any_high;
    logic        between;
    logic [4:0]  code_next;

    // ------------------------------------------------------------------------
    // Bubble correction
    // ------------------------------------------------------------------------

    // The bottom is padded with 1 so that comparator 0 alone still votes high
    // and inputs just above T(1) do not read code 0.
    assign padded = {1'b0, therm, 1'b1};

    always_comb begin
        for (int j = 0; j < 16; j++)
            corrected[j] = (padded[j] & padded[j + 1])
                         | (padded[j + 1] & padded[j + 2])
                         | (padded[j] & padded[j + 2]);
    end

    // ------------------------------------------------------------------------
    // Transition search
    // ------------------------------------------------------------------------

    always_comb begin
        top      = 4'd0;
        any_high = 1'b0;
        for (int j = 0; j < 16; j++)
            if (corrected[j]) begin
                top      = 4'(j);
                any_high = 1'b1;
            end
    end

    // Time comparator at the transition
    // tc(15) does not exist, so it reads 0 and code 31 comes out of the sum.
    assign tc_padded = {1'b0, tc};
    assign between   = tc_padded[top];

    // ------------------------------------------------------------------------
    // Code and register
    // ------------------------------------------------------------------------

    assign code_next = any_high ? {top, between} + 5'd1 : 5'd0;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            code <= 5'd0;
        else
            code <= code_next;

endmodule
