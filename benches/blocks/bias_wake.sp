bias_wake: settling of the bias outputs after PD falls
* ============================================================================
* bias_wake.sp    Bias settling after PD falls
* ============================================================================

.param tpd  = 0.2u
.param tpre = 1.1u

* ----------------------------------------------------------------------------
* Supplies, reference and controls
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}

* 10 uA PMOS source with compliance to VDDA
IRREF  rref  0     10u
XMRR   rref  rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMRO   iref  rref  vdda  vdda  sg13_hv_pmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* PD falls at tpd, PRE is high from then for tpre, the enables follow PD
VPD    pd    0     pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
VEN    en    0     pwl(0 0 {tpd} 0 {tpd+1n} {vdd})
VPRE   pre   0     pwl(0 0 {tpd} 0 {tpd+1n} {vdd} {tpd+tpre} {vdd} {tpd+tpre+1n} 0)
VTEST  test  0     0

XBIAS  vdda 0 iref pd test pre vbn vbp vcm vbc vbct vcp vcn 0 bias

* ----------------------------------------------------------------------------
* Load, four cells with six pairs enabled as in normal mode
* ----------------------------------------------------------------------------
* The enabled pairs read integrator nodes held at 1.0 V, the disabled ones and
* their coupling inputs sit on VCM as in the filter.
GCMC   0     cmc   en    0     3u
XMCMC  cmc   cmc   0     0     sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
VNODE  node  0     1.0

XG1 vdda 0 node node node node node node cmc vbc en en pre node node vcp vcn vbp 0 gm_cell
XG2 vdda 0 node node node node node node cmc vbc en en pre node node vcp vcn vbp 0 gm_cell
XG3 vdda 0 node node vcm  vcm  node node cmc vbc en 0  pre vcm  vcm  vcp vcn vbp 0 gm_cell
XG4 vdda 0 vcm  vcm  node node node node cmc vbc 0  en pre node node vcp vcn vbp 0 gm_cell

.control
set num_threads=1
tran 2n 4u 0 5n
let vsup = v(vdda)[0]
set vsup = "$&vsup"

* settling after PD falls, to within 2 mV of the value when PRE ends
let tend = 0.2e-6 + 1.1e-6
let n = length(time)
let idx = vector(n)
let inpre = (time gt 0.2e-6) * (time lt tend)
let kend = vecmax((time lt tend)*idx)
let names = 0
foreach name vbn vbp vcm vbc vcp vcn
  let x = v({$name})
  let err = abs(x - x[kend])*inpre
  let last = vecmax((err gt 2e-3)*idx)
  let ts = 1e6*(time[last] - 0.2e-6)
  echo "settle_{$name}_us = $&ts"
end

* coupled gate against VBC when PRE ends, and long after
let a = 1e3*(v(xg2.xap.gc)[kend] - v(vbc)[kend])
echo "gate_err_pre_end_mv = $&a"
let a = 1e3*(v(xg2.xap.gc)[n-1] - v(vbc)[n-1])
echo "gate_err_final_mv = $&a"
let a = 1e3*(v(vbc)[n-1] - v(vbc)[kend])
echo "vbc_drift_after_pre_mv = $&a"
.endc
.end
