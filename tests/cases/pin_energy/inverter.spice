* An inverter on SCD driving 100 fF, under the name and ports of
* acf_sedff_gated_1, for tests/pin_energy.test. Its SCD fall draws
* C VDD^2 = 324 fJ from VPWR at 1.8 V and its rise next to nothing, so the
* measured edges can be checked by hand. Q is held low.
.subckt acf_sedff_gated_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
X0 out SCD VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 out SCD VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15
C0 out VGND 100f
R0 Q VGND 1k
.ends
