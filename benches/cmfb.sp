* cmfb.sp    Common-mode loop gain of the N1, BP and LP nodes

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* Each node's loop is built here from the product blocks, wired as in
* sitka_lpf and biquad, because the CMC nets are inside those parents. A
* Tian probe sits in each CMC wire (x on the amplifier side) and the loop
* gain comes from one voltage and one current injection. Inputs that come
* from other nodes are held at 1.0 V by the bench, and the gate loads of
* the next cells are left to the wire estimates. The reference pins never
* open here, so their bench sources need no compliance clamp. With ramp = 1
* the supplies rise from zero and PRE stores the coupled gates, as in a
* wake-up; the loop gains are taken with ramp = 0 from the end of that run.
* PREN holds N1, BP and LP at VCM until 0.5 us before PRE ends, as in the
* filter. Left free, LP's common-mode error was stored on G4's B pair, whose
* coupling plates sit on LP, and at slow_cold R_B C_C had not removed it when
* the hints were taken, so the awake point did not converge.

.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0
.param vinj=1 iinj=0 tramp=0.5u

VDDA vdda 0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
VPDB pdb  0 pwl(0 {vdd*(1-ramp)} {tramp} {vdd})
VPRE pre  0 pwl(0 0 {tramp} {vdd*ramp} 1.5u {vdd*ramp} 1.501u 0)
VPREN pren 0 pwl(0 0 {tramp} {vdd*ramp} 1.0u {vdd*ramp} 1.001u 0)
VOFF off  0 0
VT0 t0 0 {vdd*bit0}
VT1 t1 0 {vdd*bit1}
VT2 t2 0 {vdd*bit2}
VT3 t3 0 {vdd*bit3}
VT4 t4 0 {vdd*bit4}
VREST rest 0 pwl(0 {1.0*(1-ramp)} {tramp} 1.0)

* ----------------------------------------------------------------------------
* N1 loop: G1 with C1
* ----------------------------------------------------------------------------
IREF1 vdda iref1 10u
XB1 vdda 0 iref1 off off pre vbn1 vbp1 vcm1 vbc1 vbct1 vcp1 vcn1 off bias
VINP1 inp1 0 pwl(0 {0.6*(1-ramp)} {tramp} 0.6)
XG1 vdda 0 inp1 inp1 n1p n1n n1p n1n y1 vbc1 pdb pdb pre n1p n1n vcp1 vcn1 vbp1 off gm_cell
XCM1 vdda 0 n1p n1n vcm1 x1 pdb vbn1 cmfb
XC1 n1p n1n t0 t1 t2 t3 t4 0 cap_array unit=72f fixed=35
CW1P n1p 0 80f
CW1N n1n 0 80f
XPN1P n1p pren vcm1 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPN1N n1n pren vcm1 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VPROBE1 x1 y1 dc 0 ac {vinj}
IINJ1 0 x1 dc 0 ac {iinj}

* ----------------------------------------------------------------------------
* BP loop: G2 with C2 and the kick capacitor
* ----------------------------------------------------------------------------
IREF2 vdda iref2 10u
XB2 vdda 0 iref2 off off pre vbn2 vbp2 vcm2 vbc2 vbct2 vcp2 vcn2 off bias
XG2 vdda 0 rest rest rest rest bpp bpn y2 vbc2 pdb pdb pre rest rest vcp2 vcn2 vbp2 off gm_cell
XCM2 vdda 0 bpp bpn vcm2 x2 pdb vbn2 cmfb
XC2 bpp bpn t0 t1 t2 t3 t4 0 cap_array unit=64f fixed=35
XCK bpp off cap_cmim w=3.65u l=3.65u
CW2P bpp 0 80f
CW2N bpn 0 80f
XPBPP bpp pren vcm2 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPBPN bpn pren vcm2 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VPROBE2 x2 y2 dc 0 ac {vinj}
IINJ2 0 x2 dc 0 ac {iinj}

* ----------------------------------------------------------------------------
* LP loop: G3 and G4 with C3, the comparator and the output load
* ----------------------------------------------------------------------------
IREF3 vdda iref3 10u
XB3 vdda 0 iref3 off off pre vbn3 vbp3 vcm3 vbc3 vbct3 vcp3 vcn3 off bias
XG3 vdda 0 rest rest vcm3 vcm3 lpp lpn y3 vbc3 pdb off pre vcm3 vcm3 vcp3 vcn3 vbp3 off gm_cell
XG4 vdda 0 vcm3 vcm3 lpp lpn lpp lpn y3 vbc3 off pdb pre lpp lpn vcp3 vcn3 vbp3 off gm_cell
XCM3 vdda 0 lpp lpn vcm3 x3 pdb vbn3 cmfb
XC3 lpp lpn t0 t1 t2 t3 t4 0 cap_array unit=80f fixed=28
XCMP vdda vddd 0 lpp lpn off comp vbn3 comparator
VDDD vddd 0 pwl(0 {vddd*(1-ramp)} {tramp} {vddd})
CLP lpp 0 1p
CLN lpn 0 1p
RLP lpp rest 20k
RLN lpn rest 20k
CW3P lpp 0 90f
CW3N lpn 0 90f
XPLPP lpp pren vcm3 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPLPN lpn pren vcm3 0 sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VPROBE3 x3 y3 dc 0 ac {vinj}
IINJ3 0 x3 dc 0 ac {iinj}


.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_n1 = (v(n1p) + v(n1n))/2
let cm_bp = (v(bpp) + v(bpn))/2
let cm_lp = (v(lpp) + v(lpn))/2
echo "cm_n1_v = $&cm_n1"
echo "cm_bp_v = $&cm_bp"
echo "cm_lp_v = $&cm_lp"
ac dec 40 1k 2g
wrdata cmfb_n1_v.txt v(x1) i(vprobe1)
wrdata cmfb_bp_v.txt v(x2) i(vprobe2)
wrdata cmfb_lp_v.txt v(x3) i(vprobe3)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 2g
wrdata cmfb_n1_i.txt v(x1) i(vprobe1)
wrdata cmfb_bp_i.txt v(x2) i(vprobe2)
wrdata cmfb_lp_i.txt v(x3) i(vprobe3)
.endc
.end
