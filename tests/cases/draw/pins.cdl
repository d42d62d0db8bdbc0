* ============================================================================
* pins.cdl  Two inverters on pins D and DE for the drawing aid's tests
* ============================================================================

.SUBCKT pins D DE VGND VNB VPB VPWR Y Z
MND  Y  D   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPD  Y  D   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNE  Z  DE  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPE  Z  DE  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
.ENDS pins
