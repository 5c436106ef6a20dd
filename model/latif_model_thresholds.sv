// ============================================================================
// latif_model_thresholds.sv
// Locates the model's 31 thresholds by converting
// ============================================================================

`timescale 1ns / 1ps

module latif_model_thresholds;

    real         period = 100.0;
    logic        clk    = 1'b1;
    real         vin    = 0.8;
    logic [15:0] therm;
    logic [14:0] tc;

    latif_model model (.clk(clk), .vin(vin), .therm(therm), .tc(tc));

    // ------------------------------------------------------------------------
    // One conversion at a DC input
    // ------------------------------------------------------------------------

    // VIN changes while CLK is high, the sample is taken at the fall and the
    // outputs are read just before the next rise. A slow sampler keeps part
    // of the previous input, so every level is converted twice and the
    // second conversion decides.
    task automatic convert(input real volts, output logic [15:0] th, output logic [14:0] t);
        vin = volts;
        repeat (2) begin
            #(period / 2) clk = 1'b0;
            #(period / 2 - 0.01);
            th = therm;
            t  = tc;
            #0.01 clk = 1'b1;
        end
    endtask

    function automatic logic decided(input int k, input logic [15:0] th, input logic [14:0] t);
        return (k % 2 == 1) ? th[(k - 1) / 2] : t[(k - 2) / 2];
    endfunction

    // ------------------------------------------------------------------------
    // Bisection, from a settled input at the bracket centre
    // ------------------------------------------------------------------------

    initial begin
        logic [15:0] th;
        logic [14:0] t;
        real         lsb, low, high, middle, below, above;
        int          steps;

        if (!$value$plusargs("steps=%d", steps))
            steps = 40;
        void'($value$plusargs("period=%f", period));
        #1;
        lsb = (model.vrefp - model.vrefn) / 32;

        for (int k = 1; k <= 31; k++) begin
            if (k % 2 == 1) begin
                low  = model.input_threshold(k) - lsb;
                high = model.input_threshold(k) + lsb;
            end else begin
                low  = model.input_threshold(k - 1);
                high = model.input_threshold(k + 1);
            end
            below = low;
            above = high;

            convert((low + high) / 2, th, t);
            for (int step = 0; step < steps; step++) begin
                middle = (low + high) / 2;
                convert(middle, th, t);
                if (decided(k, th, t))
                    high = middle;
                else
                    low = middle;
            end

            // An interpolated threshold whose tie lies outside its two main
            // thresholds ends at one of them, and the code between is missing.
            if (k % 2 == 0 && (low == below || high == above)) begin
                $display("threshold %0d %.9f %.9f edge", k, (low + high) / 2, model.input_threshold(k));
                continue;
            end
            if (low == below || high == above)
                $fatal(1, "threshold %0d: search ended at a bracket edge", k);

            // Confirm with a conversion on each side
            convert(low, th, t);
            if (decided(k, th, t))
                $fatal(1, "threshold %0d: high below the located level", k);
            convert(high, th, t);
            if (!decided(k, th, t))
                $fatal(1, "threshold %0d: low above the located level", k);

            $display("threshold %0d %.9f %.9f", k, (low + high) / 2, model.input_threshold(k));
        end
        $finish;
    end

endmodule
