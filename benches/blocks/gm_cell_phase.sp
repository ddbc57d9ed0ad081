gm_cell_phase: transconductance and its phase lag at 10 MHz, each pair
* ============================================================================
* gm_cell_phase.sp    Gm and excess phase of one cell
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}
IREF   0     iref  10u
VPD    pd    0     0
VTEST  test  0     0
VBPRE  bpre  0     0
XBIAS  vdda 0 iref pd test bpre vbn vbp vcm vbc vbct vcp vcn 0 bias

* CMFB stand-in at its balance current
ICMC   0     cmc   10u
XMCMC  cmc   cmc   0     0     sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* One cell a pair, outputs held at the output common mode
* ----------------------------------------------------------------------------
VSIG   sig   0     dc 0 ac 1
EP     inp   vcm   sig   0     0.5
EN     inn   vcm   sig   0     -0.5
VON    von   0     {vdd}
VOFF   voff  0     0
VPRE   pre   0     0

* pair A alone, as G3
VAOP   aoutp 0     1.0
VAON   aoutn 0     1.0
XCELLA vdda 0 inp inn vcm vcm aoutp aoutn cmc vbc von voff pre vcm vcm vcp vcn vbp 0 gm_cell

* pair B alone, coupled from the opposite input, as G2 in test mode
VBOP   boutp 0     1.0
VBON   boutn 0     1.0
XCELLB vdda 0 vcm vcm inp inn boutp boutn cmc vbc voff von pre inp inn vcp vcn vbp 0 gm_cell

* ----------------------------------------------------------------------------
* Gm at 1 and 10 MHz
* ----------------------------------------------------------------------------
* The lag is read against the sign that each pair has at low frequency, so
* pair B, which has the opposite sign, reads the same way as pair A.
.control
set num_threads=1
ac lin 10 1meg 10meg
let gma = (vaon#branch - vaop#branch)/2
let gmb = (vbon#branch - vbop#branch)/2
let unita = real(gma[0])/abs(real(gma[0]))
let unitb = real(gmb[0])/abs(real(gmb[0]))
let gm_a_us = 1e6*abs(gma[0])
let lag_a_deg = -180/pi*cph(gma[9]*unita)
let gm_b_us = 1e6*abs(gmb[0])
let lag_b_deg = -180/pi*cph(gmb[9]*unitb)
echo "gm_a_us = $&gm_a_us lag_a_10mhz_deg = $&lag_a_deg"
echo "gm_b_us = $&gm_b_us lag_b_10mhz_deg = $&lag_b_deg"
.endc
.end
