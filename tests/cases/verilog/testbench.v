// ============================================================================
// testbench.v  One clock edge through the probe flip-flop model
// ============================================================================

`timescale 1ns / 1ps

module testbench;

    reg  CLK = 1'b0;
    reg  D   = 1'b1;
    reg  DE  = 1'b1;
    reg  SCD = 1'b0;
    reg  SCE = 1'b0;
    wire Q;
    supply0 VGND, VNB;
    supply1 VPB, VPWR;

    acf_sedff_probe_1 probe (
        .CLK(CLK), .D(D), .DE(DE), .SCD(SCD), .SCE(SCE),
        .VGND(VGND), .VNB(VNB), .VPB(VPB), .VPWR(VPWR), .Q(Q)
    );

    // Q is sampled 0.1 ns after the edge, inside the clock-to-Q delay, and
    // again 2 ns after it.
    initial begin
        #5.0 CLK = 1'b1;
        #0.1 $display("early Q=%b", Q);
        #1.9 $display("late Q=%b", Q);
        $finish;
    end

endmodule
