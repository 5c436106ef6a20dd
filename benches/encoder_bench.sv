// ============================================================================
// encoder_bench.sv
// Self-checking encoder testbench around the real-number model
// ============================================================================

`timescale 1ns / 1ps

module encoder_bench;

    localparam real PERIOD = 100.0;
    localparam real MARGIN = 5e-6;      // V inside a threshold
    localparam int  SHOWN  = 40;        // failures printed in full

    logic        clk    = 1'b1;
    logic        rst_n  = 1'bx;
    real         vin    = 0.8;
    logic [15:0] therm;
    logic [14:0] tc;
    logic [15:0] bubble = '0;
    logic [15:0] therm_in;
    logic [4:0]  code;

    int checks   = 0;
    int failures = 0;
    int unknown  = 0;
    int previous = 0;
    int seed     = 1;
    logic watching = 1'b0;

    logic [15:0] seen_therm;
    logic [14:0] seen_tc;

    real level [1:31];
    real lsb;

    // Bubbles are forced on the wires between the model and the encoder.
    assign therm_in = therm ^ bubble;

    latif_model   model   (.clk(clk), .vin(vin), .therm(therm), .tc(tc));
    latif_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm_in), .tc(tc), .code(code));

    // ------------------------------------------------------------------------
    // Reference from the model's own thresholds
    // ------------------------------------------------------------------------

    // A bubble can move the corrected transition to a pair that does not
    // bracket the input. That time comparator is then taken from the model's
    // own race, because far from its threshold it need not follow VIN.
    function automatic logic between(input int j, input real v);
        if (v > level[2 * j + 1] && v < level[2 * j + 3])
            return v > level[2 * j + 2];
        return model.faster(j, model.held(v));
    endfunction

    function automatic int reference(input real v, input logic [15:0] mask);
        int below, middle, above, top;
        top = -1;
        for (int j = 0; j < 16; j++) begin
            below  = (j == 0)  ? 1 : int'((v > level[2 * j - 1]) ^ mask[j - 1]);
            middle = int'((v > level[2 * j + 1]) ^ mask[j]);
            above  = (j == 15) ? 0 : int'((v > level[2 * j + 3]) ^ mask[j + 1]);
            if (below + middle + above >= 2)
                top = j;
        end
        if (top < 0)
            return 0;
        if (top == 15)
            return 31;
        return 2 * top + 1 + int'(between(top, v));
    endfunction

    function automatic real centre(input int c);
        if (c == 0)
            return level[1] - lsb / 2;
        if (c == 31)
            return level[31] + lsb / 2;
        return (level[c] + level[c + 1]) / 2;
    endfunction

    function automatic real uniform(input real low, input real high);
        return low + (high - low) * ($unsigned($random(seed)) / 4294967296.0);
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic check(input int expected, input string label, input real v, input logic [15:0] mask);
        checks++;
        if ($isunknown(code) || code !== 5'(expected)) begin
            failures++;
            if (failures <= SHOWN)
                $display("FAIL %-11s t=%0.1f ns vin=%0.6f V bubble=%h therm=%h tc=%h code=%b expected %0d",
                         label, $realtime, v, mask, seen_therm, seen_tc, code, expected);
        end
    endtask

    // Any unknown code bit after the reset is asserted is a failure.
    always @(code)
        if (watching && $isunknown(code)) begin
            unknown++;
            if (unknown <= SHOWN)
                $display("FAIL unknown code %b at t=%0.1f ns", code, $realtime);
        end

    // ------------------------------------------------------------------------
    // One conversion
    // ------------------------------------------------------------------------

    // Entered 1 ns after a CLK rise. The sample taken at the next fall must
    // be registered at the rise after it, and the code must hold until then.
    task automatic convert(input real v, input logic [15:0] mask, input string label);
        int expected;
        expected = (rst_n === 1'b1) ? reference(v, mask) : 0;
        vin = v;

        #(PERIOD / 2 - 1.0) clk = 1'b0;
        #(PERIOD / 4)       bubble = mask;
        #(PERIOD / 4 - 1.0);
        seen_therm = therm_in;
        seen_tc    = tc;
        check(previous, {label, "/hold"}, v, mask);
        #1.0                clk = 1'b1;
        #1.0                check(expected, label, v, mask);
        bubble   = '0;
        previous = expected;
    endtask

    task automatic report(input string group, input int checks_before, input int failures_before);
        $display("group %-8s checks %5d failures %4d", group, checks - checks_before, failures - failures_before);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    initial begin
        int          first_checks, first_failures, width;
        logic [15:0] mask;
        real         v;

        void'($value$plusargs("seed=%d", seed));

        // Thresholds once the model has its parameters
        #1 rst_n = 1'b0;
        #1 watching = 1'b1;
        lsb = (model.vrefp - model.vrefn) / 32;
        for (int k = 1; k <= 31; k++)
            level[k] = model.input_threshold(k);
        for (int k = 1; k < 31; k++)
            if (!(level[k + 1] > level[k]))
                $fatal(1, "encoder_bench: model thresholds %0d and %0d are not rising", k, k + 1);

        // Reset held over conversions
        first_checks = checks;
        first_failures = failures;
        for (int n = 0; n < 3; n++)
            convert(centre(17 + n), '0, "reset");
        rst_n = 1'b1;
        report("reset", first_checks, first_failures);

        // Code centres
        first_checks = checks;
        first_failures = failures;
        for (int c = 0; c < 32; c++)
            convert(centre(c), '0, "centre");
        report("centre", first_checks, first_failures);

        // Just inside every threshold
        first_checks = checks;
        first_failures = failures;
        for (int k = 1; k <= 31; k++) begin
            convert(level[k] - MARGIN, '0, "below");
            convert(level[k] + MARGIN, '0, "above");
        end
        report("edge", first_checks, first_failures);

        // Both ends of the span and beyond the references
        first_checks = checks;
        first_failures = failures;
        convert(0.0, '0, "ends");
        convert(model.vrefn - 0.05, '0, "ends");
        convert(model.vrefn - 0.001, '0, "ends");
        convert(model.vrefn, '0, "ends");
        for (int n = -16; n < 16; n++)
            convert(level[1] + (n + 0.5) * lsb / 16, '0, "ends");
        for (int n = -16; n < 16; n++)
            convert(level[31] + (n + 0.5) * lsb / 16, '0, "ends");
        convert(model.vrefp, '0, "ends");
        convert(model.vrefp + 0.001, '0, "ends");
        convert(model.vrefp + 0.05, '0, "ends");
        convert(model.vdd, '0, "ends");
        for (int n = 0; n < 4; n++) begin
            convert(0.0, '0, "ends");
            convert(model.vdd, '0, "ends");
        end
        report("ends", first_checks, first_failures);

        // Single, double and split bubbles at every code centre
        first_checks = checks;
        first_failures = failures;
        for (int c = 0; c < 32; c++) begin
            for (int p = 0; p < 16; p++)
                convert(centre(c), 16'(1) << p, "single");
            for (int p = 0; p < 15; p++)
                convert(centre(c), 16'(3) << p, "double");
            for (int p = 0; p < 14; p++)
                convert(centre(c), 16'(5) << p, "split");
        end
        report("bubble", first_checks, first_failures);

        // Random inputs, then random inputs with bubbles
        first_checks = checks;
        first_failures = failures;
        for (int n = 0; n < 1000; n++)
            convert(uniform(model.vrefn - 2 * lsb, model.vrefp + 2 * lsb), '0, "random");
        for (int n = 0; n < 300; n++) begin
            width = ($unsigned($random(seed)) % 2) + 1;
            mask  = 16'((width == 1) ? 1 : 3) << ($unsigned($random(seed)) % (17 - width));
            convert(uniform(model.vrefn - 2 * lsb, model.vrefp + 2 * lsb), mask, "random");
        end
        report("random", first_checks, first_failures);

        if (unknown > 0)
            $display("unknown code bits seen %0d times", unknown);
        $display("encoder_bench: checks = %0d, failures = %0d", checks, failures + unknown);
        $finish;
    end

endmodule
