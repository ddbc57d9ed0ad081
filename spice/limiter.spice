* ============================================================================
* limiter.spice    Test-mode amplitude limiter across LP
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = 0.34u x W, ps = pd = 2 (W + ng x 0.34u),
* with W the total width.

.subckt limiter VDDA VSS LPP LPN VCM VBP VBN TEST PDB

* ----------------------------------------------------------------------------
* Enable, TEST and awake
* ----------------------------------------------------------------------------
XMEP1  enb  TEST VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEP2  enb  PDB  VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN1  enb  TEST emid VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMEN2  emid PDB  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* holds the stack node at VDDA while PDB is low
XMEK   emid PDB  VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIP   en   enb  VDDA VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN   en   enb  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Gate bias
* ----------------------------------------------------------------------------
* A diode on VCM at the density of the limiter device, less V_OFF, puts
* the limiter's onset at V_OFF rather than at a threshold, so it tracks
* process and temperature.
* 10 uA, a copy of the VBP device
XMRS   rsrc VBP  VDDA VDDA sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRW   rep  enb  rsrc VDDA sg13_hv_pmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMRK   rsrc en   VDDA VDDA sg13_hv_pmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* replica diode, a quarter of the limiter device, near weak inversion at 5 uA
* LP's common mode sits 5 to 90 mV below VCM in test mode, because the LP
* CMFB has little gain against the load's 1.0 V return, so the limiter
* conducts more than this replica predicts, most of all at the slow corners.
* The width ratio adds an offset that grows with temperature, and with the
* R_OFF below it holds the amplitude at typical and fast_hot while G4's
* margin at slow_hot stays above 1.5.
XMD    rep  rep  VCM  VSS  sg13_hv_nmos w=20u l=1u ng=4 as=6.8p ad=6.8p ps=42.72u pd=42.72u

* V_OFF, 5 uA through 37 kohm
* The rhigh part, with its wider process spread, lowers V_OFF at the fast
* corner, where the loop has the least damping of its own. It also raises
* V_OFF at the cold corner, so it is held under half of R_OFF.
XROFP  rep  roff VSS  rppd  w=1u l=80u b=0
XROFH  roff gate VSS  rhigh w=1u l=12u b=0
* half the VBN device
XMOS   gate VBN  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMOZ   gate enb  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* VCM return
* The diode pushes 5 uA into VCM, whose follower can only source. A
* matched sink takes it back, so VCM does not move in test mode.
XMCS   cret VBN  VSS  VSS  sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCW   VCM  en   cret VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCK   cret enb  VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Limiter device
* ----------------------------------------------------------------------------
* Symmetric in weak inversion, so its current grows as sinh of the LP swing.
* Gate at VSS outside test mode.
XML    LPP  gate LPN  VSS  sg13_hv_nmos w=80u l=1u ng=4 as=27.2p ad=27.2p ps=162.72u pd=162.72u

.ends limiter
