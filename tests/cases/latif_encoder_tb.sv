// ============================================================================
// latif_encoder_tb.sv
// Self-checking testbench for the encoder RTL
// ============================================================================

`timescale 1ns / 1ps

module latif_encoder_tb;

    localparam time PERIOD = 100ns;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic [15:0] therm = '0;
    logic [14:0] tc    = '0;
    logic [4:0]  code;

    int checks   = 0;
    int failures = 0;
    int seed     = 1;

    latif_encoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .therm (therm),
        .tc    (tc),
        .code  (code)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Reference and helpers
    // ------------------------------------------------------------------------

    // Majority vote with comparator -1 high and comparator 16 low
    function automatic int reference_code(input logic [15:0] th, input logic [14:0] t);
        int highest = -1;
        for (int j = 0; j < 16; j++) begin
            int below = (j == 0)  ? 1 : int'(th[j - 1]);
            int above = (j == 15) ? 0 : int'(th[j + 1]);
            if (below + int'(th[j]) + above >= 2)
                highest = j;
        end
        if (highest < 0)
            return 0;
        if (highest == 15)
            return 31;
        return 2 * highest + 1 + int'(t[highest]);
    endfunction

    function automatic logic [15:0] ideal_therm(input int level);
        for (int j = 0; j < 16; j++)
            ideal_therm[j] = (level >= 2 * j + 1);
    endfunction

    function automatic logic [14:0] ideal_tc(input int level);
        for (int j = 0; j < 15; j++)
            ideal_tc[j] = (level >= 2 * j + 2);
    endfunction

    task automatic check_now(input int expected, input string label);
        checks++;
        if ($isunknown(code) || code !== 5'(expected)) begin
            failures++;
            $display("FAIL %s: therm=%h tc=%h code=%b expected %0d",
                     label, therm, tc, code, expected);
        end
    endtask

    // Inputs change at the falling edge and the code is read after the next rise.
    task automatic convert(input logic [15:0] th, input logic [14:0] t,
                           input int expected, input string label);
        @(negedge clk);
        therm = th;
        tc    = t;
        @(posedge clk);
        #5ns;
        check_now(expected, label);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    initial begin
        logic [15:0] th;
        logic [14:0] t;
        int          top;

        // Reset held across clock edges
        // rst_n starts unknown and falls after time 0, so the asynchronous
        // branch sees an edge whatever order the processes start in.
        therm = 16'hFFFF;
        tc    = 15'h7FFF;
        #1ns;
        rst_n = 1'b0;
        #1ns;
        check_now(0, "reset before first edge");
        repeat (2) @(posedge clk);
        #5ns;
        check_now(0, "reset across edges");

        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #5ns;
        check_now(31, "first code after reset");

        // Asynchronous reset in the middle of a high phase
        #20ns;
        rst_n = 1'b0;
        #1ns;
        check_now(0, "asynchronous reset");
        @(posedge clk);
        #5ns;
        check_now(0, "reset held at edge");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #5ns;
        check_now(31, "code after second reset");

        // Every code from ideal patterns
        for (int level = 0; level < 32; level++)
            convert(ideal_therm(level), ideal_tc(level), level,
                    $sformatf("ideal %0d", level));

        // Time comparators away from the transition inverted
        for (int level = 0; level < 32; level++) begin
            t = ideal_tc(level);
            if (level >= 1 && level <= 30) begin
                top = (level - 1) / 2;
                t   = t ^ ~(15'd1 << top);
            end else begin
                t = ~t;
            end
            convert(ideal_therm(level), t, level,
                    $sformatf("tc inverted off transition %0d", level));
        end

        // Single bubbles near the transition
        for (int level = 1; level < 31; level++) begin
            top = (level - 1) / 2;
            for (int offset = -2; offset <= 2; offset++) begin
                if (top + offset < 0 || top + offset > 15)
                    continue;
                th = ideal_therm(level);
                th[top + offset] = ~th[top + offset];
                convert(th, ideal_tc(level), reference_code(th, ideal_tc(level)),
                        $sformatf("bubble %0d at comparator %0d", level, top + offset));
            end
        end

        // Bubbles with known codes
        convert(16'b0000_0000_0000_1011, ideal_tc(7), 6, "bubble below transition");
        convert(16'b0000_0000_0000_1011, ideal_tc(3), 5, "lone high two above");
        convert(16'b0000_0000_0001_0011, ideal_tc(3), 3, "lone high three above");
        convert(16'b0000_0000_0010_0111, ideal_tc(6), 6, "lone high three above, tc set");

        // Bottom codes
        convert(16'h0000, 15'h0000, 0, "code 0");
        convert(16'h0000, 15'h7FFF, 0, "code 0 with every tc high");
        convert(16'h0001, 15'h0000, 1, "code 1");
        convert(16'h0001, 15'h7FFE, 1, "code 1 with other tc high");
        convert(16'h0001, 15'h0001, 2, "code 2");
        convert(16'h0002, 15'h0000, 1, "comparator 1 alone reads code 1");
        convert(16'h0002, 15'h0001, 2, "comparator 1 alone reads code 2");
        convert(16'h0003, 15'h0001, 3, "code 3");
        convert(16'hFFFE, 15'h7FFF, 31, "comparator 0 low under full scale");

        // Top codes
        convert(16'h7FFF, 15'h3FFF, 29, "code 29");
        convert(16'h7FFF, 15'h7FFF, 30, "code 30");
        convert(16'hBFFF, 15'h3FFF, 29, "comparator 14 low reads code 29");
        convert(16'hBFFF, 15'h7FFF, 30, "comparator 14 low reads code 30");
        convert(16'hFFFF, 15'h7FFF, 31, "code 31");
        convert(16'hFFFF, 15'h0000, 31, "code 31 with every tc low");
        convert(16'h8000, 15'h7FFF, 0,  "comparator 15 alone is a bubble");
        convert(16'h3FFF, 15'h2000, 28, "code 28");

        // Random patterns against the reference
        repeat (300) begin
            th = 16'($random(seed));
            t  = 15'($random(seed));
            convert(th, t, reference_code(th, t), "random");
        end

        $display("latif_encoder_tb: %0d checks, %0d failures", checks, failures);
        $finish;
    end

    initial begin
        #1ms;
        $display("latif_encoder_tb: timeout");
        $fatal(1);
    end

endmodule
