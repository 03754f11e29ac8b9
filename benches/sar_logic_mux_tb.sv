// Self-checking testbench of sar_logic_mux around an ideal multiplexer, comparator and arrays
`timescale 1ns / 1ps

module sar_logic_mux_tb;

    localparam real Period = 62.5;
    localparam real Vref = 1.0;
    localparam real Lsb = 2.0 * Vref / 1024.0;
    localparam real Floating = 0.3;
    localparam logic [9:0] SampleP = 10'b10_0000_0000;
    localparam logic [9:0] SampleN = 10'b01_1111_1111;
    localparam int Seed = 6151;
    localparam int ReportLimit = 20;
    localparam int MaxCycles = 3000;

    // Masks of the run, in order
    localparam logic [31:0] OneChannel = 32'h0000_2000;
    localparam logic [31:0] NoChannel = 32'h0000_0000;
    localparam logic [31:0] EveryChannel = 32'hFFFF_FFFF;
    localparam logic [31:0] Sparse = 32'h4002_000C;
    localparam logic [31:0] OnlyNine = 32'h0000_0200;
    localparam logic [31:0] OnlyFour = 32'h0000_0010;
    localparam logic [31:0] Ends = 32'h8000_0001;
    localparam logic [31:0] Pair = 32'h0010_0001;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        cmp = 1'b0;
    logic [31:0] ch_enable = OneChannel;
    logic        sample, cmp_en, valid;
    logic [9:0]  dacp, dacn, data;
    logic [4:0]  channel;
    logic [32:0] select;

    sar_logic_mux dut (.*);

    always #(Period / 2) clk = ~clk;

    // Input of every channel, drawn again at the start of each conversion
    real level [32];
    int  seed = Seed;

    // Reference: cycle, conversion, the channel whose select is high, and the last report
    int         epoch = 0;
    int         cycle = 0;
    int         conversion = 0;
    int         last_picked = 31;
    int         selected = -1;
    int         sampled = -1;
    int         sampled_code = 0;
    logic       want_valid = 1'b0;
    logic [4:0] want_channel = '0;
    logic [9:0] want_data = '0;

    // What the outputs did, read without the reference
    int  held_channel = -1;
    real held = Floating;
    real last_fall = -1.0e9;

    // Results
    int failures = 0;
    int checks = 0;
    int conversions = 0;
    int reports = 0;
    int cycles_run = 0;
    int empty_mask_reports = 0;
    int overlaps = 0;
    bit [31:0] channels_reported = '0;
    logic [14:0] last_word = '0;

    function automatic int ideal_code(real input_level);
        real position;
        position = (input_level + Vref) / Lsb;
        if (position < 0.0) return 0;
        if (position >= 1023.0) return 1023;
        return $rtoi($floor(position));
    endfunction

    // Next enabled channel above the last one, wrapping round, or -1 for an empty mask
    function automatic int next_channel(input logic [31:0] mask, input int last);
        for (int step = 1; step <= 32; step++)
            if (mask[(last + step) % 32]) return (last + step) % 32;
        return -1;
    endfunction

    // The channel that each conversion must report, written out per mask, or -1 for none.
    // Epoch 0 runs the masks in order, and epoch 1 follows a reset with the pair enabled.
    function automatic int listed_report(input int at_epoch, input int at_conversion);
        int conv;
        conv = at_conversion;
        if (at_epoch == 1) return conv == 0 ? -1 : (conv % 2 == 1 ? 0 : 20);
        if (conv == 0) return -1;
        if (conv <= 11) return 13;
        if (conv <= 16) return -1;
        if (conv <= 88) return (conv - 3) % 32;
        if (conv <= 101) begin
            case ((conv - 89) % 4)
                0: return 30;
                1: return 2;
                2: return 3;
                default: return 17;
            endcase
        end
        if (conv <= 104) return 9;
        if (conv <= 111) return 4;
        if (conv <= 120) return (conv % 2 == 0) ? 31 : 0;
        if (conv == 121) return 0;
        if (conv == 122) return 20;
        return -2;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= ReportLimit)
            $display("mismatch at %t, epoch %0d conversion %0d cycle %0d: %s", $time, epoch, conversion, cycle, what);
    endtask

    task automatic expect_value(input string name, input logic [32:0] got, input logic [32:0] want);
        checks++;
        if (got !== want) fail($sformatf("%s is %b, expected %b", name, got, want));
    endtask

    // Comparator, as in the core's testbench
    int  array_units;
    real top_difference;

    always @(negedge clk) begin
        if (cmp_en === 1'b1) begin
            if ((^{dacp, dacn}) === 1'bx) begin
                cmp <= 1'bx;
            end else begin
                array_units = (int'(dacp) - int'(SampleP)) - (int'(dacn) - int'(SampleN));
                top_difference = held + Vref * array_units / 1024.0;
                cmp <= (top_difference >= 0.0);
            end
        end
    end

    // Multiplexer and sampling switch. With no select high the shared node floats, and with two
    // the channels fight, which the checks below report.
    always @(negedge sample) begin
        held_channel = -1;
        held = Floating;
        for (int index = 0; index < 32; index++) begin
            if (select[index] === 1'b1) begin
                held_channel = index;
                held = level[index];
            end
        end
        if (rst_n === 1'b1 && sampled >= 0) begin
            checks++;
            if (select[sampled] !== 1'b1 || $countones(select) != 1)
                fail($sformatf("select of channel %0d not alone at the sampling instant: %b", sampled, select));
        end
    end

    // Break before make, on every change of the selects
    logic [32:0] select_before = '0;

    always @(select) begin
        checks++;
        if ((^select) === 1'bx) begin
            // unknown only before the first reset has been taken
            if (rst_n === 1'b1) fail($sformatf("selects unknown: %b", select));
        end else begin
            if ($countones(select) > 1) begin
                overlaps++;
                fail($sformatf("two selects high: %b", select));
            end
            if (select[32] !== 1'b0) fail("the zero channel is selected");
            if ((select_before & ~select) != 0) last_fall = $realtime;
            if ((select & ~select_before) != 0) begin
                checks++;
                if ($realtime - last_fall < Period - 0.001)
                    fail($sformatf("a select rises %.3f ns after one fell", $realtime - last_fall));
            end
            select_before = select;
        end
    end

    // Reference, from the rules of the sequencing
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle = 0;
            conversion = 0;
            last_picked = 31;
            selected = -1;
            sampled = -1;
            want_valid = 1'b0;
            want_channel = '0;
            want_data = '0;
            last_word = '0;
        end else begin
            want_valid = 1'b0;
            case (cycle)
                5: begin
                    sampled = selected;
                    if (selected >= 0) sampled_code = ideal_code(level[selected]);
                end
                6: selected = -1;
                7: begin
                    selected = next_channel(ch_enable, last_picked);
                    if (selected >= 0) last_picked = selected;
                end
                15: begin
                    if (sampled >= 0) begin
                        want_valid = 1'b1;
                        want_channel = sampled[4:0];
                        want_data = sampled_code[9:0];
                    end
                    conversions++;
                end
                default: ;
            endcase
            if (cycle == 15) conversion = conversion + 1;
            cycle = (cycle + 1) % 16;
        end
    end

    // New channel inputs at the start of every conversion, over 1.05 times full scale
    always @(posedge clk) begin
        #1;
        if (cycle == 0)
            for (int index = 0; index < 32; index++)
                level[index] = (2.0 * ($unsigned($random(seed)) / 4294967296.0) - 1.0) * 1.05 * Vref;
    end

    // Checks a quarter period after each rising edge and just before the next one
    task automatic check_outputs(input bit late);
        logic [32:0] want_select;
        int          listed;

        want_select = (selected >= 0) ? (33'd1 << selected) : '0;
        expect_value("select", select, want_select);
        expect_value("sample", sample, cycle < 6);
        expect_value("cmp_en", cmp_en, cycle >= 6);
        expect_value("valid", valid, want_valid);
        expect_value("channel", channel, want_channel);
        expect_value("data", data, want_data);

        // channel and data change only at the edge where valid rises
        if (!late) begin
            checks++;
            if ({channel, data} !== last_word && valid !== 1'b1)
                fail($sformatf("channel or data changed to %0d, %0d without valid", channel, data));
            last_word = {channel, data};
        end

        // Each report against what was selected at its sampling instant, and against the list
        if (!late && valid === 1'b1) begin
            reports++;
            channels_reported[channel] = 1'b1;
            checks += 3;
            if (held_channel < 0) fail("a report from a conversion with no select high");
            else if (channel !== held_channel[4:0])
                fail($sformatf("channel %0d reported for channel %0d", channel, held_channel));
            if (data !== 10'(ideal_code(held)))
                fail($sformatf("data %0d for an input of code %0d", data, ideal_code(held)));
            listed = listed_report(epoch, conversion - 1);
            if (listed != -2 && listed != int'(channel))
                fail($sformatf("channel %0d reported where the list has %0d", channel, listed));
        end
        if (!late && cycle == 0 && conversion > 0 && valid !== 1'b1) begin
            listed = listed_report(epoch, conversion - 1);
            checks++;
            if (listed >= 0) fail($sformatf("no report where the list has channel %0d", listed));
        end
    endtask

    always @(posedge clk) begin
        if (rst_n) begin
            cycles_run++;
            #(Period / 4) if (rst_n) check_outputs(1'b0);
            #(Period * 3 / 4 - 0.1) if (rst_n) check_outputs(1'b1);
        end
    end

    // Masks change away from the edges, except where the edge itself is the point
    task automatic set_mask(input int at_conversion, input int at_cycle, input real after, input logic [31:0] mask);
        wait (rst_n && conversion == at_conversion && cycle == at_cycle);
        #(after);
        ch_enable = mask;
    endtask

    // Under an empty mask the conversions run and report nothing
    int empty_conversions = 0;

    always @(posedge clk) begin
        if (rst_n && cycle == 15 && ch_enable == NoChannel && sampled < 0) empty_conversions++;
    end

    always @(posedge valid) if (ch_enable == NoChannel && sampled < 0) empty_mask_reports++;

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Reset from time zero, released at a falling edge
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // Channel 13 alone, then none from after the choice in conversion 10
        set_mask(10, 9, Period / 2, NoChannel);

        // Every channel, set before the choice in conversion 16
        set_mask(16, 2, Period / 2, EveryChannel);

        // Mid-frame to a sparse mask that leaves out the channel just chosen
        set_mask(87, 10, Period / 2, Sparse);

        // 0.1 ns before the choice edge, which takes it, and 0.1 ns after, which leaves it to the next
        set_mask(101, 7, Period - 0.1, OnlyNine);
        set_mask(103, 8, 0.1, OnlyFour);

        // Both ends, for the wrap from 31 to 0
        set_mask(110, 12, Period / 2, Ends);
        set_mask(120, 3, Period / 2, Pair);

        // Reset with a select high; the first pick after it is the lowest enabled channel
        wait (rst_n && conversion == 123 && cycle == 10);
        #(Period / 4 + 3.0);
        rst_n = 1'b0;
        epoch = 1;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;

        wait (conversion == 9);
        @(posedge clk);
        #(Period / 2);

        checks++;
        if (empty_conversions < 4 || empty_mask_reports != 0)
            fail($sformatf("%0d reports from %0d conversions under an empty mask", empty_mask_reports,
                           empty_conversions));
        checks++;
        if (!(&channels_reported)) fail($sformatf("channels never reported: %b", ~channels_reported));

        $display("mux_conversions = %0d", conversions);
        $display("mux_reports = %0d", reports);
        $display("mux_checks = %0d", checks);
        $display("mux_overlaps = %0d", overlaps);
        $display("mux_failures = %0d", failures);
        $display("end of sar_logic_mux_tb");
        $finish;
    end

    // Watchdog by cycle count
    initial begin
        wait (cycles_run > MaxCycles);
        $display("watchdog stopped the run after %0d cycles", cycles_run);
        $fatal(1, "sar_logic_mux_tb did not finish");
    end

endmodule
