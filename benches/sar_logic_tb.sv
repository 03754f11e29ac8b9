// Self-checking testbench of sar_logic around an ideal comparator and ideal binary arrays
`timescale 1ns / 1ps

module sar_logic_tb;

    localparam real Period = 62.5;
    localparam real Vref = 1.0;
    localparam real Lsb = 2.0 * Vref / 1024.0;
    localparam real EdgeStep = 0.05 * Lsb;
    localparam real Warmup = 0.3;
    localparam logic [9:0] SampleP = 10'b10_0000_0000;
    localparam logic [9:0] SampleN = 10'b01_1111_1111;
    localparam int RandomInputs = 600;
    localparam int Seed = 4099;
    localparam int ResetAfter = 1500;
    localparam int ReportLimit = 20;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       cmp = 1'b0;
    logic       sample, cmp_en, valid;
    logic [9:0] dacp, dacn, data;

    sar_logic dut (.*);

    always #(Period / 2) clk = ~clk;

    // Stimulus, and the inputs of this conversion and the last (source -1 is not a stimulus)
    real stimulus [$];
    int  next_input = 0;
    int  source_now = -1;
    int  source_last = -1;
    int  last_reported = -1;
    real level_now = Warmup;
    real level_last = Warmup;
    real vin = Warmup;
    real held = 0.0;

    // Reference count of the cycles since reset
    int cycle = 0;
    int conversion = 0;
    int cycles_run = 0;

    // Results
    int failures = 0;
    int checks = 0;
    int conversions = 0;
    int valid_pulses = 0;
    bit [1023:0] codes_seen = '0;

    function automatic int ideal_code(real level);
        real position;
        position = (level + Vref) / Lsb;
        if (position < 0.0) return 0;
        if (position >= 1023.0) return 1023;
        return $rtoi($floor(position));
    endfunction

    // {dacp, dacn} in a cycle of a conversion whose result is code
    function automatic logic [19:0] expected_arrays(input int at_cycle, input int code);
        logic [9:0] want_p, want_n;
        int         under_test;
        want_p = SampleP;
        want_n = SampleN;
        if (at_cycle < 7) return {want_p, want_n};
        under_test = 15 - at_cycle;
        for (int k = 0; k < 10; k++) begin
            if (k > under_test) begin
                want_p[k] = ~code[k];
                want_n[k] = code[k];
            end else begin
                want_p[k] = (k == under_test);
                want_n[k] = (k != under_test);
            end
        end
        return {want_p, want_n};
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= ReportLimit)
            $display("mismatch at %t, conversion %0d cycle %0d: %s", $time, conversion, cycle, what);
    endtask

    task automatic expect_bit(input string name, input logic got, input logic want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    task automatic expect_word(input string name, input logic [9:0] got, input logic [9:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    // Comparator, clocked on the falling edge while cmp_en is high and holding otherwise. It sees
    // topp - topn after top-plate sampling, which is the held input plus what the bottom plates
    // have moved since, in units of vref / 1024 on each side.
    int  array_units;
    real top_difference;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            // Icarus 13 returned 1 from $isunknown for known arrays here, so we test the XOR
            if ((^{dacp, dacn}) === 1'bx) begin
                cmp <= 1'bx;
            end else begin
                array_units = (int'(dacp) - int'(SampleP)) - (int'(dacn) - int'(SampleN));
                top_difference = held + Vref * array_units / 1024.0;
                cmp <= (top_difference >= 0.0);
            end
        end
    end

    always @(negedge sample) held = vin;

    always @(posedge valid) valid_pulses++;

    // Reference counter
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle <= 0;
            conversion <= 0;
        end else begin
            cycle <= (cycle + 1) % 16;
            if (cycle == 15) conversion <= conversion + 1;
        end
    end

    // Next input at the start of every conversion
    always @(posedge clk) begin
        #1;
        if (rst_n && cycle == 0 && conversion >= 1) begin
            level_last = level_now;
            source_last = source_now;
            if (next_input < stimulus.size()) begin
                source_now = next_input;
                level_now = stimulus[next_input];
                next_input++;
            end else begin
                source_now = -1;
                level_now = Warmup;
            end
            vin = level_now;
        end
    end

    // Checks a quarter period after each rising edge and just before the next one
    task automatic check_outputs(input bit late);
        logic [9:0] want_p, want_n;
        int         last;

        expect_bit("sample", sample, cycle < 6);
        expect_bit("cmp_en", cmp_en, cycle >= 6);
        expect_bit("valid", valid, cycle == 0 && conversion >= 2);

        {want_p, want_n} = expected_arrays(cycle, ideal_code(level_now));
        expect_word("dacp", dacp, want_p);
        expect_word("dacn", dacn, want_n);

        // data holds the last result from its valid edge until the next one
        if (conversion >= 2) begin
            last = ideal_code(level_last);
            expect_word("data", data, last[9:0]);
            if (cycle == 0 && late && source_last >= 0) begin
                conversions++;
                last_reported = source_last;
                if (data === last[9:0]) codes_seen[last] = 1'b1;
            end
        end
    endtask

    always @(posedge clk) begin
        if (rst_n) begin
            cycles_run++;
            #(Period / 4) if (rst_n) check_outputs(1'b0);
            #(Period * 3 / 4 - 0.1) if (rst_n) check_outputs(1'b1);
        end
    end

    // Reset in the middle of a decision: the interrupted input is converted again
    task automatic reset_mid_conversion();
        wait (rst_n && conversion >= 2 && cycle == 9);
        #(Period / 4 + 3.0);
        rst_n = 1'b0;
        if (source_now >= 0) next_input = source_now;
        repeat (3) @(negedge clk);
        start_after_reset();
    endtask

    // The conversion that starts at release is a warm-up, since it reports nothing
    task automatic start_after_reset();
        source_now = -1;
        level_now = Warmup;
        vin = Warmup;
        rst_n = 1'b1;
    endtask

    initial begin
        int seed;
        int total;

        $timeformat(-9, 2, " ns", 0);

        // Every code at its centre, both sides of every code edge, and exactly on it
        for (int code = 0; code < 1024; code++)
            stimulus.push_back((code + 0.5) * Lsb - Vref);
        for (int code = 1; code < 1024; code++) begin
            stimulus.push_back(code * Lsb - Vref - EdgeStep);
            stimulus.push_back(code * Lsb - Vref + EdgeStep);
            stimulus.push_back(code * Lsb - Vref);
        end

        // Full scale and beyond, in alternating signs
        for (int step = 0; step < 6; step++) begin
            real beyond;
            beyond = Vref + (step == 0 ? 0.0 : step == 1 ? EdgeStep : step == 2 ? Lsb
                             : step == 3 ? 0.1 : step == 4 ? 0.5 : 1.0);
            stimulus.push_back(beyond);
            stimulus.push_back(-beyond);
            stimulus.push_back(-beyond - EdgeStep);
        end

        // Seeded random inputs over 1.1 times full scale
        seed = Seed;
        for (int index = 0; index < RandomInputs; index++)
            stimulus.push_back((2.0 * ($unsigned($random(seed)) / 4294967296.0) - 1.0) * 1.1 * Vref);

        total = stimulus.size();

        // Reset from time zero, released at a falling edge
        repeat (2) @(negedge clk);
        start_after_reset();

        wait (next_input >= ResetAfter);
        reset_mid_conversion();

        // Run until the last input is reported, with a watchdog by cycle count
        while (last_reported != total - 1) begin
            @(posedge clk);
            if (cycles_run > 16 * (total + 20)) begin
                $display("watchdog stopped the run after %0d cycles", cycles_run);
                $fatal(1, "sar_logic_tb did not finish");
            end
        end
        @(posedge clk);

        checks++;
        if (valid_pulses != conversions)
            fail($sformatf("valid pulsed %0d times for %0d results", valid_pulses, conversions));
        checks++;
        if (!(&codes_seen)) fail($sformatf("%0d codes never came out right", 1024 - $countones(codes_seen)));

        $display("inputs = %0d", total);
        $display("conversions = %0d", conversions);
        $display("codes_covered = %0d", $countones(codes_seen));
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $display("end of sar_logic_tb");
        $finish;
    end

endmodule
