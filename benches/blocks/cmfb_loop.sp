cmfb_loop common-mode loop gain of one node (one cell) and LP (two cells)
* ============================================================================
* cmfb_loop.sp    Common-mode loop gain, Middlebrook double injection
* ============================================================================
*
* The gm cells are replaced by their common-mode interface: a 10 uA PMOS
* source from VBP, a w=4u l=2u sink on CMC and 330 kohm of output resistance
* per cell and side. Both loops are injected at once because they share only
* gate-loaded bias lines.

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VCM  vcm  0 1.0
VEN  en   0 {vdd}
IBN  vdda vbn 10u
XDBN vbn vbn 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IBP  vbp  0 10u
XDBP vbp vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* N1 or BP: one cell, 6.8 pF per side
* ----------------------------------------------------------------------------
XCM1  vdda 0 x1p x1n vcm cmc1 en vbn cmfb
VI1P  x1p y1p dc 0 ac 1
VI1N  x1n y1n dc 0 ac 1
II1P  0 x1p dc 0 ac 0
II1N  0 x1n dc 0 ac 0
XS1P  y1p vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS1N  y1n vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XK1P  y1p cmc1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK1N  y1n cmc1 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
RO1P  y1p vcm 330k
RO1N  y1n vcm 330k
XC1P  y1p 0 cap_cmim w=67.3u l=67.3u
XC1N  y1n 0 cap_cmim w=67.3u l=67.3u

* ----------------------------------------------------------------------------
* LP: two cells, 7.6 pF, 1 pF and 20 kohm per side
* ----------------------------------------------------------------------------
XCM2  vdda 0 x2p x2n vcm cmc2 en vbn cmfb
VI2P  x2p y2p dc 0 ac 1
VI2N  x2n y2n dc 0 ac 1
II2P  0 x2p dc 0 ac 0
II2N  0 x2n dc 0 ac 0
XS2P  y2p vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS2N  y2n vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS3P  y2p vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XS3N  y2n vbp vdda vdda sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XK2P  y2p cmc2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK2N  y2n cmc2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK3P  y2p cmc2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XK3N  y2n cmc2 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
RO2P  y2p vcm 165k
RO2N  y2n vcm 165k
XC2P  y2p 0 cap_cmim w=71.2u l=71.2u
XC2N  y2n 0 cap_cmim w=71.2u l=71.2u
CL2P  y2p 0 1p
CL2N  y2n 0 1p
RL2P  y2p vcm 20k
RL2N  y2n vcm 20k

.control
set num_threads=1
save y1p y1n x1p cmc1 y2p y2n x2p cmc2 vi1p#branch vi2p#branch vdda#branch

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
op
let cm_err_n1_mv = 1000*((v(y1p)+v(y1n))/2 - 1.0)
let cm_err_lp_mv = 1000*((v(y2p)+v(y2n))/2 - 1.0)
let cmc_n1_v = v(cmc1)
let cmc_lp_v = v(cmc2)
echo "cm_err_n1_mv = $&cm_err_n1_mv"
echo "cm_err_lp_mv = $&cm_err_lp_mv"
echo "cmc_n1_v = $&cmc_n1_v"
echo "cmc_lp_v = $&cmc_lp_v"

* ----------------------------------------------------------------------------
* Voltage injection
* ----------------------------------------------------------------------------
ac dec 40 1k 1g

* ----------------------------------------------------------------------------
* Current injection
* ----------------------------------------------------------------------------
alter vi1p acmag=0
alter vi1n acmag=0
alter vi2p acmag=0
alter vi2n acmag=0
alter ii1p acmag=1
alter ii1n acmag=1
alter ii2p acmag=1
alter ii2n acmag=1
ac dec 40 1k 1g

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
let tv1 = -ac1.v(y1p)/ac1.v(x1p)
let ti1 = vi1p#branch/(1 - vi1p#branch)
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -ac1.v(y2p)/ac1.v(x2p)
let ti2 = vi2p#branch/(1 - vi2p#branch)
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let t1db = db(t1)
let t2db = db(t2)
let t1ph = 180/pi*cph(t1)
let t2ph = 180/pi*cph(t2)
let dc_gain_n1_db = t1db[0]
let dc_gain_lp_db = t2db[0]
meas ac ugf_n1_hz when t1db=0 fall=1
meas ac ph1 find t1ph at=ugf_n1_hz
meas ac ugf_lp_hz when t2db=0 fall=1
meas ac ph2 find t2ph at=ugf_lp_hz
let pm_n1_deg = 180 + ph1
let pm_lp_deg = 180 + ph2
let ugf_n1_mhz = ugf_n1_hz/1e6
let ugf_lp_mhz = ugf_lp_hz/1e6
echo "dc_gain_n1_db = $&dc_gain_n1_db"
echo "dc_gain_lp_db = $&dc_gain_lp_db"
echo "ugf_n1_mhz = $&ugf_n1_mhz"
echo "ugf_lp_mhz = $&ugf_lp_mhz"
echo "pm_n1_deg = $&pm_n1_deg"
echo "pm_lp_deg = $&pm_lp_deg"
.endc
.end
