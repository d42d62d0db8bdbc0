* ============================================================================
* acf_sedff_gated_1.cdl  Clock-gated scan-enable flip-flop, drive 1
* ============================================================================

.SUBCKT acf_sedff_gated_1 CLK D DE SCD SCE VGND VNB VPB VPWR Q
*.PININFO CLK:I D:I DE:I SCD:I SCE:I VGND:I VNB:I VPB:I VPWR:I Q:O

* ----------------------------------------------------------------------------
* Hold request, NOR of the enable and the scan enable
* ----------------------------------------------------------------------------

MNHO0  hold  DE     VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNHO1  hold  SCE    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPHO0  pho   DE     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPHO1  hold  SCE    pho   VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Enable latch, transparent while CLK is low
* ----------------------------------------------------------------------------

* The n-side clock is the NAND output, high whenever CLK is low. Both
* keepers are clocked, so nothing fights the latch while it is open and
* no node moves on a clock that the cell ignores. The low keeper shares
* the NAND's clocked n-device, so CLK reaches three devices.
MPLU0  plu   CLK    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPLU1  en    hold   plu   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNLD1  en    hold   nld   VNB  nfet_01v8      W=0.42 L=0.15
MNLD0  nld   gclkb  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPLK   en    gclkb  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNLK   en    enb    nna   VNB  nfet_01v8      W=0.42 L=0.15
MNEB   enb   en     VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPEB   enb   en     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Clock AND, NAND then inverter
* ----------------------------------------------------------------------------

MPNA0  gclkb CLK    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPNA1  gclkb en     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNNA1  gclkb en     nna   VNB  nfet_01v8      W=0.42 L=0.15
MNNA0  nna   CLK    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNGC   gclk  gclkb  VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPGC   gclk  gclkb  VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Local clock buffer
* ----------------------------------------------------------------------------

MNCK0  clkn  gclk   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPCK0  clkn  gclk   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNCK1  clkp  clkn   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPCK1  clkp  clkn   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Scan mux, inverting, D while SCE is low and SCD while SCE is high
* ----------------------------------------------------------------------------

MNSE   sceb  SCE    VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPSE   sceb  SCE    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMD0  pmd   D      VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMD1  b     SCE    pmd   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMD1  b     sceb   nmd   VNB  nfet_01v8      W=0.42 L=0.15
MNMD0  nmd   D      VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPMS0  pms   SCD    VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMS1  b     sceb   pms   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMS1  b     SCE    nms   VNB  nfet_01v8      W=0.42 L=0.15
MNMS0  nms   SCD    VGND  VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Master latch, clocked inverter transparent while CLK is low
* ----------------------------------------------------------------------------

MPMC0  pmc   clkp   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMC1  m0    b      pmc   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMC0  nmc   clkn   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNMC1  m0    b      nmc   VNB  nfet_01v8      W=0.42 L=0.15
MNMI   m1    m0     VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPMI   m1    m0     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMF1  pmf   clkn   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPMF0  m0    m1     pmf   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNMF1  nmf   clkp   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNMF0  m0    m1     nmf   VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Slave latch, clocked inverter transparent while CLK is high
* ----------------------------------------------------------------------------

MPSC0  psc   clkn   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSC1  s0    m1     psc   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSC0  nsc   clkp   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNSC1  s0    m1     nsc   VNB  nfet_01v8      W=0.42 L=0.15
MNSI   s1    s0     VGND  VNB  nfet_01v8      W=0.42 L=0.15
MPSI   s1    s0     VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSF1  psf   clkp   VPWR  VPB  pfet_01v8_hvt  W=0.42 L=0.15
MPSF0  s0    s1     psf   VPB  pfet_01v8_hvt  W=0.42 L=0.15
MNSF1  nsf   clkn   VGND  VNB  nfet_01v8      W=0.42 L=0.15
MNSF0  s0    s1     nsf   VNB  nfet_01v8      W=0.42 L=0.15

* ----------------------------------------------------------------------------
* Output stage
* ----------------------------------------------------------------------------

MNQ    Q     s1     VGND  VNB  nfet_01v8      W=0.65 L=0.15
MPQ    Q     s1     VPWR  VPB  pfet_01v8_hvt  W=1.0  L=0.15

.ENDS acf_sedff_gated_1
