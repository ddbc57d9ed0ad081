limiter_dc: limiter current against the LP differential voltage, on and off
* ============================================================================
* limiter_dc.sp    Limiter current against LP swing
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies, reference and bias
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}

* 10 uA PMOS source with compliance to VDDA
IRREF  rref  0     10u
XMRR   rref  rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRO   iref  rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

VPD    pd    0     0
VPDB   pdb   0     {vdd}
VTEST  test  0     {vdd}
VPRE   pre   0     0
VPRE4  pre4  0     0

XBIAS  vdda 0 iref pd test pre vbn vbp vcm vbc vbct vcp vcn pre4 bias

* ----------------------------------------------------------------------------
* LP drive
* ----------------------------------------------------------------------------
* LP+ and LP- sit symmetrically about VCM, as the CMFB holds them.
VDIFF  vd    0     0
ELPP   lpd   0     vol='v(vcm) + 0.5*v(vd)'
ELPN   lnd   0     vol='v(vcm) - 0.5*v(vd)'
VIP    lpd   lpp   0
VIN    lnd   lpn   0

XLIM   vdda 0 lpp lpn vcm vbp vbn test pdb limiter

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Test mode
* ----------------------------------------------------------------------------
op
let vcm_test = v(vcm)
set vcm_test = "$&vcm_test"
let gate_mv = 1e3*(v(xlim.gate) - v(vcm))
echo "gate_above_vcm_mv = $&gate_mv"

dc VDIFF -0.4 0.4 0.002
let ilim = 0.5*(i(VIP) - i(VIN))
let g0_us = 1e6*(ilim[201] - ilim[199])/0.004
echo "g0_us = $&g0_us"
meas dc i100 find ilim when vd=0.1
meas dc i200 find ilim when vd=0.2
meas dc i300 find ilim when vd=0.3
let i100_ua = 1e6*i100
let i200_ua = 1e6*i200
let i300_ua = 1e6*i300
echo "i100_ua = $&i100_ua"
echo "i200_ua = $&i200_ua"
echo "i300_ua = $&i300_ua"
wrdata limiter_on.txt ilim

* ----------------------------------------------------------------------------
* Normal mode
* ----------------------------------------------------------------------------
* Off, the limiter must not load LP nor move VCM.
alter VTEST dc = 0
op
let vcm_shift = 1e3*($vcm_test - v(vcm))
echo "vcm_test_shift_mv = $&vcm_shift"
dc VDIFF -0.4 0.4 0.01
let ioff = 0.5*(i(VIP) - i(VIN))
let ioff_na = 1e9*vecmax(abs(ioff))
echo "off_max_na = $&ioff_na"
.endc
.end
