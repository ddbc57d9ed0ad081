* ============================================================================
* mode_logic.spice    Enables and precharge terms for the filter cells
* ============================================================================
*
* Diffusion rule for every device: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* Minimum-length hv devices throughout, since every node here is logic.

.subckt mode_logic VDDA VDDD VSS PD TEST TESTB PRE PRE4 ENG2A PREG2A PREG4 ARM ARMD

* ----------------------------------------------------------------------------
* G2 A pair enable: awake and not in test
* ----------------------------------------------------------------------------
XP1A n_en1 PD   VDDA  VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP1B ENG2A TEST n_en1 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1A ENG2A PD   VSS   VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN1B ENG2A TEST VSS   VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK1A n_en1 PD   VSS   VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Inverted precharge terms
* ----------------------------------------------------------------------------
XP2 preb  PRE  VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 preb  PRE  VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3 pre4b PRE4 VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN3 pre4b PRE4 VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* G2 A pair precharge: the PRE4 tail after test mode
* ----------------------------------------------------------------------------
* G2's A pair sits at VDDA through test mode, so its coupled gates are
* precharged again while PRE4 holds after TEST falls. G2's B pair stays
* biased through test mode and is left alone.
XP4A tailb PRE4  VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4B tailb TESTB VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4A tailb PRE4  n_t4 VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN4B n_t4  TESTB VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK4B n_t4  TESTB VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

XP5 PREG2A tailb VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN5 PREG2A tailb VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* G4 precharge: wake-up or test hold
* ----------------------------------------------------------------------------
XP6A PREG4 preb  VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6B PREG4 pre4b VDDA VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6A PREG4 preb  n_t6 VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN6B n_t6  pre4b VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XK6B n_t6  pre4b VDDA VDDA sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Arm: test mode, awake and precharge over
* ----------------------------------------------------------------------------
* The start kick and the counter release share this edge, so a part woken
* straight into test mode is kicked only once its loop is biased.
* PD sits at the top of the stack, so its keepers define both stack nodes
* in power-down.
XP7A n_a1 PD    VDDA VDDA sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP7B n_a2 TESTB n_a1 VDDA sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP7C ARM  PRE   n_a2 VDDA sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XK7A n_a1 PD    VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK7B n_a2 PD    VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK7C n_a2 TESTB VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7A ARM  TESTB VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7B ARM  PD    VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7C ARM  PRE   VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Arm down to the logic supply
* ----------------------------------------------------------------------------
* The first stage runs on VDDD with a VDDA-swing gate, so its PMOS is wide
* to pull up with 1.08 V of drive at slow_cold.
XP8 armdb ARM   VDDD VDDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN8 armdb ARM   VSS  VSS  sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9 ARMD  armdb VDDD VDDD sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XN9 ARMD  armdb VSS  VSS  sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wire estimates
* ----------------------------------------------------------------------------
CW1 ENG2A VSS 10f
CW2 PREG2A VSS 10f
CW3 PREG4 VSS 10f
CW4 ARMD  VSS 10f

.ends mode_logic
