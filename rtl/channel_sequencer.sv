// Channel sequencer of the multiplexed mode. It counts the 16 cycles of a conversion in step with
// sar_logic and hands the input multiplexer to the next enabled channel once per conversion, in
// ascending order with wrap-round. The sampled channel's select falls one edge after the sampling
// instant, and the next channel, picked from ch_enable at that moment, gets its select one edge
// later, so the switches break before they make. The last edge asks for a report of the
// conversion when a select was high at its sampling instant.

module channel_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] ch_enable,
    output logic [31:0] select,
    output logic        report,
    output logic [4:0]  sampled_channel
);

    localparam logic [3:0] LastTrack = 4'd5;
    localparam logic [3:0] Release = 4'd6;
    localparam logic [3:0] Choose = 4'd7;
    localparam logic [3:0] LastCycle = 4'd15;

    logic [3:0]  cycle;
    logic [4:0]  current;
    logic        sampled;
    logic [31:0] above, candidates, first;
    logic [4:0]  next;

    // Lowest enabled channel above the current one, else the lowest enabled channel. At channel 31
    // the shift leaves nothing above, which is also the reset state, so the first pick after
    // reset is the lowest enabled channel.
    always_comb begin
        above = ch_enable & ~((32'd2 << current) - 32'd1);
        candidates = (|above) ? above : ch_enable;
        first = candidates & (~candidates + 32'd1);
        next = '0;
        for (int index = 0; index < 32; index++)
            if (first[index]) next = 5'(index);
    end

    assign report = (cycle == LastCycle) && sampled;

    // Reset as in sar_logic, also taken at a clock edge while rst_n is low for Verilator's sake.
    // Each select is a register of its own, so no decoder glitch can close two switches at once.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle           <= '0;
            select          <= '0;
            current         <= 5'd31;
            sampled         <= 1'b0;
            sampled_channel <= '0;
        end else begin
            cycle <= cycle + 4'd1;

            if (cycle == LastTrack) begin
                sampled         <= |select;
                sampled_channel <= current;
            end

            if (cycle == Release) select[sampled_channel] <= 1'b0;

            if (cycle == Choose && |ch_enable) begin
                select[next] <= 1'b1;
                current      <= next;
            end
        end
    end

endmodule
