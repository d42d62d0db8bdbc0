* acf_sedff_gated_1 with SCD and SCE exchanged in its port list
.subckt acf_sedff_gated_1 CLK D DE SCE SCD VGND VNB VPB VPWR Q
R0 Q VGND 1k
.ends
