// ============================================================================
// encoder_reset.sv
// Encoder reset with unknown inputs, then the model
// ============================================================================

`timescale 1ns / 1ps

module encoder_reset;

    localparam real PERIOD = 100.0;
    localparam int  SHOWN  = 20;

    logic        clk          = 1'b1;
    logic        rst_n        = 1'bx;
    real         vin          = 0.8;
    logic [15:0] model_therm;
    logic [14:0] model_tc;
    logic [15:0] random_therm = 'x;
    logic [14:0] random_tc    = 'x;
    logic        from_model   = 1'b0;
    logic [15:0] therm;
    logic [14:0] tc;
    logic [4:0]  code;

    int   checks       = 0;
    int   unknown      = 0;
    int   reset_errors = 0;
    int   seed         = 1;
    logic watching     = 1'b0;

    assign therm = from_model ? model_therm : random_therm;
    assign tc    = from_model ? model_tc    : random_tc;

    latif_model   model   (.clk(clk), .vin(vin), .therm(model_therm), .tc(model_tc));
    latif_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm), .tc(tc), .code(code));

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic count_unknown(input string label);
        if ($isunknown(code)) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("UNKNOWN %s: code=%b at t=%0.1f ns", label, code, $realtime);
        end
    endtask

    task automatic check(input string label);
        checks++;
        count_unknown(label);
        if (rst_n === 1'b0 && !$isunknown(code) && code !== 5'd0) begin
            reset_errors++;
            if (reset_errors <= SHOWN)
                $display("NONZERO %s: code=%b in reset at t=%0.1f ns", label, code, $realtime);
        end
    endtask

    always @(code)
        if (watching)
            count_unknown("change");

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Each bit of an input is 0, 1, x or z.
    function automatic logic random_bit();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    task automatic scramble();
        for (int j = 0; j < 16; j++)
            random_therm[j] = random_bit();
        for (int j = 0; j < 15; j++)
            random_tc[j] = random_bit();
    endtask

    // One period from 1 ns after a CLK rise, checked after each edge. A
    // release comes in the middle of the low phase, clear of both edges.
    task automatic cycle(input string label, input logic releasing = 1'b0);
        #(PERIOD / 2 - 1.0) clk = 1'b0;
        #1.0                check(label);
        #(PERIOD / 4 - 1.0);
        if (releasing) begin
            rst_n = 1'b1;
            check("released");
        end else if (!from_model)
            scramble();
        #(PERIOD / 4)       clk = 1'b1;
        #1.0                check(label);
    endtask

    initial begin
        real lsb;

        void'($value$plusargs("seed=%d", seed));

        // Reset asserted with every input unknown
        #1.0 rst_n = 1'b0;
        #0.5 watching = 1'b1;
        check("asserted");
        for (int n = 0; n < 4; n++)
            cycle("unknown");

        // Reset held with random and unknown bits
        for (int n = 0; n < 8; n++) begin
            scramble();
            cycle("random");
        end

        // The model takes over a period before the release.
        lsb = (model.vrefp - model.vrefn) / 32;
        from_model = 1'b1;
        vin = model.vrefn + 16 * lsb;
        cycle("model");
        cycle("model");
        cycle("model", 1'b1);

        // Conversions over the span and beyond it
        for (int n = 0; n < 400; n++) begin
            vin = model.vrefn - 4 * lsb + (40 * lsb) * ($unsigned($random(seed)) / 4294967296.0);
            cycle("running");
        end

        $display("encoder_reset: checks = %0d, unknown_outputs = %0d, reset_errors = %0d",
                 checks, unknown, reset_errors);
        $finish;
    end

endmodule
