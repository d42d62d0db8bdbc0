* ============================================================================
* nand2.cdl  Two-input NAND for the drawing aid's tests
* ============================================================================

.SUBCKT nand2 A B VGND VNB VPB VPWR Y
MNA  Y   A  n1    VNB  nfet_01v8      W=0.42 L=0.15
MNB  n1  B  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPA  Y   A  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPB  Y   B  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
.ENDS nand2
