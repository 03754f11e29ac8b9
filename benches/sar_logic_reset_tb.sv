// Reset test of sar_logic from unknown registers, with reset asserted at several points of a conversion
`timescale 1ns / 1ps

module sar_logic_reset_tb;

    localparam real Period = 62.5;
    localparam real Tick = Period / 8;
    localparam int Cases = 12;
    localparam int Outputs = 33;
    localparam int CyclesAfterRelease = 40;
    localparam int MaxCycles = 1000;
    localparam int Seed = 977;
    localparam int ReportLimit = 20;
    localparam logic [9:0] SampleP = 10'b10_0000_0000;
    localparam logic [9:0] SampleN = 10'b01_1111_1111;

    // Reset cases, one sar_logic each
    localparam int TimeZero = 0;
    localparam int UnknownRunning = 1;
    localparam int Tracking = 2;
    localparam int MidDecision = 3;
    localparam int AtEdge = 4;
    localparam int BeforeEdge = 5;
    localparam int AfterEdge = 6;
    localparam int CmpUnknown = 7;
    localparam int CmpFloating = 8;
    localparam int ValidCycle = 9;
    localparam int ReleaseAtEdge = 10;
    localparam int Repeated = 11;

    logic clk = 1'b0;
    always #(Period / 2) clk = ~clk;

    // Every register and rst_n start unknown
    logic [Cases-1:0]    rst_n;
    logic [Cases-1:0]    cmp;
    bit   [Cases-1:0]    cmp_held = '0;
    wire  [Cases-1:0]    sample, cmp_en, valid;
    wire  [Cases*10-1:0] dacp, dacn, data;

    // Results
    int  reset_checks = 0;
    int  unknown_outputs = 0;
    int  wrong_values = 0;
    int  reports = 0;
    int  cycles_run = 0;
    real low_since [Cases];
    real released_at [Cases];
    bit  [Cases-1:0] asserted = '0;
    bit  [Cases-1:0] unwatched = '0;
    int  edges_since_release [Cases];
    bit  [Cases-1:0] done = '0;

    function automatic logic [Outputs-1:0] outputs_of(input int index);
        return {sample[index], cmp_en[index], valid[index],
                dacp[index*10 +: 10], dacn[index*10 +: 10], data[index*10 +: 10]};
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

    // Outputs known once reset has been low for a clock, and reset values while it is held
    task automatic check_case(input int index);
        logic [Outputs-1:0] bits;
        int                 unknown;

        if (!asserted[index] || unwatched[index] || $realtime < low_since[index] + Period) return;
        bits = outputs_of(index);
        unknown = unknown_bits(bits);
        reset_checks++;
        if (unknown > 0) begin
            unknown_outputs += unknown;
            report(index, $sformatf("%0d unknown outputs, sample %b cmp_en %b valid %b dacp %b dacn %b data %b",
                                    unknown, sample[index], cmp_en[index], valid[index],
                                    dacp[index*10 +: 10], dacn[index*10 +: 10], data[index*10 +: 10]));
        end

        if (rst_n[index] === 1'b0) begin
            if (bits !== {1'b1, 1'b0, 1'b0, SampleP, SampleN, 10'd0}) begin
                wrong_values++;
                report(index, $sformatf("held in reset with sample %b cmp_en %b valid %b dacp %b dacn %b data %b",
                                        sample[index], cmp_en[index], valid[index],
                                        dacp[index*10 +: 10], dacn[index*10 +: 10], data[index*10 +: 10]));
            end
        end else if (index == ReleaseAtEdge) begin
            // Whether the edge at release counts is a race, so only the first valid is checked
            if (valid[index] !== 1'b0 && $realtime < released_at[index] + 16 * Period) begin
                wrong_values++;
                report(index, "valid in the first conversion after reset");
            end
        end else if (edges_since_release[index] <= CyclesAfterRelease) begin
            // A release at a falling edge starts cycle 0, and the second conversion gives the first valid
            if ({sample[index], cmp_en[index], valid[index]}
                    !== {edges_since_release[index] % 16 < 6, edges_since_release[index] % 16 >= 6,
                         edges_since_release[index] == 32}) begin
                wrong_values++;
                report(index, $sformatf("%0d edges after release with sample %b cmp_en %b valid %b",
                                        edges_since_release[index], sample[index], cmp_en[index],
                                        valid[index]));
            end
        end
    endtask

    for (genvar index = 0; index < Cases; index++) begin : cases
        sar_logic dut (
            .clk    (clk),
            .rst_n  (rst_n[index]),
            .cmp    (cmp[index]),
            .sample (sample[index]),
            .cmp_en (cmp_en[index]),
            .dacp   (dacp[index*10 +: 10]),
            .dacn   (dacn[index*10 +: 10]),
            .data   (data[index*10 +: 10]),
            .valid  (valid[index])
        );

        always @(rst_n[index]) begin
            if (rst_n[index] === 1'b0) begin
                asserted[index] = 1'b1;
                unwatched[index] = 1'b0;
                low_since[index] = $realtime;
            end else if (rst_n[index] === 1'b1) begin
                released_at[index] = $realtime;
                edges_since_release[index] = 0;
            end
        end

        always @(posedge clk) edges_since_release[index]++;

        // Any change of an output, so that a short unknown between ticks is seen too
        always @(sample[index] or cmp_en[index] or valid[index] or dacp[index*10 +: 10]
                 or dacn[index*10 +: 10] or data[index*10 +: 10])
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
        rst_n[index] = 1'b0;
        repeat (3) @(negedge clk);
        rst_n[index] = 1'b1;
    endtask

    // Hold for three clocks and release at a falling edge, then run past the first valid
    task automatic hold_and_release(input int index);
        repeat (3) @(negedge clk);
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

            Tracking: begin
                start_known(index);
                wait_edges(16 + 3);
                #(10.0) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            MidDecision: begin
                start_known(index);
                wait_edges(16 + 10);
                #(20.0) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // Reset and a new decision arrive in the same time step as a rising edge
            AtEdge: begin
                start_known(index);
                wait_edges(16 + 9);
                cmp_held[index] = 1'b1;
                cmp[index] = ~cmp[index];
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            BeforeEdge: begin
                start_known(index);
                wait_edges(16 + 8);
                #(Period - 0.01);
                cmp_held[index] = 1'b1;
                cmp[index] = ~cmp[index];
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            AfterEdge: begin
                start_known(index);
                wait_edges(16 + 9);
                cmp_held[index] = 1'b1;
                cmp[index] = ~cmp[index];
                #(0.01) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // cmp unknown from the decision before reset until release, so the arrays take X first. The
            // outputs are left unchecked from there until reset has been low for a clock.
            CmpUnknown: begin
                start_known(index);
                wait_edges(16 + 8);
                unwatched[index] = 1'b1;
                cmp_held[index] = 1'b1;
                cmp[index] = 1'bx;
                wait_edges(2);
                #(5.0) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            CmpFloating: begin
                start_known(index);
                wait_edges(16 + 8);
                unwatched[index] = 1'b1;
                cmp_held[index] = 1'b1;
                cmp[index] = 1'bz;
                wait_edges(2);
                #(5.0) rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            // The second conversion's first cycle is the first with valid high
            ValidCycle: begin
                start_known(index);
                wait_edges(32);
                #(10.0);
                if (valid[index] !== 1'b1) begin
                    wrong_values++;
                    report(index, "valid is not high where reset is asserted");
                end
                rst_n[index] = 1'b0;
                hold_and_release(index);
            end

            ReleaseAtEdge: begin
                start_known(index);
                wait_edges(16 + 12);
                #(15.0) rst_n[index] = 1'b0;
                wait_edges(3);
                rst_n[index] = 1'b1;
                wait_edges(CyclesAfterRelease);
            end

            // Assert again during the first conversion after a release
            Repeated: begin
                rst_n[index] = 1'b0;
                repeat (2) @(negedge clk);
                rst_n[index] = 1'b1;
                wait_edges(7);
                #(25.0) rst_n[index] = 1'b0;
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
            $fatal(1, "sar_logic_reset_tb did not finish");
        end
        #(Tick);

        $display("reset_cases = %0d", Cases);
        $display("reset_checks = %0d", reset_checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("wrong_reset_values = %0d", wrong_values);
        $display("end of sar_logic_reset_tb");
        $finish;
    end

endmodule
