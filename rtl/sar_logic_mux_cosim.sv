// Wrapper of sar_logic_mux for d_cosim

module sar_logic_mux_cosim (
    input  logic [31:0] ch_enable,
    input  logic [2:0]  in_bits,
    output logic [10:0] array_n,
    output logic [10:0] array_p,
    output logic [4:0]  channel,
    output logic [10:0] code,
    output logic [10:0] select_0_10,
    output logic [10:0] select_11_21,
    output logic [10:0] select_22_32
);

    // The generated model lists ports by C type (8, 16, then 32 bits) and in declaration order
    // within a type, so d_cosim sees in_bits {rst_n, cmp, clk} then ch_enable in, and channel,
    // {cmp_en, dacn}, {sample, dacp}, {valid, data} and the selects in groups of 11 out. The
    // ngspice shim reads bits 31 and up of a port wrongly, so 33 selects need several vectors.
    logic [32:0] select;

    sar_logic_mux logic_mux (
        .clk       (in_bits[0]),
        .cmp       (in_bits[1]),
        .rst_n     (in_bits[2]),
        .ch_enable (ch_enable),
        .dacn      (array_n[9:0]),
        .cmp_en    (array_n[10]),
        .dacp      (array_p[9:0]),
        .sample    (array_p[10]),
        .data      (code[9:0]),
        .valid     (code[10]),
        .channel   (channel),
        .select    (select)
    );

    assign select_0_10  = select[10:0];
    assign select_11_21 = select[21:11];
    assign select_22_32 = select[32:22];

endmodule
