// ============================================================================
// latif_model_sine.sv
// Coherent sine through the model and the encoder
// ============================================================================

`timescale 1ns / 1ps

module latif_model_sine;

    real         period = 100.0;
    logic        clk    = 1'b1;
    logic        rst_n  = 1'b0;
    real         vin    = 0.8;
    logic [15:0] therm;
    logic [14:0] tc;
    logic [4:0]  code;

    latif_model   model   (.clk(clk), .vin(vin), .therm(therm), .tc(tc));
    latif_encoder encoder (.clk(clk), .rst_n(rst_n), .therm(therm), .tc(tc), .code(code));

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // VIN is updated POINTS times a period, far finer than the sampler's lag.
    localparam int POINTS = 64;
    localparam int WARMUP = 4;

    initial begin
        int  samples, cycles;
        real amplitude, middle, omega;

        if (!$value$plusargs("samples=%d", samples) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "latif_model_sine: +samples and +cycles are needed");
        void'($value$plusargs("period=%f", period));
        #0;
        middle = (model.vrefp + model.vrefn) / 2;
        if (!$value$plusargs("amplitude=%f", amplitude))
            amplitude = (model.vrefp - model.vrefn) / 2;
        omega = 2 * 3.14159265358979323846 * cycles / (samples * period);

        // The sample of period n is registered at the CLK rise that starts
        // period n + 1 and read one point later.
        for (int n = 0; n < samples + WARMUP + 1; n++) begin
            if (n == 1)
                rst_n = 1'b1;
            for (int point = 0; point < POINTS; point++) begin
                vin = middle + amplitude * $sin(omega * ((n - WARMUP) * period + point * period / POINTS));
                if (point == 1 && n > WARMUP)
                    $display("code %0d %0d", n - WARMUP - 1, code);
                if (point == POINTS / 2)
                    clk = 1'b0;
                #(period / POINTS);
            end
            clk = 1'b1;
        end
        $finish;
    end

endmodule
