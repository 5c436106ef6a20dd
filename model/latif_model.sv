// ============================================================================
// latif_model.sv
// Real-number model of the sampler and comparator array
// ============================================================================

`timescale 1ns / 1ps

module latif_model #(
    parameter string PARAMETERS = ""
) (
    input  logic        clk,
    input  real         vin,
    output logic [15:0] therm,
    output logic [14:0] tc
);

    // ------------------------------------------------------------------------
    // Parameters, typical corner until a file is read
    // ------------------------------------------------------------------------

    real vdd            = 1.2;
    real vrefn          = 0.55;
    real vrefp          = 1.05;

    real sample_tau     = 0.5;      // ns, first-order track
    real pedestal       = 0.0;      // V at mid-scale
    real pedestal_slope = 0.0;      // V/V about mid-scale
    real reset_delay    = 0.5;      // ns, CLK rise to outputs low

    real tap          [16];
    real offset       [16];
    real strobe_below [16];         // ns from the CLK fall
    real tau_below    [16];         // ns
    real gain_below   [16];
    real strobe_above [16];
    real tau_above    [16];
    real gain_above   [16];
    real tc_offset    [15];         // ns added to comparator j's time

    // ------------------------------------------------------------------------
    // Decision time
    // ------------------------------------------------------------------------

    // Inputs closer than a microvolt are taken as a microvolt, so a tie
    // resolves late instead of at infinity.
    localparam real FLOOR = 1e-6;

    function automatic real difference(input int j, input real v);
        return v - tap[j] - offset[j];
    endfunction

    function automatic real decision_time(input int j, input real v);
        real d;
        d = difference(j, v);
        if (d > 0)
            return strobe_above[j] + tau_above[j] * $ln(vdd / (gain_above[j] * (d > FLOOR ? d : FLOOR)));
        return strobe_below[j] + tau_below[j] * $ln(vdd / (gain_below[j] * (-d > FLOOR ? -d : FLOOR)));
    endfunction

    function automatic logic faster(input int j, input real v);
        return decision_time(j, v) + tc_offset[j] < decision_time(j + 1, v);
    endfunction

    // ------------------------------------------------------------------------
    // Thresholds at the comparator inputs and at VIN
    // ------------------------------------------------------------------------

    // Threshold k of 1 to 31. An interpolated one is where comparator j and
    // comparator j + 1 tie, which lies between their own thresholds.
    function automatic real threshold(input int k);
        int  j;
        real low, high, middle;
        j = (k - 1) / 2;
        if (k % 2 == 1)
            return tap[j] + offset[j];
        low  = tap[j] + offset[j];
        high = tap[j + 1] + offset[j + 1];
        if (high <= low)
            return (low + high) / 2;
        for (int step = 0; step < 60; step++) begin
            middle = (low + high) / 2;
            if (faster(j, middle))
                high = middle;
            else
                low = middle;
        end
        return (low + high) / 2;
    endfunction

    function automatic real held(input real v);
        return v + pedestal + pedestal_slope * (v - (vrefp + vrefn) / 2);
    endfunction

    function automatic real input_threshold(input int k);
        real middle;
        middle = (vrefp + vrefn) / 2;
        return (threshold(k) - pedestal + pedestal_slope * middle) / (1 + pedestal_slope);
    endfunction

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------

    task automatic read_parameters(input string path);
        int    file, count, j;
        string line, key;
        real   values [8];
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "latif_model: cannot open %s", path);
        while ($fgets(line, file) > 0) begin
            key = "";
            count = $sscanf(line, "%s", key);
            if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#")
                continue;
            if (key == "supply") begin
                count = $sscanf(line, "%s %f", key, vdd);
                if (count != 2) $fatal(1, "latif_model: bad line: %s", line);
            end else if (key == "reference") begin
                count = $sscanf(line, "%s %f %f", key, vrefn, vrefp);
                if (count != 3) $fatal(1, "latif_model: bad line: %s", line);
            end else if (key == "sampler") begin
                count = $sscanf(line, "%s %f %f %f", key, sample_tau, pedestal, pedestal_slope);
                if (count != 4) $fatal(1, "latif_model: bad line: %s", line);
            end else if (key == "comparator") begin
                count = $sscanf(line, "%s %d %f %f %f %f %f %f %f %f", key, j,
                                values[0], values[1], values[2], values[3],
                                values[4], values[5], values[6], values[7]);
                if (count != 10 || j < 0 || j > 15) $fatal(1, "latif_model: bad line: %s", line);
                tap[j]          = values[0];
                offset[j]       = values[1];
                strobe_below[j] = values[2];
                tau_below[j]    = values[3];
                gain_below[j]   = values[4];
                strobe_above[j] = values[5];
                tau_above[j]    = values[6];
                gain_above[j]   = values[7];
            end else if (key == "timecomp") begin
                count = $sscanf(line, "%s %d %f", key, j, values[0]);
                if (count != 3 || j < 0 || j > 14) $fatal(1, "latif_model: bad line: %s", line);
                tc_offset[j] = values[0];
            end else
                $fatal(1, "latif_model: unknown key %s", key);
        end
        $fclose(file);
        for (int i = 0; i < 16; i++)
            if (tau_below[i] <= 0 || tau_above[i] <= 0 || gain_below[i] <= 0 || gain_above[i] <= 0)
                $fatal(1, "latif_model: comparator %0d has no positive tau and gain", i);
        if (sample_tau <= 0)
            $fatal(1, "latif_model: sampler tau must be positive");
    endtask

    initial begin
        string path;
        for (int j = 0; j < 16; j++) begin
            tap[j]          = vrefn + (2 * j + 1) * (vrefp - vrefn) / 32;
            offset[j]       = 0.0;
            strobe_below[j] = 1.0;
            tau_below[j]    = 0.1;
            gain_below[j]   = 5.0;
            strobe_above[j] = 1.0;
            tau_above[j]    = 0.1;
            gain_above[j]   = 5.0;
        end
        for (int j = 0; j < 15; j++)
            tc_offset[j] = 0.0;
        path = PARAMETERS;
        if ($value$plusargs("model=%s", path) || path.len() > 0)
            read_parameters(path);
    end

    // ------------------------------------------------------------------------
    // Sampler
    // ------------------------------------------------------------------------

    // The hold node tracks VIN through a first-order lag while CLK is high.
    // Between events VIN is taken as a straight line, whose response is exact.
    real     hold      = 0.0;
    real     last_vin  = 0.0;
    realtime last_time = 0;
    logic    tracking  = 1'b0;

    task automatic advance();
        real span, slope, decay;
        span = $realtime - last_time;
        if (tracking && span > 0) begin
            slope = (vin - last_vin) / span;
            decay = $exp(-span / sample_tau);
            hold  = vin - sample_tau * slope + (hold - last_vin + sample_tau * slope) * decay;
        end
        last_vin  = vin;
        last_time = $realtime;
    endtask

    always @(vin)
        advance();

    // ------------------------------------------------------------------------
    // Conversion
    // ------------------------------------------------------------------------

    real     sampled;
    real     times [16];
    realtime rise_time = 0;
    real     deadline;

    initial begin
        therm = '0;
        tc    = '0;
    end

    // A decision later than the next CLK rise is lost in the reset, so that
    // comparator stays low and its time comparator keeps its state.
    always @(negedge clk) begin
        advance();
        tracking = 1'b0;
        sampled  = held(hold);
        deadline = $realtime - rise_time;

        for (int j = 0; j < 16; j++) begin
            times[j] = decision_time(j, sampled);
            if (difference(j, sampled) > 0 && times[j] < deadline)
                therm[j] <= #(times[j]) 1'b1;
        end
        for (int j = 0; j < 15; j++)
            if (times[j] < deadline || times[j + 1] < deadline)
                tc[j] <= #((times[j] < times[j + 1]) ? times[j] : times[j + 1])
                         (times[j] + tc_offset[j] < times[j + 1]);
    end

    // Reset once the encoder has registered
    always @(posedge clk) begin
        advance();
        tracking  = 1'b1;
        rise_time = $realtime;
        therm <= #(reset_delay) '0;
    end

endmodule
