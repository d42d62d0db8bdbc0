* ============================================================================
* acf_sedff_recirc_1.cdl  Recirculating scan-enable flip-flop, drive 1
* ============================================================================

.SUBCKT acf_sedff_recirc_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* ----------------------------------------------------------------------------
* Local clock buffer
* ----------------------------------------------------------------------------

MNCK0  clkn  CLK   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPCK0  clkn  CLK   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNCK1  clkp  clkn  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPCK1  clkp  clkn  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Select inverters
* ----------------------------------------------------------------------------

MNDE   deb   DE    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPDE   deb   DE    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSE   sceb  SCE   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPSE   sceb  SCE   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Enable mux, inverting, recirculating the stored value
* ----------------------------------------------------------------------------

MPED0  ped   D     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPED1  a     deb   ped   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNED1  a     DE    ned   VNB  nfet_01v8      W=0.42 L=0.15
MNED0  ned   D     VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPEH0  peh   s0    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPEH1  a     DE    peh   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNEH1  a     deb   neh   VNB  nfet_01v8      W=0.42 L=0.15
MNEH0  neh   s0    VGND  VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Scan mux, a passed while SCE is low, SCD inverted while SCE is high
* ----------------------------------------------------------------------------

MNSA   b     sceb  a     VNB  nfet_01v8      W=0.42 L=0.15
MPSA   b     SCE   a     VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSD0  psd   sceb  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSD1  b     SCD   psd   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSD0  nsd   SCE   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNSD1  b     SCD   nsd   VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Master latch, clocked inverter transparent while CLK is low
* ----------------------------------------------------------------------------

MPMC0  pmc   clkp  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMC1  m0    b     pmc   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMC0  nmc   clkn  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNMC1  m0    b     nmc   VNB  nfet_01v8      W=0.42 L=0.15
MNMI   m1    m0    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPMI   m1    m0    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMF1  pmf   clkn  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMF0  m0    m1    pmf   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMF1  nmf   clkp  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNMF0  m0    m1    nmf   VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Slave latch, clocked inverter transparent while CLK is high
* ----------------------------------------------------------------------------

MPSC0  psc   clkn  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSC1  s0    m1    psc   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSC0  nsc   clkp  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNSC1  s0    m1    nsc   VNB  nfet_01v8      W=0.42 L=0.15
MNSI   s1    s0    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPSI   s1    s0    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSF1  psf   clkp  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSF0  s0    s1    psf   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSF1  nsf   clkn  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNSF0  s0    s1    nsf   VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

MNQ    Q     s1    VGND  VNB  nfet_01v8      W=0.65 L=0.15
MPQ    Q     s1    VPWR  VPB  pfet_01v8_hvt  W=1.0  L=0.15

.ENDS acf_sedff_recirc_1
