// Reset test of sar_logic_mux from unknown registers, with reset asserted at several points of the sequencing
`timescale 1ns / 1ps

module sar_logic_mux_reset_tb;

    localparam real Period = 62.5;
    localparam real Tick = Period / 8;
    localparam int Cases = 10;
    localparam int Outputs = 71;
    localparam int CyclesAfterRelease = 40;
    localparam int MaxCycles = 1000;
    localparam int Seed = 1283;
    localparam int ReportLimit = 20;
    localparam logic [9:0] SampleP = 10'b10_0000_0000;
    localparam logic [9:0] SampleN = 10'b01_1111_1111;

    // Reset cases, one sar_logic_mux each
    localparam int TimeZero = 0;
    localparam int UnknownRunning = 1;
    localparam int SelectHigh = 2;
    localparam int AtSamplingEdge = 3;
    localparam int AtReleaseEdge = 4;
    localparam int AtChoiceEdge = 5;
    localparam int ValidCycle = 6;
    localparam int MaskUnknown = 7;
    localparam int CmpUnknown = 8;
    localparam int Repeated = 9;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    // Every register, rst_n and the masks start unknown
    logic [Cases-1:0]    rst_n;
    logic [Cases-1:0]    cmp;
    logic [31:0]         ch_enable [Cases];
    bit   [Cases-1:0]    cmp_held = '0;
    wire  [Cases-1:0]    sample, cmp_en, valid;
    wire  [Cases*10-1:0] dacp, dacn, data;
    wire  [Cases*5-1:0]  channel;
    wire  [Cases*33-1:0] select;

    // Results
    int  reset_checks = 0;
    int  unknown_outputs = 0;
    int  wrong_values = 0;
    int  reports = 0;
    int  cycles_run = 0;
    real low_since [Cases];
    bit  [Cases-1:0] asserted = '0;
    bit  [Cases-1:0] unwatched = '0;
    int  edges_since_release [Cases];
    bit  [Cases-1:0] done = '0;

    // Each case enables one channel of its own
    function automatic int enabled_channel(input int index);
        return 3 * index + 1;
    endfunction

    function automatic logic [Outputs-1:0] outputs_of(input int index);
        return {sample[index], cmp_en[index], valid[index], dacp[index*10 +: 10], dacn[index*10 +: 10],
                data[index*10 +: 10], channel[index*5 +: 5], select[index*33 +: 33]};
    endfunction

    function automatic int unknown_bits(input logic [Outputs-1:0] bits);
        int count;
        count = 0;
        for (int k = 0; k < Outputs; k++)
            if (bits[k] === 1'bx || bits[k] === 1'bz) count++;
        return count;
    endfunction

    task automatic report(input int index, input string what);
        reports++;
        if (reports <= ReportLimit) $display("case %0d at %t: %s", index, $realtime, what);
    endtask

    function automatic string describe(input int index);
        return $sformatf("sample %b cmp_en %b valid %b channel %b select %b", sample[index], cmp_en[index],
                         valid[index], channel[index*5 +: 5], select[index*33 +: 33]);
    endfunction

    // Outputs known once reset has been low for a clock, reset values while it is held, and the
    // sequencing of the first conversions after release
    task automatic check_case(input int index);
        logic [Outputs-1:0] bits;
        logic [32:0]        want_select;
        logic [4:0]         want_channel;
        int                 unknown, edges, enabled;

        if (!asserted[index] || unwatched[index] || $realtime < low_since[index] + Period) return;
        bits = outputs_of(index);
        unknown = unknown_bits(bits);
        reset_checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            report(index, $sformatf("%0d unknown outputs, %s", unknown, describe(index)));
        end

        if (rst_n[index] === 1'b0) begin
            if (bits !== {1'b1, 1'b0, 1'b0, SampleP, SampleN, 10'd0, 5'd0, 33'd0}) begin
                wrong_values++;
                report(index, $sformatf("held in reset with %s", describe(index)));
            end
        end else if (edges_since_release[index] <= CyclesAfterRelease) begin
            // The first select rises at the ninth edge after a release at a falling edge, drops for
            // cycle 7 of each conversion, and the second conversion gives the first report
            edges = edges_since_release[index];
            enabled = enabled_channel(index);
            want_select = (edges >= 8 && edges % 16 != 7) ? (33'd1 << enabled) : '0;
            want_channel = (edges >= 32) ? enabled[4:0] : 5'd0;
            if ({sample[index], cmp_en[index], valid[index], channel[index*5 +: 5], select[index*33 +: 33]}
                    !== {edges % 16 < 6, edges % 16 >= 6, edges == 32, want_channel, want_select}) begin
                wrong_values++;
                report(index, $sformatf("%0d edges after release with %s", edges, describe(index)));
            end
        end
    endtask

    // The reset is asynchronous, so a reset between edges takes effect before the next edge
    task automatic expect_reset_now(input int index);
        #(1.0);
        reset_checks++;
        if (outputs_of(index) !== {1'b1, 1'b0, 1'b0, SampleP, SampleN, 10'd0, 5'd0, 33'd0}) begin
            wrong_values++;
            report(index, $sformatf("1 ns into reset with %s", describe(index)));
        end
    endtask

    for (genvar index = 0; index < Cases; index++) begin : cases
        sar_logic_mux dut (
            .clk       (clk),
            .rst_n     (rst_n[index]),
            .cmp       (cmp[index]),
            .ch_enable (ch_enable[index]),
            .sample    (sample[index]),
            .cmp_en    (cmp_en[index]),
            .dacp      (dacp[index*10 +: 10]),
            .dacn      (dacn[index*10 +: 10]),
            .data      (data[index*10 +: 10]),
            .valid     (valid[index]),
            .channel   (channel[index*5 +: 5]),
            .select    (select[index*33 +: 33])
        );

        always @(rst_n[index]) begin
            if (rst_n[index] === 1'b0) begin
                asserted[index] = 1'b1;
                unwatched[index] = 1'b0;
                low_since[index] = $realtime;
            end else if (rst_n[index] === 1'b1) begin
                edges_since_release[index] = 0;
            end
        end

        always @(posedge clk) edges_since_release[index]++;

        // Any change of an output, so that a short unknown between ticks is seen too
        always @(sample[index] or cmp_en[index] or valid[index] or dacp[index*10 +: 10]
                 or dacn[index*10 +: 10] or data[index*10 +: 10] or channel[index*5 +: 5]
                 or select[index*33 +: 33])
            check_case(index);

        // Seeded random decisions on the falling edge, unless a case holds cmp
        initial begin
            int seed;
            seed = Seed + index;
            forever begin
                @(negedge clk);
                if (!cmp_held[index]) cmp[index] = $random(seed);
            end
        end

        initial run_case(index);
    end

    task automatic wait_edges(input int count);
        repeat (count) @(posedge clk);
    endtask

    // Reset at time zero, released at a falling edge, as a start for the cases that run first
    task automatic start_known(input int index);
        ch_enable[index] = 32'd1 << enabled_channel(index);
        rst_n[index] = 1'b0;
        repeat (3) @(negedge clk);
        rst_n[index] = 1'b1;
    endtask

    // Hold for three clocks and release at a falling edge with the case's mask, then run past the
    // first report
    task automatic hold_and_release(input int index);
        repeat (3) @(negedge clk);
        ch_enable[index] = 32'd1 << enabled_channel(index);
        rst_n[index] = 1'b1;
        cmp[index] = 1'b0;
        cmp_held[index] = 1'b0;
        repeat (CyclesAfterRelease) @(posedge clk);
    endtask

    task automatic run_case(input int index);
        case (index)
            TimeZero: begin
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // Registers stay unknown while the clock runs, until reset comes between edges
            UnknownRunning: begin
                rst_n[index] = 1'b1;
                #(700.3);
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            SelectHigh: begin
                start_known(index);
                wait_edges(16 + 10);
                #(20.0) rst_n[index] = 1'b0;
                expect_reset_now(index);
                hold_and_release(index);
            end

            // Reset in the same time step as the edges where sample falls, a select falls and a
            // select rises
            AtSamplingEdge: begin
                start_known(index);
                wait_edges(16 + 6);
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            AtReleaseEdge: begin
                start_known(index);
                wait_edges(16 + 7);
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            AtChoiceEdge: begin
                start_known(index);
                wait_edges(16 + 8);
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // The report of the second conversion names the channel, which reset must clear
            ValidCycle: begin
                start_known(index);
                wait_edges(32);
                #(10.0);
                if (valid[index] !== 1'b1 || channel[index*5 +: 5] !== 5'(enabled_channel(index))) begin
                    wrong_values++;
                    report(index, $sformatf("no report of channel %0d where reset is asserted, %s",
                                            enabled_channel(index), describe(index)));
                end
                rst_n[index] = 1'b0;
                expect_reset_now(index);
                hold_and_release(index);
            end

            // The mask is unknown until release
            MaskUnknown: begin
                rst_n[index] = 1'b1;
                #(300.0);
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // cmp unknown from the decision before reset until release, so the arrays and data take X
            // first. The outputs are left unchecked from there until reset has been low for a clock.
            CmpUnknown: begin
                start_known(index);
                wait_edges(16 + 8);
                unwatched[index] = 1'b1;
                cmp_held[index] = 1'b1;
                cmp[index] = 1'bx;
                wait_edges(8);
                #(5.0) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // Assert again in the first conversion after a release, with a select high
            Repeated: begin
                start_known(index);
                wait_edges(10);
                #(25.0) rst_n[index] = 1'b0;
                expect_reset_now(index);
                hold_and_release(index);
            end

            default: report(index, "no such case");
        endcase
        done[index] = 1'b1;
    endtask

    // Regular checks at eight points of every clock period, half a tick away from the clock edges
    initial begin
        #(Tick / 2);
        forever begin
            #(Tick);
            for (int index = 0; index < Cases; index++) check_case(index);
        end
    end

    always @(posedge clk) cycles_run++;

    initial begin
        $timeformat(-9, 2, " ns", 0);
        wait (&done || cycles_run > MaxCycles);
        if (!(&done)) begin
            $display("watchdog stopped the run after %0d cycles", cycles_run);
            $fatal(1, "sar_logic_mux_reset_tb did not finish");
        end
        #(Tick);

        $display("mux_reset_cases = %0d", Cases);
        $display("mux_reset_checks = %0d", reset_checks);
        $display("mux_unknown_outputs = %0d", unknown_outputs);
        $display("mux_wrong_reset_values = %0d", wrong_values);
        $display("end of sar_logic_mux_reset_tb");
        $finish;
    end

endmodule
