* ============================================================================
* biquad.spice    Two-integrator biquad with damping and test swap
* ============================================================================
*
* Diffusion rule for every switch: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* G2 drives BP from N1 less LP, G3 integrates BP onto LP, and G4 damps LP on
* the loaded node, so the test-mode frequency does not depend on the load.

.subckt biquad VDDA VSS N1P N1N LPP LPN VCM VBC VBCT VCP VCN VBP VBN
+ PDB TEST TESTB PREG2A PREG3 PREG4 ENG2A ARM T0 T1 T2 T3 T4 PREN

* ----------------------------------------------------------------------------
* Transconductors
* ----------------------------------------------------------------------------
XG2 VDDA VSS N1P N1N LPP LPN BPP BPN cmc_bp VBC ENG2A PDB PREG3 LPP LPN VCP VCN VBP PREG2A gm_cell
XG3 VDDA VSS BPP BPN VCM VCM LPP LPN cmc_lp VBC PDB VSS PREG3 VCM VCM VCP VCN VBP VSS gm_cell
XG4 VDDA VSS VCM VCM g4p g4n LPP LPN cmc_lp vbc4 VSS PDB PREG4 g4cp g4cn VCP VCN VBP VSS gm_cell

* ----------------------------------------------------------------------------
* Common-mode loops
* ----------------------------------------------------------------------------
* G2's sinks and the drawn cmc_bp load the high-impedance CMC with a pole near
* the BP loop's unity-gain frequency, so the BP loop is slowed by the longer
* R_DEG. LP's loop gain is only about 11 dB, held down by the output load, and
* its common-mode error moves the limiter's onset, so its R_DEG is short for
* G4's start margin at slow_hot and long enough to keep the test amplitude
* under 300 mV at slow_cold.
XCMBP VDDA VSS BPP BPN VCM cmc_bp PDB VBN cmfb ldeg=85u
XCMLP VDDA VSS LPP LPN VCM cmc_lp PDB VBN cmfb ldeg=54u

* ----------------------------------------------------------------------------
* Integrating capacitors
* ----------------------------------------------------------------------------
* C3's fixed part is lowered by the output load and the LP gate loads, which
* do not scale with the trim word. Both fixed parts are lowered by the drawn
* wiring (0.5 pF differential on BP, 0.65 pF on LP, extracted). Every array
* holds about 38 units at code 0 at typical, so the top trim step stays under
* 3% at slow_hot, where the fixed wiring counts fewest units, and the unit is
* sized for 10.0 MHz at code 12 (9.99 MHz, trimrange, typical, extracted
* biquad). The wiring residues are in units of the cell, so they scale
* inversely with unit.
XC2 BPP BPN T0 T1 T2 T3 T4 VSS cap_array unit=56.49f fixed=24.45 wu0=0.2637 wu1=0.3894 wu2=0.2419 wu3=0.3248 wu4=0.1726 wf0=0.6113 wf1=0.3389 wf2=0.2794 wf3=0.3890
XC3 LPP LPN T0 T1 T2 T3 T4 VSS cap_array unit=72.68f fixed=17.48 wu0=0.3443 wu1=0.3386 wu2=0.3785 wu3=0.2863 wu4=0.1160 wf0=0.6644 wf1=0.4137 wf2=0.2177 wf3=0.1887

* ----------------------------------------------------------------------------
* Start kick
* ----------------------------------------------------------------------------
* 20 fF on BP+ alone, stepped by ARM, gives about 10 mV differential.
XCK BPP ARM cap_cmim w=3.65u l=3.65u

* ----------------------------------------------------------------------------
* Damping input swap
* ----------------------------------------------------------------------------
* 2u/0.45u pairs: a few kohm against gate loads only.
XS1N LPP TESTB g4p VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS1P LPP TEST  g4p VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2N LPN TEST  g4p VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2P LPN TESTB g4p VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3N LPN TESTB g4n VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3P LPN TEST  g4n VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4N LPP TEST  g4n VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS4P LPP TESTB g4n VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Damping coupling plates
* ----------------------------------------------------------------------------
* In test mode G4's coupled gates are held at VBCT, so its coupling plates
* are parked on VCM. Left on LP they would add the whole C_C to C3.
XS5N LPP TESTB g4cp VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS5P LPP TEST  g4cp VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6N VCM TEST  g4cp VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS6P VCM TESTB g4cp VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7N LPN TESTB g4cn VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS7P LPN TEST  g4cn VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8N VCM TEST  g4cn VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS8P VCM TESTB g4cn VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Damping bias select
* ----------------------------------------------------------------------------
XS9N  VBC  TESTB vbc4 VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS9P  VBC  TEST  vbc4 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS10N VBCT TEST  vbc4 VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS10P VBCT TESTB vbc4 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wake-up precharge
* ----------------------------------------------------------------------------
* BP and LP are held at VCM through most of PRE, so the coupling capacitors
* of the cells they drive store the final common mode and not a node that
* is still rising. PREN lets go 0.7 us before PRE ends, so a held input has
* settled differentially by then. 4u/0.45u is about 1 kohm against 7 pF.
XPB1 BPP PREN VCM VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPB2 BPN PREN VCM VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPL1 LPP PREN VCM VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPL2 LPN PREN VCM VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends biquad
