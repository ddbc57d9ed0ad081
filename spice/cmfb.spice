* ============================================================================
* cmfb.spice    Common-mode feedback amplifier for one integrator node
* ============================================================================
*
* Diffusion rule for every MOS: as = ad = W x 0.34u, ps = pd = 2 (W + 0.34u).
* CMC is the gate of a diode a tenth the size of one sink, fed with 1 uA at
* balance, so the sinks' zero-error current tracks the 10 uA sources and the
* loop needs no integrator. R_DEG (ldeg, its length) sets the gain from the
* sense node to the sinks, and so each loop's unity-gain frequency.

.subckt cmfb VDDA VSS OUTP OUTN VCM CMC EN VBN ldeg=58u

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
* minimum-size logic, no static current
XINVP enb EN VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XINVN enb EN VSS  VSS  sg13_hv_nmos w=0.5u l=0.5u as=0.17p  ad=0.17p  ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Sense resistors
* ----------------------------------------------------------------------------
* 1.8 Mohm per side at typical (4 x 139u of rhigh) keeps the differential
* loss under 0.2% of Gm at fast_hot, where rhigh is lowest.
XRSP1 OUTP sp1  VSS rhigh w=0.5u l=139u b=0
XRSP2 sp1  sp2  VSS rhigh w=0.5u l=139u b=0
XRSP3 sp2  sp3  VSS rhigh w=0.5u l=139u b=0
XRSP4 sp3  sense VSS rhigh w=0.5u l=139u b=0
XRSN1 OUTN sn1  VSS rhigh w=0.5u l=139u b=0
XRSN2 sn1  sn2  VSS rhigh w=0.5u l=139u b=0
XRSN3 sn2  sn3  VSS rhigh w=0.5u l=139u b=0
XRSN4 sn3  sense VSS rhigh w=0.5u l=139u b=0
* 50 fF bypasses the lines' own capacitance, which would otherwise put the
* sense pole near 3 MHz. It adds 25 fF across OUTP and OUTN.
XCFP  OUTP sense cap_cmim w=5.77u l=5.77u
XCFN  OUTN sense cap_cmim w=5.77u l=5.77u

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* 4 uA from VBN. The width is 1.5u, not 1.6u, because the drain sits 1.3 V
* above the reference diode's and channel-length modulation adds 6%.
XMNB  vpb VBN VSS  VSS  sg13_hv_nmos w=1.5u l=2u as=0.51p  ad=0.51p  ps=3.68u  pd=3.68u
* PMOS mirrors are built of 1u fingers so the 1 uA output keeps its ratio
XMPB  vpb vpb VDDA VDDA sg13_hv_pmos w=4u   l=4u ng=4 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u

* ----------------------------------------------------------------------------
* Degenerated input pair
* ----------------------------------------------------------------------------
* split tail of 2 x 8 uA
XMT1  s1  vpb VDDA VDDA sg13_hv_pmos w=8u   l=4u ng=8 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
XMT2  s2  vpb VDDA VDDA sg13_hv_pmos w=8u   l=4u ng=8 as=2.72p  ad=2.72p  ps=16.68u pd=16.68u
* bulk on source to keep the pair's sources low at VCM = 1.0 V
XM1   d1  sense s1  s1  sg13_hv_pmos w=4u   l=1u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XM2   CMC VCM   s2  s2  sg13_hv_pmos w=4u   l=1u as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* R_DEG 190 kohm at 58u, about 9 uS for the pair
XRDEG s1  s2  VSS rhigh w=0.5u l={ldeg} b=0

* ----------------------------------------------------------------------------
* Start-up boost
* ----------------------------------------------------------------------------
* Off at balance because its bulk is on VDDA. Once the node rises a few
* hundred mV it takes the whole of s1's tail, so the sinks reach 170 uA
* long before R_DEG alone would let them.
XMB   CMC VCM   s1  VDDA sg13_hv_pmos w=1u   l=2u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------------
* NMOS mirror at the sinks' current density
XMN1  d1  d1  VSS  VSS  sg13_hv_nmos w=6.4u l=4u as=2.176p ad=2.176p ps=13.48u pd=13.48u
XMN1M CMC d1  VSS  VSS  sg13_hv_nmos w=6.4u l=4u as=2.176p ad=2.176p ps=13.48u pd=13.48u
* 1 uA standing current into the output diode. The diode drop of XMOC
* brings XMO's drain near its reference's, which removes 14 mV of offset.
XMO   mo  vpb VDDA VDDA sg13_hv_pmos w=1u   l=4u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMOC  CMC CMC mo   mo   sg13_hv_pmos w=1u   l=2u as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* A tenth of a sink, so 1 uA at balance gives 10 uA per sink and the full
* 17 uA gives 170 uA. It is drawn 0.8u by 4u because a 0.4u device loses a
* quarter of its current to the narrow-width effect.
XMD   CMC CMC VSS  VSS  sg13_hv_nmos w=0.8u l=4u as=0.272p ad=0.272p ps=2.28u  pd=2.28u

* ----------------------------------------------------------------------------
* Power-down switches
* ----------------------------------------------------------------------------
XOFFB vpb EN  VDDA VDDA sg13_hv_pmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XCLC  CMC enb VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
* node clamps, 2u to discharge 7.6 pF well inside a microsecond
XCLP  OUTP enb VSS VSS  sg13_hv_nmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
XCLN  OUTN enb VSS VSS  sg13_hv_nmos w=2u   l=0.5u as=0.68p  ad=0.68p  ps=4.68u pd=4.68u
* keepers for the pair's sources (s2 through R_DEG), its load and the output
* diode's source, which the off tails leave floating
XKS1  s1  enb VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKD1  d1  enb VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XKMO  mo  enb VSS  VSS  sg13_hv_nmos w=1u   l=0.5u as=0.34p  ad=0.34p  ps=2.68u pd=2.68u

.ends cmfb
