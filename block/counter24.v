// ============================================================================
// counter24.v  24-bit scan-chained counter of acf cells
// ============================================================================

// Flip-flop of each position, bit i at position i mod 6. A rival that is not
// drawn yet is stood in for by acf_sedff_recirc_1.
`define COUNTER24_POSITION_0 acf_sedff_recirc_1
`define COUNTER24_POSITION_1 acf_sedff_recirc_1  // stand-in for acf_sedff_merged_1
`define COUNTER24_POSITION_2 acf_sedff_gated_1
`define COUNTER24_POSITION_3 acf_sedff_recirc_1  // stand-in for acf_sedff_recirc_2
`define COUNTER24_POSITION_4 acf_sedff_recirc_1  // stand-in for acf_sedff_merged_2
`define COUNTER24_POSITION_5 acf_sedff_recirc_1  // stand-in for acf_sedff_gated_2

// Synchroniser and overflow flip-flops
`define COUNTER24_SYNCHRONISER sky130_fd_sc_hd__dfxtp_1   // stand-in for acf_dff_1
`define COUNTER24_OVERFLOW     sky130_fd_sc_hd__edfxtp_1  // stand-in for acf_edff_1

module counter24 (
    input         CLK,
    input         WINDOW,
    input         CLR,
    input         SCAN_EN,
    input         SCAN_IN,
    output [23:0] COUNT,
    output        OVERFLOW,
    output        SCAN_OUT,
    output        SCAN_ACTIVE
);

    wire [23:0] q;
    wire [23:0] d;
    wire [23:0] de;
    wire [24:1] carry;
    wire        window_first, clear_first, scan_first;
    wire        en, clrs, se;
    wire        overflow_d, overflow_de;

    assign COUNT       = q;
    assign SCAN_OUT    = q[23];
    assign SCAN_ACTIVE = se;

    // Synchronisers
    `COUNTER24_SYNCHRONISER window_sync_1 (.CLK(CLK), .D(WINDOW),       .Q(window_first));
    `COUNTER24_SYNCHRONISER window_sync_2 (.CLK(CLK), .D(window_first), .Q(en));
    `COUNTER24_SYNCHRONISER clear_sync_1  (.CLK(CLK), .D(CLR),          .Q(clear_first));
    `COUNTER24_SYNCHRONISER clear_sync_2  (.CLK(CLK), .D(clear_first),  .Q(clrs));
    `COUNTER24_SYNCHRONISER scan_sync_1   (.CLK(CLK), .D(SCAN_EN),      .Q(scan_first));
    `COUNTER24_SYNCHRONISER scan_sync_2   (.CLK(CLK), .D(scan_first),   .Q(se));

    // Bits
    `COUNTER24_POSITION_0 bit_00 (.CLK(CLK), .D(d[0]  ), .DE(de[0]  ), .SCD(SCAN_IN), .SCE(se), .Q(q[0]  ));
    `COUNTER24_POSITION_1 bit_01 (.CLK(CLK), .D(d[1]  ), .DE(de[1]  ), .SCD(q[0]   ), .SCE(se), .Q(q[1]  ));
    `COUNTER24_POSITION_2 bit_02 (.CLK(CLK), .D(d[2]  ), .DE(de[2]  ), .SCD(q[1]   ), .SCE(se), .Q(q[2]  ));
    `COUNTER24_POSITION_3 bit_03 (.CLK(CLK), .D(d[3]  ), .DE(de[3]  ), .SCD(q[2]   ), .SCE(se), .Q(q[3]  ));
    `COUNTER24_POSITION_4 bit_04 (.CLK(CLK), .D(d[4]  ), .DE(de[4]  ), .SCD(q[3]   ), .SCE(se), .Q(q[4]  ));
    `COUNTER24_POSITION_5 bit_05 (.CLK(CLK), .D(d[5]  ), .DE(de[5]  ), .SCD(q[4]   ), .SCE(se), .Q(q[5]  ));
    `COUNTER24_POSITION_0 bit_06 (.CLK(CLK), .D(d[6]  ), .DE(de[6]  ), .SCD(q[5]   ), .SCE(se), .Q(q[6]  ));
    `COUNTER24_POSITION_1 bit_07 (.CLK(CLK), .D(d[7]  ), .DE(de[7]  ), .SCD(q[6]   ), .SCE(se), .Q(q[7]  ));
    `COUNTER24_POSITION_2 bit_08 (.CLK(CLK), .D(d[8]  ), .DE(de[8]  ), .SCD(q[7]   ), .SCE(se), .Q(q[8]  ));
    `COUNTER24_POSITION_3 bit_09 (.CLK(CLK), .D(d[9]  ), .DE(de[9]  ), .SCD(q[8]   ), .SCE(se), .Q(q[9]  ));
    `COUNTER24_POSITION_4 bit_10 (.CLK(CLK), .D(d[10] ), .DE(de[10] ), .SCD(q[9]   ), .SCE(se), .Q(q[10] ));
    `COUNTER24_POSITION_5 bit_11 (.CLK(CLK), .D(d[11] ), .DE(de[11] ), .SCD(q[10]  ), .SCE(se), .Q(q[11] ));
    `COUNTER24_POSITION_0 bit_12 (.CLK(CLK), .D(d[12] ), .DE(de[12] ), .SCD(q[11]  ), .SCE(se), .Q(q[12] ));
    `COUNTER24_POSITION_1 bit_13 (.CLK(CLK), .D(d[13] ), .DE(de[13] ), .SCD(q[12]  ), .SCE(se), .Q(q[13] ));
    `COUNTER24_POSITION_2 bit_14 (.CLK(CLK), .D(d[14] ), .DE(de[14] ), .SCD(q[13]  ), .SCE(se), .Q(q[14] ));
    `COUNTER24_POSITION_3 bit_15 (.CLK(CLK), .D(d[15] ), .DE(de[15] ), .SCD(q[14]  ), .SCE(se), .Q(q[15] ));
    `COUNTER24_POSITION_4 bit_16 (.CLK(CLK), .D(d[16] ), .DE(de[16] ), .SCD(q[15]  ), .SCE(se), .Q(q[16] ));
    `COUNTER24_POSITION_5 bit_17 (.CLK(CLK), .D(d[17] ), .DE(de[17] ), .SCD(q[16]  ), .SCE(se), .Q(q[17] ));
    `COUNTER24_POSITION_0 bit_18 (.CLK(CLK), .D(d[18] ), .DE(de[18] ), .SCD(q[17]  ), .SCE(se), .Q(q[18] ));
    `COUNTER24_POSITION_1 bit_19 (.CLK(CLK), .D(d[19] ), .DE(de[19] ), .SCD(q[18]  ), .SCE(se), .Q(q[19] ));
    `COUNTER24_POSITION_2 bit_20 (.CLK(CLK), .D(d[20] ), .DE(de[20] ), .SCD(q[19]  ), .SCE(se), .Q(q[20] ));
    `COUNTER24_POSITION_3 bit_21 (.CLK(CLK), .D(d[21] ), .DE(de[21] ), .SCD(q[20]  ), .SCE(se), .Q(q[21] ));
    `COUNTER24_POSITION_4 bit_22 (.CLK(CLK), .D(d[22] ), .DE(de[22] ), .SCD(q[21]  ), .SCE(se), .Q(q[22] ));
    `COUNTER24_POSITION_5 bit_23 (.CLK(CLK), .D(d[23] ), .DE(de[23] ), .SCD(q[22]  ), .SCE(se), .Q(q[23] ));

    // Next value of each bit
    sky130_fd_sc_hd__nor2_1 next_00 (.A(q[0]  ), .B(clrs), .Y(d[0]  ));
    sky130_fd_sc_hd__nor2_1 next_01 (.A(q[1]  ), .B(clrs), .Y(d[1]  ));
    sky130_fd_sc_hd__nor2_1 next_02 (.A(q[2]  ), .B(clrs), .Y(d[2]  ));
    sky130_fd_sc_hd__nor2_1 next_03 (.A(q[3]  ), .B(clrs), .Y(d[3]  ));
    sky130_fd_sc_hd__nor2_1 next_04 (.A(q[4]  ), .B(clrs), .Y(d[4]  ));
    sky130_fd_sc_hd__nor2_1 next_05 (.A(q[5]  ), .B(clrs), .Y(d[5]  ));
    sky130_fd_sc_hd__nor2_1 next_06 (.A(q[6]  ), .B(clrs), .Y(d[6]  ));
    sky130_fd_sc_hd__nor2_1 next_07 (.A(q[7]  ), .B(clrs), .Y(d[7]  ));
    sky130_fd_sc_hd__nor2_1 next_08 (.A(q[8]  ), .B(clrs), .Y(d[8]  ));
    sky130_fd_sc_hd__nor2_1 next_09 (.A(q[9]  ), .B(clrs), .Y(d[9]  ));
    sky130_fd_sc_hd__nor2_1 next_10 (.A(q[10] ), .B(clrs), .Y(d[10] ));
    sky130_fd_sc_hd__nor2_1 next_11 (.A(q[11] ), .B(clrs), .Y(d[11] ));
    sky130_fd_sc_hd__nor2_1 next_12 (.A(q[12] ), .B(clrs), .Y(d[12] ));
    sky130_fd_sc_hd__nor2_1 next_13 (.A(q[13] ), .B(clrs), .Y(d[13] ));
    sky130_fd_sc_hd__nor2_1 next_14 (.A(q[14] ), .B(clrs), .Y(d[14] ));
    sky130_fd_sc_hd__nor2_1 next_15 (.A(q[15] ), .B(clrs), .Y(d[15] ));
    sky130_fd_sc_hd__nor2_1 next_16 (.A(q[16] ), .B(clrs), .Y(d[16] ));
    sky130_fd_sc_hd__nor2_1 next_17 (.A(q[17] ), .B(clrs), .Y(d[17] ));
    sky130_fd_sc_hd__nor2_1 next_18 (.A(q[18] ), .B(clrs), .Y(d[18] ));
    sky130_fd_sc_hd__nor2_1 next_19 (.A(q[19] ), .B(clrs), .Y(d[19] ));
    sky130_fd_sc_hd__nor2_1 next_20 (.A(q[20] ), .B(clrs), .Y(d[20] ));
    sky130_fd_sc_hd__nor2_1 next_21 (.A(q[21] ), .B(clrs), .Y(d[21] ));
    sky130_fd_sc_hd__nor2_1 next_22 (.A(q[22] ), .B(clrs), .Y(d[22] ));
    sky130_fd_sc_hd__nor2_1 next_23 (.A(q[23] ), .B(clrs), .Y(d[23] ));

    // Enable of each bit
    sky130_fd_sc_hd__or2_1  enable_00 (.A(en), .B(clrs), .X(de[0]  ));
    sky130_fd_sc_hd__a21o_1 enable_01 (.A1(en), .A2(carry[1]  ), .B1(clrs), .X(de[1]  ));
    sky130_fd_sc_hd__a21o_1 enable_02 (.A1(en), .A2(carry[2]  ), .B1(clrs), .X(de[2]  ));
    sky130_fd_sc_hd__a21o_1 enable_03 (.A1(en), .A2(carry[3]  ), .B1(clrs), .X(de[3]  ));
    sky130_fd_sc_hd__a21o_1 enable_04 (.A1(en), .A2(carry[4]  ), .B1(clrs), .X(de[4]  ));
    sky130_fd_sc_hd__a21o_1 enable_05 (.A1(en), .A2(carry[5]  ), .B1(clrs), .X(de[5]  ));
    sky130_fd_sc_hd__a21o_1 enable_06 (.A1(en), .A2(carry[6]  ), .B1(clrs), .X(de[6]  ));
    sky130_fd_sc_hd__a21o_1 enable_07 (.A1(en), .A2(carry[7]  ), .B1(clrs), .X(de[7]  ));
    sky130_fd_sc_hd__a21o_1 enable_08 (.A1(en), .A2(carry[8]  ), .B1(clrs), .X(de[8]  ));
    sky130_fd_sc_hd__a21o_1 enable_09 (.A1(en), .A2(carry[9]  ), .B1(clrs), .X(de[9]  ));
    sky130_fd_sc_hd__a21o_1 enable_10 (.A1(en), .A2(carry[10] ), .B1(clrs), .X(de[10] ));
    sky130_fd_sc_hd__a21o_1 enable_11 (.A1(en), .A2(carry[11] ), .B1(clrs), .X(de[11] ));
    sky130_fd_sc_hd__a21o_1 enable_12 (.A1(en), .A2(carry[12] ), .B1(clrs), .X(de[12] ));
    sky130_fd_sc_hd__a21o_1 enable_13 (.A1(en), .A2(carry[13] ), .B1(clrs), .X(de[13] ));
    sky130_fd_sc_hd__a21o_1 enable_14 (.A1(en), .A2(carry[14] ), .B1(clrs), .X(de[14] ));
    sky130_fd_sc_hd__a21o_1 enable_15 (.A1(en), .A2(carry[15] ), .B1(clrs), .X(de[15] ));
    sky130_fd_sc_hd__a21o_1 enable_16 (.A1(en), .A2(carry[16] ), .B1(clrs), .X(de[16] ));
    sky130_fd_sc_hd__a21o_1 enable_17 (.A1(en), .A2(carry[17] ), .B1(clrs), .X(de[17] ));
    sky130_fd_sc_hd__a21o_1 enable_18 (.A1(en), .A2(carry[18] ), .B1(clrs), .X(de[18] ));
    sky130_fd_sc_hd__a21o_1 enable_19 (.A1(en), .A2(carry[19] ), .B1(clrs), .X(de[19] ));
    sky130_fd_sc_hd__a21o_1 enable_20 (.A1(en), .A2(carry[20] ), .B1(clrs), .X(de[20] ));
    sky130_fd_sc_hd__a21o_1 enable_21 (.A1(en), .A2(carry[21] ), .B1(clrs), .X(de[21] ));
    sky130_fd_sc_hd__a21o_1 enable_22 (.A1(en), .A2(carry[22] ), .B1(clrs), .X(de[22] ));
    sky130_fd_sc_hd__a21o_1 enable_23 (.A1(en), .A2(carry[23] ), .B1(clrs), .X(de[23] ));

    // Carry chain
    assign carry[1] = q[0];
    sky130_fd_sc_hd__and2_1 carry_02 (.A(carry[1]  ), .B(q[1]  ), .X(carry[2]  ));
    sky130_fd_sc_hd__and2_1 carry_03 (.A(carry[2]  ), .B(q[2]  ), .X(carry[3]  ));
    sky130_fd_sc_hd__and2_1 carry_04 (.A(carry[3]  ), .B(q[3]  ), .X(carry[4]  ));
    sky130_fd_sc_hd__and2_1 carry_05 (.A(carry[4]  ), .B(q[4]  ), .X(carry[5]  ));
    sky130_fd_sc_hd__and2_1 carry_06 (.A(carry[5]  ), .B(q[5]  ), .X(carry[6]  ));
    sky130_fd_sc_hd__and2_1 carry_07 (.A(carry[6]  ), .B(q[6]  ), .X(carry[7]  ));
    sky130_fd_sc_hd__and2_1 carry_08 (.A(carry[7]  ), .B(q[7]  ), .X(carry[8]  ));
    sky130_fd_sc_hd__and2_1 carry_09 (.A(carry[8]  ), .B(q[8]  ), .X(carry[9]  ));
    sky130_fd_sc_hd__and2_1 carry_10 (.A(carry[9]  ), .B(q[9]  ), .X(carry[10] ));
    sky130_fd_sc_hd__and2_1 carry_11 (.A(carry[10] ), .B(q[10] ), .X(carry[11] ));
    sky130_fd_sc_hd__and2_1 carry_12 (.A(carry[11] ), .B(q[11] ), .X(carry[12] ));
    sky130_fd_sc_hd__and2_1 carry_13 (.A(carry[12] ), .B(q[12] ), .X(carry[13] ));
    sky130_fd_sc_hd__and2_1 carry_14 (.A(carry[13] ), .B(q[13] ), .X(carry[14] ));
    sky130_fd_sc_hd__and2_1 carry_15 (.A(carry[14] ), .B(q[14] ), .X(carry[15] ));
    sky130_fd_sc_hd__and2_1 carry_16 (.A(carry[15] ), .B(q[15] ), .X(carry[16] ));
    sky130_fd_sc_hd__and2_1 carry_17 (.A(carry[16] ), .B(q[16] ), .X(carry[17] ));
    sky130_fd_sc_hd__and2_1 carry_18 (.A(carry[17] ), .B(q[17] ), .X(carry[18] ));
    sky130_fd_sc_hd__and2_1 carry_19 (.A(carry[18] ), .B(q[18] ), .X(carry[19] ));
    sky130_fd_sc_hd__and2_1 carry_20 (.A(carry[19] ), .B(q[19] ), .X(carry[20] ));
    sky130_fd_sc_hd__and2_1 carry_21 (.A(carry[20] ), .B(q[20] ), .X(carry[21] ));
    sky130_fd_sc_hd__and2_1 carry_22 (.A(carry[21] ), .B(q[21] ), .X(carry[22] ));
    sky130_fd_sc_hd__and2_1 carry_23 (.A(carry[22] ), .B(q[22] ), .X(carry[23] ));
    sky130_fd_sc_hd__and2_1 carry_24 (.A(carry[23] ), .B(q[23] ), .X(carry[24] ));

    // Overflow
    sky130_fd_sc_hd__inv_1  overflow_next   (.A(clrs), .Y(overflow_d));
    sky130_fd_sc_hd__a21o_1 overflow_enable (.A1(en), .A2(carry[24]), .B1(clrs), .X(overflow_de));
    `COUNTER24_OVERFLOW     overflow_flop   (.CLK(CLK), .D(overflow_d), .DE(overflow_de), .Q(OVERFLOW));

endmodule
