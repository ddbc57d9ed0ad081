wake_timer_tran precharge pulse widths and power-down current
* ============================================================================
* wake_timer_tran.sp    PRE and PRE4 widths, power-down current
* ============================================================================
*
* The bench VBP is a diode with a 10 uA source that follows PD with a 150 ns
* rise, like the bias block's start, and 1 pF for the gates on that line.

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDT vddt 0 {vdd}
VPD  pds  0 pwl(0 {vdd} 1u {vdd} 1.001u 0 12u 0 12.001u {vdd})
RPD  pds  pd 1k
VTS  tss  0 pwl(0 0 6u 0 6.001u {vdd} 8u {vdd} 8.001u 0)
RTS  tss  test 1k

* ----------------------------------------------------------------------------
* Bench VBP
* ----------------------------------------------------------------------------
VBON bon 0 pwl(0 0 1u 0 1.15u 1 12u 1 12.001u 0)
GBP  vbp 0 bon 0 10u
XDBP vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
CBP  vbp vdda 1p
VPDB pdbb 0 pwl(0 0 1u 0 1.001u {vdd} 12u {vdd} 12.001u 0)
XUBP vbp pdbb vdda vdda sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Timer and loads
* ----------------------------------------------------------------------------
XWT  vddt 0 pd test pre pre4 vbp pren pdh pdhb wake_timer
CPRE  pre  0 0.5p
CPREN pren 0 0.1p
CPRE4 pre4 0 0.2p
CPDHB pdhb 0 1p

.control
set num_threads=1
save pre pre4 pren pd test vdda vddt#branch
tran 1n 14u
let half = v(vdda)[0]/2

* ----------------------------------------------------------------------------
* PRE width
* ----------------------------------------------------------------------------
meas tran t_pd_fall when v(pd)=half fall=1
meas tran t_pre_rise when v(pre)=half rise=1
meas tran t_pre_fall when v(pre)=half fall=1
let pre_width_us = (t_pre_fall - t_pd_fall)/1e-6
let pre_delay_ns = (t_pre_rise - t_pd_fall)/1e-9
echo "pre_width_us = $&pre_width_us"
echo "pre_delay_ns = $&pre_delay_ns"
meas tran t_pren_fall when v(pren)=half fall=1
let pren_lead_us = (t_pre_fall - t_pren_fall)/1e-6
echo "pren_lead_us = $&pren_lead_us"

* ----------------------------------------------------------------------------
* PRE4 hold
* ----------------------------------------------------------------------------
meas tran pre4_wake_max max v(pre4) from=1u to=5.9u
meas tran t_test_rise when v(test)=half rise=1
meas tran t_pre4_rise when v(pre4)=half rise=1
meas tran t_test_fall when v(test)=half fall=1
meas tran t_pre4_fall when v(pre4)=half fall=1
let pre4_hold_us = (t_pre4_fall - t_test_fall)/1e-6
let pre4_delay_ns = (t_pre4_rise - t_test_rise)/1e-9
echo "pre4_hold_us = $&pre4_hold_us"
echo "pre4_delay_ns = $&pre4_delay_ns"
echo "pre4_wake_max_v = $&pre4_wake_max"

* ----------------------------------------------------------------------------
* Supply current
* ----------------------------------------------------------------------------
meas tran i_pd avg vddt#branch from=0.5u to=0.95u
meas tran i_pd_after avg vddt#branch from=13u to=14u
meas tran i_idle avg vddt#branch from=4u to=5.9u
let pd_current_na = -1e9*i_pd
let pd_after_na = -1e9*i_pd_after
let idle_current_na = -1e9*i_idle
echo "pd_current_na = $&pd_current_na"
echo "pd_after_na = $&pd_after_na"
echo "idle_current_na = $&idle_current_na"
.endc
.end
