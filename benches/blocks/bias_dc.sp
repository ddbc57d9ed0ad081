bias_dc: bias outputs and supply current, active and in power-down
* ============================================================================
* bias_dc.sp    Bias outputs and supply current
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}
Vbias  vb    0     {vdd}

* 10 uA PMOS source with compliance to VDDA, so it stops when IREF opens
IRREF  rref  0     10u
XMRR   rref  rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRO   irs   rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
VIREF  irs   iref  0

VPD    pd    0     0
VTEST  test  0     0
VPRE   pre   0     0
VPRE4  pre4  0     0

XBIAS  vb 0 iref pd test pre vbn vbp vcm vbc vbct vcp vcn pre4 bias

.control
set num_threads=1

* active
op
let vsup = v(vdda)
set vsup = "$&vsup"
echo "vbn = $&v(vbn)"
let a = v(vdda) - v(vbp)
echo "vbp_below_vdda = $&a"
echo "vcm = $&v(vcm)"
let a = v(vdda) - v(vbc)
echo "vbc_below_vdda = $&a"
echo "vcp = $&v(vcp)"
echo "vcn = $&v(vcn)"
let iact = 1e6*(-i(Vbias) + i(VIREF))
echo "idd_active_ua = $&iact"
set iact0 = "$&iact"
let vbc0 = v(vbc)
set vbc0 = "$&vbc0"

* precharge buffer from PRE4 alone
alter VPRE4 dc = $vsup
op
let a = 1e3*(v(vbc) - $vbc0)
echo "vbc_pre4_shift_mv = $&a"
let a = 1e6*(-i(Vbias) + i(VIREF)) - $iact0
echo "idd_pre4_extra_ua = $&a"
alter VPRE4 dc = 0

* test bias, then with the precharge buffer and sink
alter VTEST dc = $vsup
op
let vbct0 = v(vbct)
set vbct0 = "$&vbct0"
let a = v(vdda) - v(vbct)
echo "vbct_below_vdda = $&a"
alter VPRE dc = $vsup
op
let a = 1e3*(v(vbc) - $vbc0)
echo "vbc_pre_shift_mv = $&a"
let a = 1e3*(v(vbct) - $vbct0)
echo "vbct_pre_shift_mv = $&a"
let a = 1e6*(-i(Vbias) + i(VIREF))
echo "idd_pre_test_ua = $&a"

* power-down
alter VPRE dc = 0
alter VTEST dc = 0
alter VPD dc = $vsup
op
let ipd = 1e9*(-i(Vbias) + i(VIREF))
echo "idd_pd_na = $&ipd"
let low  = max(v(vbn), v(vcn))
let high = v(vdda) - min(min(v(vbp), v(vcp)), min(v(vbc), v(vbct)))
let a = 1e3*max(low, high)
echo "pd_rail_err_mv = $&a"
.endc
.end
