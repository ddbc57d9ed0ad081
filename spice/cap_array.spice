* ============================================================================
* cap_array.spice    Trimmed integrating capacitor, two-segment law
* ============================================================================
*
* Each capacitor has its top plate (PLUS) on P or N and its bottom plate
* switched to VSS by an hv NMOS. A per-side cell holds twice the differential
* unit. Every drawn cell is its own cap_cmim instance, so the schematic lists
* exactly the cells of the layout and each cell has its own mismatch draw.
* Cell sides solve 1.5f*s^2 + 160a*s = C (area and the kit's 40 aF/um fringe).
*
* An off switch leaves its junctions and wiring in series with its cell, and
* an on switch feeding an off one adds its channel too. The cells are enlarged
* so that every on/off step is exactly its share of the law at typical, and
* the summed off residue is taken from the fixed part. ku, kf0 and kf1 are
* these residual capacitances per unit cell, fitted with cap_array_law.
* A drawn array adds wiring to every bottom plate, and that residue is not in
* proportion to the bit. wu0 to wu4 (unit cells) and wf0 to wf3 (fractional
* cells, both switch states) add it per unit cell and bit, fitted on the
* extracted array. They are zero in a schematic.
*
* Bit 4 is 15 unit cells and one trim cell, and the fixed part is 36 equal
* cells whose size follows the parameter fixed. Neither count depends on unit
* or fixed, so both parameters can be changed without redrawing the array.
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

.subckt cap_array P N T0 T1 T2 T3 T4 VSS unit=72f fixed=35 ku=0.0263 kf0=0.0116 kf1=0.0921
+ wu0=0 wu1=0 wu2=0 wu3=0 wu4=0 wf0=0 wf1=0 wf2=0 wf3=0

* ----------------------------------------------------------------------------
* Cell values
* ----------------------------------------------------------------------------
.param cu     = {2*unit}
.param cfr    = {0.456*cu}
.param cus0   = {(cu + sqrt(cu*cu + 4*cu*(ku + wu0)*cu))/2}
.param cus1   = {(cu + sqrt(cu*cu + 4*cu*(ku + wu1)*cu))/2}
.param cus2   = {(cu + sqrt(cu*cu + 4*cu*(ku + wu2)*cu))/2}
.param cus3   = {(cu + sqrt(cu*cu + 4*cu*(ku + wu3)*cu))/2}
.param cus4   = {(cu + sqrt(cu*cu + 4*cu*(ku + wu4)*cu))/2}
.param cfs0   = {(cfr + sqrt(cfr*cfr + 4*cfr*(kf1 + wf0)*cu))/2}
.param cfs1   = {(cfr + sqrt(cfr*cfr + 4*cfr*(kf1 + wf1)*cu))/2}
.param cfs2   = {(cfr + sqrt(cfr*cfr + 4*cfr*(kf1 + wf2)*cu))/2}
.param cfs3   = {(cfr + sqrt(cfr*cfr + 4*cfr*(kf1 + wf3)*cu))/2}
.param rf00   = {cfs0*(kf0 + wf0)*cu/(cfs0 + (kf0 + wf0)*cu)}
.param rf01   = {cfs1*(kf0 + wf1)*cu/(cfs1 + (kf0 + wf1)*cu)}
.param rf02   = {cfs2*(kf0 + wf2)*cu/(cfs2 + (kf0 + wf2)*cu)}
.param rf03   = {cfs3*(kf0 + wf3)*cu/(cfs3 + (kf0 + wf3)*cu)}
.param fsw    = {(cfs0 - cfr - rf00) + 2*(cfs1 - cfr - rf01) + 4*(cfs2 - cfr - rf02) + 8*(cfs3 - cfr - rf03)}
.param gtgt   = {16.3*cu - fsw}
.param crg    = {16.3*(ku + wu4)*cu}
.param cg     = {(gtgt + sqrt(gtgt*gtgt + 4*gtgt*crg))/2}
.param ctr    = {cg - 15*cus4}
.param uoff   = {(cus0 - cu) + 2*(cus1 - cu) + 4*(cus2 - cu) + 8*(cus3 - cu)}
.param foff   = {rf00 + 2*rf01 + 4*rf02 + 8*rf03}
.param cfx    = {(fixed*cu - uoff - foff - (cg - gtgt))/36}

* ----------------------------------------------------------------------------
* Cell geometry
* ----------------------------------------------------------------------------
.param ka     = 1.5e-3
.param kp     = 40e-12
.param su0    = {(sqrt(16*kp*kp + 4*ka*cus0) - 4*kp)/(2*ka)}
.param su1    = {(sqrt(16*kp*kp + 4*ka*cus1) - 4*kp)/(2*ka)}
.param su2    = {(sqrt(16*kp*kp + 4*ka*cus2) - 4*kp)/(2*ka)}
.param su3    = {(sqrt(16*kp*kp + 4*ka*cus3) - 4*kp)/(2*ka)}
.param su4    = {(sqrt(16*kp*kp + 4*ka*cus4) - 4*kp)/(2*ka)}
.param sx0    = {(sqrt(16*kp*kp + 4*ka*cfs0) - 4*kp)/(2*ka)}
.param sx1    = {(sqrt(16*kp*kp + 4*ka*cfs1) - 4*kp)/(2*ka)}
.param sx2    = {(sqrt(16*kp*kp + 4*ka*cfs2) - 4*kp)/(2*ka)}
.param sx3    = {(sqrt(16*kp*kp + 4*ka*cfs3) - 4*kp)/(2*ka)}
.param st     = {(sqrt(16*kp*kp + 4*ka*ctr) - 4*kp)/(2*ka)}
.param sfx    = {(sqrt(16*kp*kp + 4*ka*cfx) - 4*kp)/(2*ka)}

* ----------------------------------------------------------------------------
* Switch widths
* ----------------------------------------------------------------------------
.param wsw    = {8u*unit/72f}
.param wsf    = {0.456*wsw}

* ----------------------------------------------------------------------------
* P side
* ----------------------------------------------------------------------------
* fixed part
XCPX1 P VSS cap_cmim w={sfx} l={sfx}
XCPX2 P VSS cap_cmim w={sfx} l={sfx}
XCPX3 P VSS cap_cmim w={sfx} l={sfx}
XCPX4 P VSS cap_cmim w={sfx} l={sfx}
XCPX5 P VSS cap_cmim w={sfx} l={sfx}
XCPX6 P VSS cap_cmim w={sfx} l={sfx}
XCPX7 P VSS cap_cmim w={sfx} l={sfx}
XCPX8 P VSS cap_cmim w={sfx} l={sfx}
XCPX9 P VSS cap_cmim w={sfx} l={sfx}
XCPX10 P VSS cap_cmim w={sfx} l={sfx}
XCPX11 P VSS cap_cmim w={sfx} l={sfx}
XCPX12 P VSS cap_cmim w={sfx} l={sfx}
XCPX13 P VSS cap_cmim w={sfx} l={sfx}
XCPX14 P VSS cap_cmim w={sfx} l={sfx}
XCPX15 P VSS cap_cmim w={sfx} l={sfx}
XCPX16 P VSS cap_cmim w={sfx} l={sfx}
XCPX17 P VSS cap_cmim w={sfx} l={sfx}
XCPX18 P VSS cap_cmim w={sfx} l={sfx}
XCPX19 P VSS cap_cmim w={sfx} l={sfx}
XCPX20 P VSS cap_cmim w={sfx} l={sfx}
XCPX21 P VSS cap_cmim w={sfx} l={sfx}
XCPX22 P VSS cap_cmim w={sfx} l={sfx}
XCPX23 P VSS cap_cmim w={sfx} l={sfx}
XCPX24 P VSS cap_cmim w={sfx} l={sfx}
XCPX25 P VSS cap_cmim w={sfx} l={sfx}
XCPX26 P VSS cap_cmim w={sfx} l={sfx}
XCPX27 P VSS cap_cmim w={sfx} l={sfx}
XCPX28 P VSS cap_cmim w={sfx} l={sfx}
XCPX29 P VSS cap_cmim w={sfx} l={sfx}
XCPX30 P VSS cap_cmim w={sfx} l={sfx}
XCPX31 P VSS cap_cmim w={sfx} l={sfx}
XCPX32 P VSS cap_cmim w={sfx} l={sfx}
XCPX33 P VSS cap_cmim w={sfx} l={sfx}
XCPX34 P VSS cap_cmim w={sfx} l={sfx}
XCPX35 P VSS cap_cmim w={sfx} l={sfx}
XCPX36 P VSS cap_cmim w={sfx} l={sfx}

* bit 0
XCP0U1 P bp0 cap_cmim w={su0} l={su0}
XMP0 bp0 T0 VSS VSS sg13_hv_nmos w={wsw} l=0.45u ng=2 as={wsw/2*0.68u} ad={wsw*0.19u} ps={2*(wsw/2*2+0.68u)} pd={wsw+0.76u}
XCP0F1 P fp0 cap_cmim w={sx0} l={sx0}
XMPG0 fp0 T4 gp0 VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
XMPF0 gp0 T0 VSS VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}

* bit 1
XCP1U1 P bp1 cap_cmim w={su1} l={su1}
XCP1U2 P bp1 cap_cmim w={su1} l={su1}
XMP1 bp1 T1 VSS VSS sg13_hv_nmos w={2*wsw} l=0.45u ng=2 as={2*wsw/2*0.68u} ad={2*wsw*0.19u} ps={2*(2*wsw/2*2+0.68u)} pd={2*wsw+0.76u}
XCP1F1 P fp1 cap_cmim w={sx1} l={sx1}
XCP1F2 P fp1 cap_cmim w={sx1} l={sx1}
XMPG1 fp1 T4 gp1 VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
XMPF1 gp1 T1 VSS VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}

* bit 2
XCP2U1 P bp2 cap_cmim w={su2} l={su2}
XCP2U2 P bp2 cap_cmim w={su2} l={su2}
XCP2U3 P bp2 cap_cmim w={su2} l={su2}
XCP2U4 P bp2 cap_cmim w={su2} l={su2}
XMP2 bp2 T2 VSS VSS sg13_hv_nmos w={4*wsw} l=0.45u ng=4 as={4*wsw/4*1.06u} ad={4*wsw*0.19u} ps={2*(4*wsw/4*3+1.06u)} pd={4*wsw+1.52u}
XCP2F1 P fp2 cap_cmim w={sx2} l={sx2}
XCP2F2 P fp2 cap_cmim w={sx2} l={sx2}
XCP2F3 P fp2 cap_cmim w={sx2} l={sx2}
XCP2F4 P fp2 cap_cmim w={sx2} l={sx2}
XMPG2 fp2 T4 gp2 VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
XMPF2 gp2 T2 VSS VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}

* bit 3
XCP3U1 P bp3 cap_cmim w={su3} l={su3}
XCP3U2 P bp3 cap_cmim w={su3} l={su3}
XCP3U3 P bp3 cap_cmim w={su3} l={su3}
XCP3U4 P bp3 cap_cmim w={su3} l={su3}
XCP3U5 P bp3 cap_cmim w={su3} l={su3}
XCP3U6 P bp3 cap_cmim w={su3} l={su3}
XCP3U7 P bp3 cap_cmim w={su3} l={su3}
XCP3U8 P bp3 cap_cmim w={su3} l={su3}
XMP3 bp3 T3 VSS VSS sg13_hv_nmos w={8*wsw} l=0.45u ng=8 as={8*wsw/8*1.82u} ad={8*wsw*0.19u} ps={2*(8*wsw/8*5+1.82u)} pd={8*wsw+3.04u}
XCP3F1 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F2 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F3 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F4 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F5 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F6 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F7 P fp3 cap_cmim w={sx3} l={sx3}
XCP3F8 P fp3 cap_cmim w={sx3} l={sx3}
XMPG3 fp3 T4 gp3 VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
XMPF3 gp3 T3 VSS VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}

* bit 4, fifteen units and a trim cell
XCP4U1 P bp4 cap_cmim w={su4} l={su4}
XCP4U2 P bp4 cap_cmim w={su4} l={su4}
XCP4U3 P bp4 cap_cmim w={su4} l={su4}
XCP4U4 P bp4 cap_cmim w={su4} l={su4}
XCP4U5 P bp4 cap_cmim w={su4} l={su4}
XCP4U6 P bp4 cap_cmim w={su4} l={su4}
XCP4U7 P bp4 cap_cmim w={su4} l={su4}
XCP4U8 P bp4 cap_cmim w={su4} l={su4}
XCP4U9 P bp4 cap_cmim w={su4} l={su4}
XCP4U10 P bp4 cap_cmim w={su4} l={su4}
XCP4U11 P bp4 cap_cmim w={su4} l={su4}
XCP4U12 P bp4 cap_cmim w={su4} l={su4}
XCP4U13 P bp4 cap_cmim w={su4} l={su4}
XCP4U14 P bp4 cap_cmim w={su4} l={su4}
XCP4U15 P bp4 cap_cmim w={su4} l={su4}
XCP4T P bp4 cap_cmim w={st} l={st}
XMP4 bp4 T4 VSS VSS sg13_hv_nmos w={16.3*wsw} l=0.45u ng=16 as={16.3*wsw/16*3.34u} ad={16.3*wsw*0.19u} ps={2*(16.3*wsw/16*9+3.34u)} pd={16.3*wsw+6.08u}

* ----------------------------------------------------------------------------
* N side
* ----------------------------------------------------------------------------
* fixed part
XCNX1 N VSS cap_cmim w={sfx} l={sfx}
XCNX2 N VSS cap_cmim w={sfx} l={sfx}
XCNX3 N VSS cap_cmim w={sfx} l={sfx}
XCNX4 N VSS cap_cmim w={sfx} l={sfx}
XCNX5 N VSS cap_cmim w={sfx} l={sfx}
XCNX6 N VSS cap_cmim w={sfx} l={sfx}
XCNX7 N VSS cap_cmim w={sfx} l={sfx}
XCNX8 N VSS cap_cmim w={sfx} l={sfx}
XCNX9 N VSS cap_cmim w={sfx} l={sfx}
XCNX10 N VSS cap_cmim w={sfx} l={sfx}
XCNX11 N VSS cap_cmim w={sfx} l={sfx}
XCNX12 N VSS cap_cmim w={sfx} l={sfx}
XCNX13 N VSS cap_cmim w={sfx} l={sfx}
XCNX14 N VSS cap_cmim w={sfx} l={sfx}
XCNX15 N VSS cap_cmim w={sfx} l={sfx}
XCNX16 N VSS cap_cmim w={sfx} l={sfx}
XCNX17 N VSS cap_cmim w={sfx} l={sfx}
XCNX18 N VSS cap_cmim w={sfx} l={sfx}
XCNX19 N VSS cap_cmim w={sfx} l={sfx}
XCNX20 N VSS cap_cmim w={sfx} l={sfx}
XCNX21 N VSS cap_cmim w={sfx} l={sfx}
XCNX22 N VSS cap_cmim w={sfx} l={sfx}
XCNX23 N VSS cap_cmim w={sfx} l={sfx}
XCNX24 N VSS cap_cmim w={sfx} l={sfx}
XCNX25 N VSS cap_cmim w={sfx} l={sfx}
XCNX26 N VSS cap_cmim w={sfx} l={sfx}
XCNX27 N VSS cap_cmim w={sfx} l={sfx}
XCNX28 N VSS cap_cmim w={sfx} l={sfx}
XCNX29 N VSS cap_cmim w={sfx} l={sfx}
XCNX30 N VSS cap_cmim w={sfx} l={sfx}
XCNX31 N VSS cap_cmim w={sfx} l={sfx}
XCNX32 N VSS cap_cmim w={sfx} l={sfx}
XCNX33 N VSS cap_cmim w={sfx} l={sfx}
XCNX34 N VSS cap_cmim w={sfx} l={sfx}
XCNX35 N VSS cap_cmim w={sfx} l={sfx}
XCNX36 N VSS cap_cmim w={sfx} l={sfx}

* bit 0
XCN0U1 N bn0 cap_cmim w={su0} l={su0}
XMN0 bn0 T0 VSS VSS sg13_hv_nmos w={wsw} l=0.45u ng=2 as={wsw/2*0.68u} ad={wsw*0.19u} ps={2*(wsw/2*2+0.68u)} pd={wsw+0.76u}
XCN0F1 N fn0 cap_cmim w={sx0} l={sx0}
XMNG0 fn0 T4 gn0 VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}
XMNF0 gn0 T0 VSS VSS sg13_hv_nmos w={wsf} l=0.45u ng=2 as={wsf/2*0.68u} ad={wsf*0.19u} ps={2*(wsf/2*2+0.68u)} pd={wsf+0.76u}

* bit 1
XCN1U1 N bn1 cap_cmim w={su1} l={su1}
XCN1U2 N bn1 cap_cmim w={su1} l={su1}
XMN1 bn1 T1 VSS VSS sg13_hv_nmos w={2*wsw} l=0.45u ng=2 as={2*wsw/2*0.68u} ad={2*wsw*0.19u} ps={2*(2*wsw/2*2+0.68u)} pd={2*wsw+0.76u}
XCN1F1 N fn1 cap_cmim w={sx1} l={sx1}
XCN1F2 N fn1 cap_cmim w={sx1} l={sx1}
XMNG1 fn1 T4 gn1 VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}
XMNF1 gn1 T1 VSS VSS sg13_hv_nmos w={2*wsf} l=0.45u ng=2 as={2*wsf/2*0.68u} ad={2*wsf*0.19u} ps={2*(2*wsf/2*2+0.68u)} pd={2*wsf+0.76u}

* bit 2
XCN2U1 N bn2 cap_cmim w={su2} l={su2}
XCN2U2 N bn2 cap_cmim w={su2} l={su2}
XCN2U3 N bn2 cap_cmim w={su2} l={su2}
XCN2U4 N bn2 cap_cmim w={su2} l={su2}
XMN2 bn2 T2 VSS VSS sg13_hv_nmos w={4*wsw} l=0.45u ng=4 as={4*wsw/4*1.06u} ad={4*wsw*0.19u} ps={2*(4*wsw/4*3+1.06u)} pd={4*wsw+1.52u}
XCN2F1 N fn2 cap_cmim w={sx2} l={sx2}
XCN2F2 N fn2 cap_cmim w={sx2} l={sx2}
XCN2F3 N fn2 cap_cmim w={sx2} l={sx2}
XCN2F4 N fn2 cap_cmim w={sx2} l={sx2}
XMNG2 fn2 T4 gn2 VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}
XMNF2 gn2 T2 VSS VSS sg13_hv_nmos w={4*wsf} l=0.45u ng=4 as={4*wsf/4*1.06u} ad={4*wsf*0.19u} ps={2*(4*wsf/4*3+1.06u)} pd={4*wsf+1.52u}

* bit 3
XCN3U1 N bn3 cap_cmim w={su3} l={su3}
XCN3U2 N bn3 cap_cmim w={su3} l={su3}
XCN3U3 N bn3 cap_cmim w={su3} l={su3}
XCN3U4 N bn3 cap_cmim w={su3} l={su3}
XCN3U5 N bn3 cap_cmim w={su3} l={su3}
XCN3U6 N bn3 cap_cmim w={su3} l={su3}
XCN3U7 N bn3 cap_cmim w={su3} l={su3}
XCN3U8 N bn3 cap_cmim w={su3} l={su3}
XMN3 bn3 T3 VSS VSS sg13_hv_nmos w={8*wsw} l=0.45u ng=8 as={8*wsw/8*1.82u} ad={8*wsw*0.19u} ps={2*(8*wsw/8*5+1.82u)} pd={8*wsw+3.04u}
XCN3F1 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F2 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F3 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F4 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F5 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F6 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F7 N fn3 cap_cmim w={sx3} l={sx3}
XCN3F8 N fn3 cap_cmim w={sx3} l={sx3}
XMNG3 fn3 T4 gn3 VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}
XMNF3 gn3 T3 VSS VSS sg13_hv_nmos w={8*wsf} l=0.45u ng=8 as={8*wsf/8*1.82u} ad={8*wsf*0.19u} ps={2*(8*wsf/8*5+1.82u)} pd={8*wsf+3.04u}

* bit 4, fifteen units and a trim cell
XCN4U1 N bn4 cap_cmim w={su4} l={su4}
XCN4U2 N bn4 cap_cmim w={su4} l={su4}
XCN4U3 N bn4 cap_cmim w={su4} l={su4}
XCN4U4 N bn4 cap_cmim w={su4} l={su4}
XCN4U5 N bn4 cap_cmim w={su4} l={su4}
XCN4U6 N bn4 cap_cmim w={su4} l={su4}
XCN4U7 N bn4 cap_cmim w={su4} l={su4}
XCN4U8 N bn4 cap_cmim w={su4} l={su4}
XCN4U9 N bn4 cap_cmim w={su4} l={su4}
XCN4U10 N bn4 cap_cmim w={su4} l={su4}
XCN4U11 N bn4 cap_cmim w={su4} l={su4}
XCN4U12 N bn4 cap_cmim w={su4} l={su4}
XCN4U13 N bn4 cap_cmim w={su4} l={su4}
XCN4U14 N bn4 cap_cmim w={su4} l={su4}
XCN4U15 N bn4 cap_cmim w={su4} l={su4}
XCN4T N bn4 cap_cmim w={st} l={st}
XMN4 bn4 T4 VSS VSS sg13_hv_nmos w={16.3*wsw} l=0.45u ng=16 as={16.3*wsw/16*3.34u} ad={16.3*wsw*0.19u} ps={2*(16.3*wsw/16*9+3.34u)} pd={16.3*wsw+6.08u}

.ends cap_array
