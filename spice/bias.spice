* ============================================================================
* bias.spice    Reference mirrors and gm_cell bias voltages
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = 0.34u x W, ps = pd = 2 (W + ng x 0.34u),
* with W the total width.

.subckt bias VDDA VSS IREF PD TEST PRE VBN VBP VCM VBC VBCT VCP VCN PRE4

* ----------------------------------------------------------------------------
* Control
* ----------------------------------------------------------------------------
* minimum logic, 2:1 for the weaker PMOS
XMIP1  pdb  PD   VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN1  pdb  PD   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* buffer enable, PRE or PRE4
XMIP2  nb   PRE  VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIP6  bq0  PRE4 nb   VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMIN2  bq0  PRE  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN6  bq0  PRE4 VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIK6  nb   PRE  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* early release, for the sink gate
XMIP13 bq0b bq0  VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN13 bq0b bq0  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release delay, about 10 ns
* The buffer holds VBC for a while after every cell's precharge switch has
* opened, so the charge that the switches throw onto VBC as they open is
* taken out before the gates' own R_B paths see it.
XMIP11 bq1  bq0  VDDA VDDA sg13_hv_pmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN11 bq1  bq0  VSS  VSS  sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 140 fF
XCQ1   bq1  VSS  cap_cmim w=9.5u l=9.5u
XMIP12 bufb bq1  VDDA VDDA sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN12 bufb bq1  VSS  VSS  sg13_hv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP7  buf  bufb VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN7  buf  bufb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test enable, TEST and not PD
XMIP3  tenb TEST VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP4  tenb pdb  VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN3  tenb TEST tn   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN4  tn   pdb  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIK4  tn   pdb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP5  ten  tenb VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN5  ten  tenb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* test precharge, PRE and test enable
XMIP8  pteb PRE  VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP9  pteb ten  VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN8  pteb PRE  tp   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN9  tp   ten  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIK9  tp   ten  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP10 pte  pteb VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN10 pte  pteb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Reference input
* ----------------------------------------------------------------------------
* The IREF path is opened in series, never shunted, so the bench source stops.
* switch sized for a few mV at 10 uA
XMSW   IREF pdb  VBN  VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reference device of the shared interface
XMN0   VBN  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZ   VBN  PD   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* PMOS reference
* ----------------------------------------------------------------------------
* 10 uA copies of the VBN device, here and below unless stated
XMN1   VBP  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* reference device of the shared interface
XMP1   VBP  VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPU1  VBP  pdb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Common-mode reference
* ----------------------------------------------------------------------------
* 10 uA into 100 kohm under a diode, repeated by a matched follower, so VCM can
* charge the coupling capacitors of the unbiased pairs quickly at wake-up.
XMP2   vcg  VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* wide matched pair for a low follower output impedance
XMND   vcg  vcg  vcr  VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
XMNF   VDDA vcg  VCM  VSS  sg13_hv_nmos w=16u l=1u ng=2 as=5.44p ad=5.44p ps=33.36u pd=33.36u
* 100 kohm, ten segments
XRCM   vcr  VSS  VSS  rppd w=1u l=37.5u b=9
XMN6   VCM  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNZ3  vcg  PD   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNZ4  VCM  PD   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Compensating-device gate bias
* ----------------------------------------------------------------------------
* One MC finger on seven R_C in series carries 10 uA, a seventh of I0.
XRB1   VDDA rb1  VSS  rppd w=2u l=10u b=0
XRB2   rb1  rb2  VSS  rppd w=2u l=10u b=0
XRB3   rb2  rb3  VSS  rppd w=2u l=10u b=0
XRB4   rb3  rb4  VSS  rppd w=2u l=10u b=0
XRB5   rb4  rb5  VSS  rppd w=2u l=10u b=0
XRB6   rb5  rb6  VSS  rppd w=2u l=10u b=0
XRB7   rb6  rb7  VSS  rppd w=2u l=10u b=0
* 8.6u rather than 8u makes up for the edge fingers of the 7-finger MC
XMBC   VBC  VBC  rb7  VDDA sg13_hv_pmos w=8.6u l=0.5u ng=1 as=2.924p ad=2.924p ps=17.88u pd=17.88u
XMN2   VBC  VBN  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPU2  VBC  pdb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge buffer, 15 more units at 150 uA while PRE or PRE4 is high
* The units run at the reference current density, so VBC moves by under 2 mV
* when PRE falls and the coupled gates keep the value they were given.
* 7/15 of R_C, 0.62 kohm
XRBX   VDDA rbx  VSS  rppd w=2u l=4.52u b=0
XMBX   bx   VBC  rbx  VDDA sg13_hv_pmos w=129u l=0.5u ng=15 as=43.86p ad=43.86p ps=268.2u pd=268.2u
* switches sized for tens of mV at 150 uA
XMBXS  VBC  bufb bx   VDDA sg13_hv_pmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* 15 copies of the VBN device
XMN3   nx   n3g  VSS  VSS  sg13_hv_nmos w=60u l=2u ng=6 as=20.4p ad=20.4p ps=124.08u pd=124.08u
* sink gate leaves VBN before the drain opens
* As its drain falls, XMN3 draws about 80 fC through its gate. Taken from
* VBN it pulled VBN down by 26 mV and VCM by 34 mV for 0.5 us just after the
* coupled gates were let go. The gate switch opens about 10 ns ahead of the
* drain switch, so the kick lands on XMN3's own gate, and 2.4 Mohm returns
* it from VBN over about 1.3 us, at about 1 mV on VBN.
XMN3G  n3g  bq0b VBN  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRN3G  n3g  VBN  VSS  rhigh w=0.5u l=80u b=9
XMN3S  VBC  buf  nx   VSS  sg13_hv_nmos w=20u l=0.5u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
* keepers for the switched nodes while the buffer is off
XMBXK  bx   buf  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN3K  nx   bufb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Test-mode gate bias
* ----------------------------------------------------------------------------
* a whole MC with its R_C, so G4's MC carries the XMN4 current in TEST
XRBT   VDDA rbt  VSS  rppd w=2u l=10u b=0
XMBT   VBCT VBCT rbt  VDDA sg13_hv_pmos w=56u l=0.5u ng=7 as=19.04p ad=19.04p ps=116.8u pd=116.8u
XMN4S  VBCT ten  nt   VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 1.5 copies of the VBN device, 15 uA. At 10 uA G4's Gm was only 1.3 times
* the LP losses at slow_hot. The follower's 2/gm is most of G4's input
* resistance there, so 1.5 times the current gives 1.25 times the Gm.
XMN4   nt   VBN  VSS  VSS  sg13_hv_nmos w=6u l=2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
XMPU3  VBCT ten  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4K  nt   tenb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharge sink, 4 more units at 60 uA while PRE is high in test mode
* A wake straight into test mode must bring G4's coupled gates (about 7 pF)
* down from VDDA before ARM, which the unit alone takes about 0.7 us to do.
* The units run at the density of XMBT, so VBCT holds when PRE falls.
* R_C/4
XRBTX  VDDA rbtx VSS  rppd w=2u l=2.3u b=0
XMBTX  btx  VBCT rbtx VDDA sg13_hv_pmos w=224u l=0.5u ng=28 as=76.16p ad=76.16p ps=467.04u pd=467.04u
XMBTS  VBCT pteb btx  VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* four copies of XMN4
XMN4X  ntx  VBN  VSS  VSS  sg13_hv_nmos w=24u l=2u ng=4 as=8.16p ad=8.16p ps=50.72u pd=50.72u
XMN4XS VBCT pte  ntx  VSS  sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMBTK  btx  pte  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMN4XK ntx  pteb VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* VCP near 1.0 V puts the replica drain where the MC drain sits. A diode
* rather than a resistor pulls it down from VDDA quickly at wake-up.
* half the VBP device, 5 uA
XMP3   VCP  VBP  VDDA VDDA sg13_hv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long device for 1.05 V at 5 uA
XMNP   VCP  VCP  rcp  VSS  sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN5S  rcp  pdb  VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* keeper on VDDA, so the diode above carries nothing in power-down
XMN5K  rcp  pdb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU4  VCP  pdb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCN is a replica of the mirror cascode at its current density on 0.65 V, so
* the mirror devices keep 0.45 V and stay out of the knee of their curves.
* 10 uA, so VCN settles in 0.5 us under the cascode gates of four cells
XMP4   VCN  VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* 10/72.5 of the 40u cascode
XMNC   VCN  VCN  kcn  VSS  sg13_hv_nmos w=5.6u l=0.5u ng=1 as=1.904p ad=1.904p ps=11.88u pd=11.88u
* 64.5 kohm, ten segments
XRCN   kcn  VSS  VSS  rppd w=1u l=23.8u b=9
XMNZ2  VCN  PD   VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends bias
