* ============================================================================
* wake_timer.spice    Precharge pulses after power-down and test mode
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* Each pulse ends when a VBP mirror current has ramped a cap_cmim up to an
* inverter threshold. PREN ends first, on the X ramp, which includes the
* time VBP takes to settle after PD falls. The Z ramp starts when PREN
* falls and ends PRE, so the filter has time of its own to settle before
* the coupled gates are released. The PRE4 ramp is parked at VDDA in
* power-down, so a wake-up with TEST low gives no PRE4 pulse.
*
* The power-on hold adds to the pin's power-down (PDL) while VDDA rises, and
* the held PD and PDB are what the rest of the filter sees. The slew
* detector mirrors the current of a capacitor from VDDA into a resistor, so
* it releases as soon as the supply stops rising. It is armed at power-up and
* disarmed for good once the first wake-up has ended PRE, so supply ripple in
* normal operation is ignored.

.subckt wake_timer VDDA VSS PDL TEST PRE PRE4 VBP PREN PD PDB

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XIPP  pdlb  PDL  VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XIPN  pdlb  PDL  VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XITP  testb TEST VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XITN  testb TEST VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Supply slew detector
* ----------------------------------------------------------------------------
* 0.25 pF gives 0.38 uA at the slowest ramp of the benches (3.0 V
* in 2 us). The diode's current decays roughly as C nVt / t once the ramp
* ends, so the hold drops within about 0.1 us.
XCS   sense VDDA cap_cmim w=13u   l=13u
XMS1  sense sense VSS  VSS  sg13_hv_nmos w=1u   l=1u   as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1:8 mirror into 2 Mohm trips near 0.1 uA of capacitor current (0.7 V/us).
* A larger resistor with a smaller ratio sets the same trip, but its own
* capacitance then slows the release to about 0.5 us at slow_cold.
XMS2  holdb sense ns   VSS  sg13_hv_nmos w=8u   l=1u   as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMSA  ns    arm   VSS  VSS  sg13_hv_nmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XRSH  VDDA  holdb VSS  rhigh w=0.5u l=67u b=9

* ----------------------------------------------------------------------------
* Arming latch
* ----------------------------------------------------------------------------
* The plates pull arm up with VDDA and hold armb at VSS while the latch is
* still off, so every power-up starts armed. The latch is weak and long, so
* the disarm stack wins only with its gates driven hard.
XCAU  arm   VDDA cap_cmim w=10u   l=10u
XCAD  armb  VSS  cap_cmim w=10u   l=10u
XLAP  arm   armb VDDA VDDA sg13_hv_pmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XLAN  arm   armb VSS  VSS  sg13_hv_nmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XLBP  armb  arm  VDDA VDDA sg13_hv_pmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XLBN  armb  arm  VSS  VSS  sg13_hv_nmos w=0.5u l=2u   as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
* disarm once awake with the Z ramp tripped, that is after PRE has ended
XZIP  tripz tripzb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XZIN  tripz tripzb VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XDA1  arm   tripz  nda  VSS  sg13_hv_nmos w=2u l=0.5u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XDA2  nda   PDB    VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u

* ----------------------------------------------------------------------------
* Held power-down
* ----------------------------------------------------------------------------
* pdi = PDL or hold, as NAND(pdlb, holdb)
XHDP1 pdi   pdlb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XHDP2 pdi   holdb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XHDN1 pdi   pdlb  nhd  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XHDN2 nhd   holdb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* level shifter's output sizes, for every cell's power-down gates
XHBP  PDB   pdi   VDDA VDDA sg13_hv_pmos w=4u l=0.4u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XHBN  PDB   pdi   VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p  ps=4.68u  pd=4.68u
XHAP  PD    PDB   VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XHAN  PD    PDB   VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* PREN ramp
* ----------------------------------------------------------------------------
* VBP dips to 1.4 V for about 50 ns as the bias wakes, which ran the ramp
* 0.4 us short in the filter. 0.5 Mohm and 0.2 pF (100 ns) filter the ramp
* mirror's gate, which starts from VDDA, so most of the burst is lost. The
* delay that this adds is taken from the ramp capacitor.
XRFX  VBP   vbpf VSS  rhigh w=0.5u l=36.75u b=4
XCFX  vbpf  VDDA cap_cmim w=11.5u l=11.5u
* 2.5 uA from VBP, in 1u fingers like the other small VBP mirrors
XMRX  rampx vbpf VDDA VDDA sg13_hv_pmos w=2u   l=2u ng=2 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 0.34 pF
XCX   rampx VSS  cap_cmim w=15u   l=15u
XRSX  rampx PD   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* PRE ramp
* ----------------------------------------------------------------------------
* The ramp is held at VSS in power-down and while PREN is high. The mirror
* gate has settled by the time PREN falls, so the time from PREN to PRE is the ramp alone.
XMRZ  rampz vbpf VDDA VDDA sg13_hv_pmos w=2u   l=2u ng=2 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* 1.21 pF, PREN to PRE 0.70 us at fast_hot and 0.75 us at slow_cold
* The LP common mode overshoots after PREN and was still moving 0.5 us later,
* and the coupling capacitors store whatever it has left to move when PRE
* ends.
XCZ   rampz VSS  cap_cmim w=28.4u l=28.4u
XRSZ  rampz PD   VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XRNZ  rampz PREN VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* PRE4 ramp
* ----------------------------------------------------------------------------
* The mirror is cut while TEST is high, so test mode draws no current here.
XMRY  my    VBP  VDDA VDDA sg13_hv_pmos w=2u   l=2u ng=2 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XSWY  rampy TEST my   VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* 1.7 pF
XCY   rampy VSS  cap_cmim w=33.6u l=33.6u
XRTY  rampy TEST ny   VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XRPY  ny    pdb  VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XRUY  rampy pdb  VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* keepers for the mirror drain and the reset stack in power-down
XKMY  my    pdb  VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XKNY  ny    pdb  VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Threshold detectors
* ----------------------------------------------------------------------------
* A ratioed inverter trips a little below VDDA/2, where the NMOS and PMOS
* threshold shifts of a corner largely cancel. Once it trips, the feedback PMOS snaps the ramp
* to VDDA, which gives a clean edge and ends the crowbar current. Long
* channels limit that current while the ramp crosses.
XDXP  tripxb rampx VDDA VDDA sg13_hv_pmos w=3u l=2u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XDXN  tripxb rampx VSS  VSS  sg13_hv_nmos w=1u l=2u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFBX  rampx tripxb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

XDZP  tripzb rampz VDDA VDDA sg13_hv_pmos w=3u l=2u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XDZN  tripzb rampz VSS  VSS  sg13_hv_nmos w=1u l=2u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFBZ  rampz tripzb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

XDYP  tripyb rampy VDDA VDDA sg13_hv_pmos w=3u l=2u  as=1.02p  ad=1.02p  ps=6.68u  pd=6.68u
XDYN  tripyb rampy VSS  VSS  sg13_hv_nmos w=1u l=2u  as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XFBY  rampy tripyb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* PRE logic
* ----------------------------------------------------------------------------
* PRE = pdb and not tripz, as NAND(pdb, tripzb) and an inverter
XPAP1 prex  pdb    VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAP2 prex  tripzb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAN1 prex  pdb    npa  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAN2 npa   tripzb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPAK2 npa   tripzb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* output inverter sized for the precharge switches of four cells
XPOP  PRE   prex   VDDA VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPON  PRE   prex   VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Node precharge
* ----------------------------------------------------------------------------
* PREN releases the integrator nodes about 0.7 us before PRE ends, so the
* filter settles to the held input, common mode included, while the coupled
* gates are still on VBC. The coupling capacitors then store the final
* state, and no error is left to decay through R_B C_C.
* PREN = pdb and not tripx
XNAP1 prenx pdb    VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAP2 prenx tripxb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAN1 prenx pdb    nna  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAN2 nna   tripxb VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNAK2 nna   tripxb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sized for the six node switches
XNOP  PREN  prenx  VDDA VDDA sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNON  PREN  prenx  VSS  VSS  sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* PRE4 logic
* ----------------------------------------------------------------------------
* hold = TEST or not tripy, as NAND(testb, tripy)
XYIP  tripy tripyb VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XYIN  tripy tripyb VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XHAP1 hold  testb  VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHAP2 hold  tripy  VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHAN1 hold  testb  nha  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHAN2 nha   tripy  VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XHAK2 nha   tripy  VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* PRE4 = hold and pdb
XQAP1 pre4x hold   VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQAP2 pre4x pdb    VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQAN1 pre4x hold   nqa  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQAN2 nqa   pdb    VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQAK2 nqa   pdb    VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQOP  PRE4  pre4x  VDDA VDDA sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQON  PRE4  pre4x  VSS  VSS  sg13_hv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends wake_timer
