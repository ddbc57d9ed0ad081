* ============================================================================
* wake_timer.spice    Precharge pulses after power-down and test mode
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* Each pulse ends when a VBP mirror current has ramped a cap_cmim up to an
* inverter threshold. PREN ends first, on the X ramp, which includes the
* time VBP takes to settle after PD falls. The Z ramp starts when PREN
* falls and ends PRE, so the filter has a lead of its own to settle before
* the coupled gates are released. The PRE4 ramp is parked at VDDA in
* power-down, so a wake-up with TEST low gives no PRE4 pulse.

.subckt wake_timer VDDA VSS PD TEST PRE PRE4 VBP PREN

* ----------------------------------------------------------------------------
* Input inverters
* ----------------------------------------------------------------------------
XIPP  pdb   PD   VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XIPN  pdb   PD   VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XITP  testb TEST VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XITN  testb TEST VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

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
* 0.76 pF
XCZ   rampz VSS  cap_cmim w=22.5u l=22.5u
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
* PREN releases the integrator nodes about 0.5 us before PRE ends, so the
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
