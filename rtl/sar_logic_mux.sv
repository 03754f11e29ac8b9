// SAR logic of the multiplexed mode: the core's sar_logic, and channel_sequencer driving the
// selects of the input multiplexer. A conversion is reported only when a select was high at its
// sampling instant. data and channel then change together at the edge where valid rises and hold
// until the next report, so a word read at any time carries the channel it came from.

module sar_logic_mux (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cmp,
    input  logic [31:0] ch_enable,
    output logic        sample,
    output logic        cmp_en,
    output logic [9:0]  dacp,
    output logic [9:0]  dacn,
    output logic [9:0]  data,
    output logic        valid,
    output logic [4:0]  channel,
    output logic [32:0] select
);

    logic       report;
    logic [4:0] sampled_channel;

    // The core's own data and valid report every conversion, so the mode keeps its own
    sar_logic core (
        .clk    (clk),
        .rst_n  (rst_n),
        .cmp    (cmp),
        .sample (sample),
        .cmp_en (cmp_en),
        .dacp   (dacp),
        .dacn   (dacn),
        .data   (),
        .valid  ()
    );

    channel_sequencer sequencer (
        .clk             (clk),
        .rst_n           (rst_n),
        .ch_enable       (ch_enable),
        .select          (select[31:0]),
        .report          (report),
        .sampled_channel (sampled_channel)
    );

    // Zero channel, for the trim
    assign select[32] = 1'b0;

    // A select rises only after the first sampling instant since reset, so a report is never
    // from the first conversion, whose switches track without their bootstrap.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            data    <= '0;
            valid   <= 1'b0;
            channel <= '0;
        end else begin
            valid <= report;
            if (report) begin
                data    <= {dacn[9:1], cmp};
                channel <= sampled_channel;
            end
        end
    end

endmodule
