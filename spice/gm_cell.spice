* ============================================================================
* gm_cell.spice    Linearized source-follower transconductor
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = 0.34u x W, ps = pd = 2 (W + ng x 0.34u),
* with W the total width.

* ----------------------------------------------------------------------------
* One side of one input pair
* ----------------------------------------------------------------------------
* MC feeds the follower source and is driven from the opposite input, so the
* follower current holds. The output is the MC replica less the MP1 mirror,
* which is exactly the current in R_S.
.subckt gm_cell_side VDDA VSS IN CC S OUT VCP VCN VBP VBC EN ENB PRE PREB

* compensating device and its replica
* R_C of 1.33 kohm with the 56u MC gives k near 0.6. A higher k costs noise,
* and the exact mirror keeps the THD low without it.
XRC    VDDA rc   VSS  rppd w=2u l=10u b=0
* seven 8u fingers, each a copy of the bias unit; wide for gm at 70 uA
XMC    S    gc   rc   VDDA sg13_hv_pmos w=56u l=0.5u ng=7 as=19.04p ad=19.04p ps=116.8u pd=116.8u
XRR    VDDA rr   VSS  rppd w=2u l=10u b=0
XMR    cr   gc   rr   VDDA sg13_hv_pmos w=56u l=0.5u ng=7 as=19.04p ad=19.04p ps=116.8u pd=116.8u
* same size as MP1, so with VCP near 1.0 V the replica drain sits at the MC drain
XMRC   OUT  VCP  cr   VDDA sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* coupling and gate bias
* 3.1 pF, large against the 0.2 pF of the two gates it drives
XCC    CC   gc   cap_cmim w=45.5u l=45.5u
* 2.4 Mohm puts the coupling corner near 20 kHz and keeps its noise small
XRB    gc   gm   VSS  rhigh w=0.5u l=80u b=9
* precharge switch, about 7 kohm at slow_cold, so C_C follows VBC in 25 ns
* Kept narrow because every switch throws its channel charge onto VBC as PRE
* ends, and the gates follow VBC while their own switches open. At 20u the
* gates kept about 10 mV, at 2u under 1 mV. The VBC buffer, not the switch,
* sets how fast the gates come down from VDDA at wake-up. Once drawn, the
* gate's long risers beside the switch and dummy gate risers take a larger
* kick from the drive edges than the switch gives, -9 mV on a B pair at
* fast_hot.
XMPRE  gc   PREB VBC  VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* half-size dummy takes back the channel charge that the switch leaves on C_C
XMPD   gc   PRE  gc   VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* opens R_B when the pair is off, so no current flows from VDDA into VBC
XMEN   gm   ENB  VBC  VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* holds MC and its replica off, minimum size
XMOFF  gc   EN   VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* follower
* 40u for a VSG near 0.85 V at 70 uA, which the 3.0 V headroom needs
XM1    x    IN   S    S    sg13_hv_pmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* low-voltage mirror of the follower drain current
* Long devices over 3 kohm of rppd keep the mirror noise near 8 nV/rtHz.
* MN2 and its R_D are scaled by 0.96 against MN1, so MN2 sinks the follower
* current without most of the MF current that MN1 also carries.
XMN1   x    gn   dn1  VSS  sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u
XRD1   dn1  VSS  VSS  rppd w=2u l=23u b=0
XMN2   kn   gn   dn2  VSS  sg13_hv_nmos w=19.3u l=2u ng=2 as=6.562p ad=6.562p ps=39.96u pd=39.96u
XRD2   dn2  VSS  VSS  rppd w=2u l=23.9u b=0
* wide for a low saturation voltage at the output
XMNC   OUT  VCN  kn   VSS  sg13_hv_nmos w=40u l=0.5u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u

* flipped follower that holds the follower drain still
* MF shares its gate with MNC, so the drains of MN1 and MN2 sit within tens of
* mV of each other, both clear of the knee, and the mirror stays accurate.
* MF scales with MFB, so the MN1 drain stays 30 to 40 mV below the MN2 drain,
* where HD3 is lowest
XMF    gn   VCN  x    VSS  sg13_hv_nmos w=0.72u l=0.5u ng=1 as=0.2448p ad=0.2448p ps=2.12u pd=2.12u
* MFB alone pulls the mirror gate up, so it is sized for the test ring. About
* 3 uA lets the gate, near 0.3 pF once drawn, rise at 10 V/us, which the test
* ring of 220 to 280 mV at 10 MHz needs. At 1.25 uA the mirror slewed and the
* ring ran a quarter below the cutoff.
XMFB   fb   VBP  VDDA VDDA sg13_hv_pmos w=2.4u l=2u ng=1 as=0.816p ad=0.816p ps=5.48u pd=5.48u
XMFS   gn   ENB  fb   VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFZ   gn   ENB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* MFR returns only what the MN2 ratio leaves, about 0.3 uA. Returning all
* of MF's current here would pass the active-power limit.
XMFR   fr   VBP  VDDA VDDA sg13_hv_pmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMFRS  OUT  ENB  fr   VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* off-state keepers, minimum size
* A disabled pair holds its follower source, follower drain and replica
* cascode at VSS and its feedback sources at VDDA. The mirror cascode node
* is tied to OUT, so MNC has no drain-source voltage while VCN is up. Held
* at VDDA instead, MNC leaked about 30 nA into OUT, which tripled the cell's
* output conductance (gm_cell_dc, typical).
XKS    S    ENB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKX    x    ENB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKR    cr   ENB  VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKN    kn   ENB  OUT  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKB    fb   EN   VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKF    fr   EN   VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_cell_side

* ----------------------------------------------------------------------------
* Switch drive
* ----------------------------------------------------------------------------
* minimum logic, 2:1 for the weaker PMOS
.subckt gm_cell_inv VDDA VSS A Y
XMP    Y    A    VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN    Y    A    VSS  VSS  sg13_hv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_cell_inv

* minimum logic, NMOS doubled for the series stack
.subckt gm_cell_nand VDDA VSS A B Y
XMPA   Y    A    VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB   Y    B    VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA   Y    A    mid  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB   mid  B    VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the stack node at VDDA while B is low
XMK    mid  B    VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_cell_nand

* not ((A or B) and C), the same depth as the NAND
* The PMOS stack node is weak only while A is high and C is high, which
* is never a settled state.
.subckt gm_cell_oai VDDA VSS A B C Y
XMPA   mid  A    VDDA VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB   Y    B    mid  VDDA sg13_hv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC   Y    C    VDDA VDDA sg13_hv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNA   Y    A    low  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNB   Y    B    low  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC   low  C    VSS  VSS  sg13_hv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the NMOS stack node at VDDA while C is low
XMK    low  C    VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_cell_oai

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
.subckt gm_cell VDDA VSS INAP INAN INBP INBN OUTP OUTN CMC VBC ENA ENB PRE
+ CCBP CCBN VCP VCN VBP PRETAIL

* switch drive
* Precharge acts on enabled pairs alone, so it never fights the off pull-up.
* PRETAIL precharges pair A alone.
XIA    VDDA VSS ENA  enab gm_cell_inv
XIB    VDDA VSS ENB  enbb gm_cell_inv
XPA    VDDA VSS PRE  PRETAIL ENA preab gm_cell_oai
XPB    VDDA VSS PRE  ENB  prebb gm_cell_nand
XQA    VDDA VSS preab prea gm_cell_inv
XQB    VDDA VSS prebb preb gm_cell_inv

* awake while either pair is enabled
XWK    VDDA VSS enab enbb awake gm_cell_nand

* pair A
XAP    VDDA VSS INAP INAN sap OUTP VCP VCN VBP VBC ENA enab prea preab gm_cell_side
XAN    VDDA VSS INAN INAP san OUTN VCP VCN VBP VBC ENA enab prea preab gm_cell_side
* 3.2 kohm sets Gm near 207 uS with k near 0.6
XRSA   sap  san  VSS  rppd w=2u l=24.5u b=0
* 0.73 pF across R_S leads by about the phase that the replica and mirror
* paths lag at 10 MHz once drawn, which would otherwise raise the biquad Q
XCSA   sap  san  cap_cmim w=22u l=22u

* pair B, opposite sign
XBP    VDDA VSS INBP CCBN sbp OUTN VCP VCN VBP VBC ENB enbb preb prebb gm_cell_side
XBN    VDDA VSS INBN CCBP sbn OUTP VCP VCN VBP VBC ENB enbb preb prebb gm_cell_side
XRSB   sbp  sbn  VSS  rppd w=2u l=24.5u b=0
XCSB   sbp  sbn  cap_cmim w=22u l=22u

* ----------------------------------------------------------------------------
* Common-mode control
* ----------------------------------------------------------------------------
* sinks as the shared interface fixes them, 10 uA at balance
* No cascode: the sinks must pull 150 uA per side when a starved follower
* leaves its replica pushing the node high, and a VCN cascode capped them
* near 30 uA, which let the common mode latch at 2.7 V. Each sink's own
* output conductance is about 0.2 uS.
XMCP   OUTP CMC  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCN   OUTN CMC  VSS  VSS  sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* fixed 10 uA sources, copies of the VBP device
XMSP   sp   VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSN   sn   VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSPC  OUTP VCP  sp   VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMSNC  OUTN VCP  sn   VDDA sg13_hv_pmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* keepers for the source drains in power-down, where VBP and VCP are at VDDA
XKSP   sp   awake VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XKSN   sn   awake VDDA VDDA sg13_hv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends gm_cell
