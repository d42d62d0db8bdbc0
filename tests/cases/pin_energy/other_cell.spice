* A netlist that defines another cell
.subckt acf_sedff_other_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
R0 Q VGND 1k
.ends
