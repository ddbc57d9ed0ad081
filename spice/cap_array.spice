* ============================================================================
* cap_array.spice    Trimmed integrating capacitor, two-segment law
* ============================================================================
*
* Each capacitor has its top plate (PLUS) on P or N and its bottom plate
* switched to VSS by an hv NMOS. A per-side cell holds twice the differential
* unit. Cell sides solve 1.5f*s^2 + 160a*s = C (area and the kit's 40 aF/um
* fringe). A group of n equal cells of side s is one cap_cmim of the same area
* and perimeter, w = s*(n + sqrt(n^2 - n)) and l = s*(n - sqrt(n^2 - n)), so
* it tracks n drawn cells at every corner. The fixed part uses the same cell.
*
* An off switch leaves its junctions and wiring in series with its cell, and
* an on switch feeding an off one adds its channel too. The cells are enlarged
* so that every on/off step is exactly its share of the law at typical, and
* the summed off residue is taken from the fixed part. ku, kf0 and kf1 are
* these residual capacitances per unit cell, fitted with cap_array_law.
*
* Switches carry 8u per unit cell (scaled with unit), about 14 ohm for the
* 16.3-unit segment at slow hot. Fractional cells use two series switches of
* 0.456 times that width, so their R*C is twice the unit's and their channel
* residue stays small. The T4 switch sits next to the fractional cell to keep
* the lower half of the law free of that residue.
*
* Diffusions follow the kit's finger rule: ng = 1 gives as = ad = W*0.34u and
* ps = pd = 2(W + 0.34u); even ng puts the drain on the inner strips, with
* ad = W*0.19u and pd = W + ng*0.38u.

.subckt cap_array P N T0 T1 T2 T3 T4 VSS unit=72f fixed=35

* ----------------------------------------------------------------------------
* Residues and cell values
* ----------------------------------------------------------------------------
.param ku     = 0.0340
.param kf0    = 0.0180
.param kf1    = 0.1000
.param cu     = {2*unit}
.param cfr    = {0.456*cu}
.param cus    = {(cu + sqrt(cu*cu + 4*cu*ku*cu))/2}
.param cfs    = {(cfr + sqrt(cfr*cfr + 4*cfr*kf1*cu))/2}
.param rf0    = {cfs*kf0*cu/(cfs + kf0*cu)}
.param gtgt   = {16.3*cu - 15*(cfs - cfr - rf0)}
.param crg    = {16.3*ku*cu}
.param cg     = {(gtgt + sqrt(gtgt*gtgt + 4*gtgt*crg))/2}
.param n4     = {floor(cg/cus - 0.3)}
.param ctr    = {cg - n4*cus}
.param nfix   = {(fixed*cu - 15*(cus - cu) - 15*rf0 - (cg - gtgt))/cus}

* ----------------------------------------------------------------------------
* Cell geometry
* ----------------------------------------------------------------------------
.param ka     = 1.5e-3
.param kp     = 40e-12
.param su     = {(sqrt(16*kp*kp + 4*ka*cus) - 4*kp)/(2*ka)}
.param sx     = {(sqrt(16*kp*kp + 4*ka*cfs) - 4*kp)/(2*ka)}
.param st     = {(sqrt(16*kp*kp + 4*ka*ctr) - 4*kp)/(2*ka)}
.param wfix   = {su*(nfix + sqrt(nfix*nfix - nfix))}
.param lfix   = {su*(nfix - sqrt(nfix*nfix - nfix))}
.param w4     = {su*(n4 + sqrt(n4*n4 - n4))}
.param l4     = {su*(n4 - sqrt(n4*n4 - n4))}
.param wu2    = {su*3.414214}
.param lu2    = {su*0.585786}
.param wf2    = {sx*3.414214}
.param lf2    = {sx*0.585786}
.param wu4    = {su*7.464102}
.param lu4    = {su*0.535898}
.param wf4    = {sx*7.464102}
.param lf4    = {sx*0.535898}
.param wu8    = {su*15.483315}
.param lu8    = {su*0.516685}
.param wf8    = {sx*15.483315}
.param lf8    = {sx*0.516685}

* ----------------------------------------------------------------------------
* Switch widths
* ----------------------------------------------------------------------------
.param wsw    = {8u*unit/72f}
.param wsf    = {0.456*wsw}

* ----------------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------------
XCPFIX P VSS cap_cmim w={wfix} l={lfix}

* bit 0
XCP0 P bp0 cap_cmim w={su} l={su}
XMP0 bp0 T0 VSS VSS sg13_hv_nmos w={wsw} l=0.45u ng=2 as={wsw/2*0.68u} ad={wsw*0.19u} ps={2*(wsw/2*2+0.68u)} pd={wsw+0.76u}
XCPF0 P fp0 cap_cmim w={sx} l={sx}
XMPG0 fp0 T4 gp0 VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
XMPF0 gp0 T0 VSS VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
* wire estimate, 1 fF per cell of bottom-plate route
CP0 bp0 VSS 1f
* wire estimate
CPF0 fp0 VSS 1f

* bit 1
XCP1 P bp1 cap_cmim w={wu2} l={lu2}
XMP1 bp1 T1 VSS VSS sg13_hv_nmos w={2*wsw} l=0.45u ng=2 as={2*wsw/2*0.68u} ad={2*wsw*0.19u} ps={2*(2*wsw/2*2+0.68u)} pd={2*wsw+0.76u}
XCPF1 P fp1 cap_cmim w={wf2} l={lf2}
XMPG1 fp1 T4 gp1 VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
XMPF1 gp1 T1 VSS VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
* wire estimate, 1 fF per cell of bottom-plate route
CP1 bp1 VSS 2f
* wire estimate
CPF1 fp1 VSS 2f

* bit 2
XCP2 P bp2 cap_cmim w={wu4} l={lu4}
XMP2 bp2 T2 VSS VSS sg13_hv_nmos w={4*wsw} l=0.45u ng=4 as={4*wsw/4*1.06u} ad={4*wsw*0.19u} ps={2*(4*wsw/4*3+1.06u)} pd={4*wsw+1.52u}
XCPF2 P fp2 cap_cmim w={wf4} l={lf4}
XMPG2 fp2 T4 gp2 VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
XMPF2 gp2 T2 VSS VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
* wire estimate, 1 fF per cell of bottom-plate route
CP2 bp2 VSS 4f
* wire estimate
CPF2 fp2 VSS 4f

* bit 3
XCP3 P bp3 cap_cmim w={wu8} l={lu8}
XMP3 bp3 T3 VSS VSS sg13_hv_nmos w={8*wsw} l=0.45u ng=8 as={8*wsw/8*1.82u} ad={8*wsw*0.19u} ps={2*(8*wsw/8*5+1.82u)} pd={8*wsw+3.04u}
XCPF3 P fp3 cap_cmim w={wf8} l={lf8}
XMPG3 fp3 T4 gp3 VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
XMPF3 gp3 T3 VSS VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
* wire estimate, 1 fF per cell of bottom-plate route
CP3 bp3 VSS 8f
* wire estimate
CPF3 fp3 VSS 8f

* bit 4
XCP4 P bp4 cap_cmim w={w4} l={l4}
XCPT4 P bp4 cap_cmim w={st} l={st}
XMP4 bp4 T4 VSS VSS sg13_hv_nmos w={16.3*wsw} l=0.45u ng=16 as={16.3*wsw/16*3.34u} ad={16.3*wsw*0.19u} ps={2*(16.3*wsw/16*9+3.34u)} pd={16.3*wsw+6.08u}
* wire estimate
CP4 bp4 VSS 16f

* ----------------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------------
XCNFIX N VSS cap_cmim w={wfix} l={lfix}

* bit 0
XCN0 N bn0 cap_cmim w={su} l={su}
XMN0 bn0 T0 VSS VSS sg13_hv_nmos w={wsw} l=0.45u ng=2 as={wsw/2*0.68u} ad={wsw*0.19u} ps={2*(wsw/2*2+0.68u)} pd={wsw+0.76u}
XCNF0 N fn0 cap_cmim w={sx} l={sx}
XMNG0 fn0 T4 gn0 VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
XMNF0 gn0 T0 VSS VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
* wire estimate, 1 fF per cell of bottom-plate route
CN0 bn0 VSS 1f
* wire estimate
CNF0 fn0 VSS 1f

* bit 1
XCN1 N bn1 cap_cmim w={wu2} l={lu2}
XMN1 bn1 T1 VSS VSS sg13_hv_nmos w={2*wsw} l=0.45u ng=2 as={2*wsw/2*0.68u} ad={2*wsw*0.19u} ps={2*(2*wsw/2*2+0.68u)} pd={2*wsw+0.76u}
XCNF1 N fn1 cap_cmim w={wf2} l={lf2}
XMNG1 fn1 T4 gn1 VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
XMNF1 gn1 T1 VSS VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
* wire estimate, 1 fF per cell of bottom-plate route
CN1 bn1 VSS 2f
* wire estimate
CNF1 fn1 VSS 2f

* bit 2
XCN2 N bn2 cap_cmim w={wu4} l={lu4}
XMN2 bn2 T2 VSS VSS sg13_hv_nmos w={4*wsw} l=0.45u ng=4 as={4*wsw/4*1.06u} ad={4*wsw*0.19u} ps={2*(4*wsw/4*3+1.06u)} pd={4*wsw+1.52u}
XCNF2 N fn2 cap_cmim w={wf4} l={lf4}
XMNG2 fn2 T4 gn2 VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
XMNF2 gn2 T2 VSS VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
* wire estimate, 1 fF per cell of bottom-plate route
CN2 bn2 VSS 4f
* wire estimate
CNF2 fn2 VSS 4f

* bit 3
XCN3 N bn3 cap_cmim w={wu8} l={lu8}
XMN3 bn3 T3 VSS VSS sg13_hv_nmos w={8*wsw} l=0.45u ng=8 as={8*wsw/8*1.82u} ad={8*wsw*0.19u} ps={2*(8*wsw/8*5+1.82u)} pd={8*wsw+3.04u}
XCNF3 N fn3 cap_cmim w={wf8} l={lf8}
XMNG3 fn3 T4 gn3 VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
XMNF3 gn3 T3 VSS VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
* wire estimate, 1 fF per cell of bottom-plate route
CN3 bn3 VSS 8f
* wire estimate
CNF3 fn3 VSS 8f

* bit 4
XCN4 N bn4 cap_cmim w={w4} l={l4}
XCNT4 N bn4 cap_cmim w={st} l={st}
XMN4 bn4 T4 VSS VSS sg13_hv_nmos w={16.3*wsw} l=0.45u ng=16 as={16.3*wsw/16*3.34u} ad={16.3*wsw*0.19u} ps={2*(16.3*wsw/16*9+3.34u)} pd={16.3*wsw+6.08u}
* wire estimate
CN4 bn4 VSS 16f

.ends cap_array
