cmfb_startup common-mode recovery from VDDA and wake from power-down
* ============================================================================
* cmfb_startup.sp    Common-mode recovery and wake-up of one node
* ============================================================================
*
* One cell is stood in for per side by its 10 uA source and its sink on CMC,
* with a 140 uA replica source and a 140 uA follower mirror as behavioural
* currents that balance exactly. The follower mirror is starved while its node
* is above 2.0 V, as a follower with its gate on that node would be, so the
* amplifier alone must pull the node down against 140 uA.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VCM  vcm  0 1.0
* bias and enable: on from the start, off from 4 us, on again at 5 us
VEN  en   0 pwl(0 {vdd} 4u {vdd} 4.0005u 0 5u 0 5.0005u {vdd})
VBON bon  0 pwl(0 1 4u 1 4.0005u 0 5u 0 5.2u 1)
GBN  vdda vbn bon 0 10u
XDBN vbn vbn 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
GBP  vbp  0 bon 0 10u
XDBP vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
RBP  vbp vdda 100meg

* ----------------------------------------------------------------------------
* Amplifier
* ----------------------------------------------------------------------------
VDDC vddc 0 {vdd}
XCM  vddc 0 yp yn vcm cmc en vbn cmfb

* ----------------------------------------------------------------------------
* Stand-in cell
* ----------------------------------------------------------------------------
XSP  yp vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XSN  yn vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XKP  yp cmc 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKN  yn cmc 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
BRP  vdda yp i = 140u * v(bon) * tanh((v(vdda) - v(yp))/0.1)
BRN  vdda yn i = 140u * v(bon) * tanh((v(vdda) - v(yn))/0.1)
BFP  yp 0 i = 140u * v(bon) * tanh(v(yp)/0.1) / (1 + exp((v(yp) - 2.0)/0.05))
BFN  yn 0 i = 140u * v(bon) * tanh(v(yn)/0.1) / (1 + exp((v(yn) - 2.0)/0.05))
RO1P yp vcm 330k
RO1N yn vcm 330k
XCP  yp 0 cap_cmim w=67.3u l=67.3u
XCN  yn 0 cap_cmim w=67.3u l=67.3u

.ic v(yp)={vdd} v(yn)={vdd}

.control
set num_threads=1
save yp yn cmc en vddc#branch
tran 2n 8u
let cm = (v(yp) + v(yn))/2


* ----------------------------------------------------------------------------
* Recovery from VDDA
* ----------------------------------------------------------------------------
meas tran cm_final find cm at=3.95u
meas tran cmc_max max v(cmc) from=0 to=3.9u
let err = abs(cm - cm_final)
meas tran t_recover when err=0.01 fall=last from=0 to=3.9u
let recovery_us = t_recover/1e-6
let final_cm_v = cm_final
echo "recovery_us = $&recovery_us"
echo "final_cm_v = $&final_cm_v"
echo "cmc_max_v = $&cmc_max"
meas tran on_iq avg vddc#branch from=3.5u to=3.9u
let supply_ua = -1e6*on_iq
echo "supply_ua = $&supply_ua"

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
meas tran pd_cm find cm at=4.95u
meas tran pd_iq avg vddc#branch from=4.8u to=4.95u
let pd_cm_mv = 1000*pd_cm
let pd_ua = -1e6*pd_iq
echo "pd_cm_mv = $&pd_cm_mv"
echo "pd_supply_ua = $&pd_ua"

* ----------------------------------------------------------------------------
* Wake from power-down
* ----------------------------------------------------------------------------
meas tran cm_wake_final find cm at=7.95u
let werr = abs(cm - cm_wake_final)
meas tran t_wake when werr=0.01 fall=last from=5u to=7.9u
let wake_us = (t_wake - 5u)/1e-6
echo "wake_us = $&wake_us"
.endc
.end
