gm_cell_dc: transconductance, branch currents and output conductance
* ============================================================================
* gm_cell_dc.sp    Gm, branch currents and output conductance
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd    vdda  0     {vdd}
Vcell  vcell 0     {vdd}
IREF   0     iref  10u
VPD    pd    0     0
VTEST  test  0     0
VBPRE  bpre  0     0
XBIAS  vdda 0 iref pd test bpre vbn vbp vcm vbc vbct vcp vcn 0 bias

* CMFB stand-in at its balance current, the outputs are held at 1.0 V
ICMC   0     cmc   10u
XMCMC  cmc   cmc   0     0     sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Inputs and outputs
* ----------------------------------------------------------------------------
VSIG   sig   0     dc 0 ac 1
EAP    inap  vcm   sig   0     0.5
EAN    inan  vcm   sig   0     -0.5
EBP    inbp  vcm   sig   0     0.5
EBN    inbn  vcm   sig   0     -0.5
VOP    outp  0     1.0
VON    outn  0     1.0
VENA   ena   0     {vdd}
VENB   enb   0     0
VPRE   pre   0     0

XDUT vcell 0 inap inan inbp inbn outp outn cmc vbc ena enb pre inbp inbn vcp vcn vbp 0 gm_cell

* ----------------------------------------------------------------------------
* Resistor copies
* ----------------------------------------------------------------------------
* Copies of R_C and R_D at 1 V read out the branch currents from the
* voltages across the cell's own resistors.
XKRC   krc   0     0     rppd w=2u l=10u b=0
XKRD   krd   0     0     rppd w=2u l=23u b=0
VKRC   krc   0     1
VKRD   krd   0     1

.control
set num_threads=1

* operating point
op
let vsup = v(vdda)
set vsup = "$&vsup"
let grc = -i(VKRC)
let grd = -i(VKRD)
let imc   = 1e6*(v(vcell) - v(xdut.xap.rc))*grc
let irep  = 1e6*(v(vcell) - v(xdut.xap.rr))*grc
let imp1  = 1e6*v(xdut.xap.dn1)*grd
let imir  = 1e6*v(xdut.xap.dn2)*grd
let ioff  = 1e6*i(VOP)
let icell = -1e6*i(Vcell)
let vx    = v(xdut.xap.x)
let vkn   = v(xdut.xap.kn)
echo "i_mc_ua = $&imc"
echo "i_replica_ua = $&irep"
echo "i_mp1_ua = $&imp1"
echo "i_mirror_ua = $&imir"
echo "i_offset_ua = $&ioff"
echo "i_cell_ua = $&icell"
echo "v_mp1_drain = $&vx"
echo "v_mirror_drain = $&vkn"

* pair A transconductance at 1 MHz, above the coupling corner
ac lin 1 1meg 1meg
let gma = real(i(VOP))*1e6
set gmav = "$&gma"
echo "gm_us = $&gma"

* pair B alone, driven by the same signal, so it reads with the opposite sign
alter VENA dc = 0
alter VENB dc = $vsup
ac lin 1 1meg 1meg
let gmb = -real(i(VOP))*1e6
echo "gm_b_us = $&gmb"

* output conductance of one side
alter VENA dc = $vsup
alter VENB dc = 0
dc VOP 0.9 1.1 0.1
let gout = -1e6*(i(VOP)[2] - i(VOP)[0])/0.2
let loss = 100*0.5*gout/$gmav
echo "gout_side_us = $&gout"
echo "loss_pct_of_gm = $&loss"

* power-down leakage, the bias drives every gate to its off rail
* A transient is used because the operating point of the unbiased cell,
* with its floating follower sources, does not always converge.
alter VPD dc = $vsup
alter VENA dc = 0
alter ICMC dc = 0
tran 20n 20u
linearize
let late = time ge 15u
let ipdn = -1e9*mean(i(Vcell)*late)/mean(late)
echo "i_cell_pd_na = $&ipdn"
.endc
.end
