* ============================================================================
* sitka_lpf.spice    Third-order Gm-C low-pass, whole filter
* ============================================================================

.subckt sitka_lpf VDDA VDDD VSS INP INN OUTP OUTN IREF PD TEST
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 COMP ARMD

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
XLPD VDDA VDDD VSS PD    pdl   pdlb  level_shift
XLTS VDDA VDDD VSS TEST  testa testb level_shift
XLT0 VDDA VDDD VSS TRIM0 t0    t0b   level_shift
XLT1 VDDA VDDD VSS TRIM1 t1    t1b   level_shift
XLT2 VDDA VDDD VSS TRIM2 t2    t2b   level_shift
XLT3 VDDA VDDD VSS TRIM3 t3    t3b   level_shift
XLT4 VDDA VDDD VSS TRIM4 t4    t4b   level_shift

* ----------------------------------------------------------------------------
* Bias, wake-up and mode
* ----------------------------------------------------------------------------
XBIAS VDDA VSS IREF pda testa pre vbn vbp vcm vbc vbct vcp vcn pre4 bias
* pda and pdb come from the wake timer, which holds them in power-down while
* VDDA rises at power-up.
XWAKE VDDA VSS pdl testa pre pre4 vbp pren pda pdb wake_timer
XMODE VDDA VDDD VSS pda testa testb pre pre4 eng2a preg2a preg4 arm ARMD mode_logic

* ----------------------------------------------------------------------------
* Real pole
* ----------------------------------------------------------------------------
XG1   VDDA VSS INP INN N1P N1N N1P N1N cmc_n1 vbc pdb pdb pre N1P N1N vcp vcn vbp VSS gm_cell
XCMN1 VDDA VSS N1P N1N vcm cmc_n1 pdb vbn cmfb
* unit scaled with the biquad arrays' units, so the pole tracks the biquad
XC1   N1P N1N t0 t1 t2 t3 t4 VSS cap_array unit=69.67f fixed=33.33

* N1 is held at VCM through most of PRE, as BP and LP are in the biquad.
XPN1 N1P pren vcm VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPN2 N1N pren vcm VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Biquad
* ----------------------------------------------------------------------------
XBQ VDDA VSS N1P N1N OUTP OUTN vcm vbc vbct vcp vcn vbp vbn
+ pdb testa testb preg2a pre preg4 eng2a arm t0 t1 t2 t3 t4 pren biquad

* ----------------------------------------------------------------------------
* Test-mode limiter
* ----------------------------------------------------------------------------
XLIM VDDA VSS OUTP OUTN vcm vbp vbn testa pdb limiter

* ----------------------------------------------------------------------------
* Test-mode comparator
* ----------------------------------------------------------------------------
XCMP VDDA VDDD VSS OUTP OUTN arm COMP vbn comparator

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
CWN1 N1P VSS 30f
CWN2 N1N VSS 30f
CWV1 vbc VSS 50f
CWV2 vcm VSS 50f

.ends sitka_lpf
