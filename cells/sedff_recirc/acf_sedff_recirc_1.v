// ============================================================================
// acf_sedff_recirc_1.v  Recirculating scan-enable flip-flop, drive 1
// ============================================================================

`timescale 1ns / 1ps

module acf_sedff_recirc_1 (
    input  CLK,
    input  D,
    input  DE,
    input  SCD,
    input  SCE,
    inout  VGND,
    inout  VNB,
    inout  VPB,
    inout  VPWR,
    output reg Q
);

    always @(posedge CLK)
        Q <= SCE ? SCD : (DE ? D : Q);

endmodule
