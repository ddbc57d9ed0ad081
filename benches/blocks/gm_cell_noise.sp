gm_cell_noise: input-referred noise of one pair at 1 MHz
* ============================================================================
* gm_cell_noise.sp    Input-referred noise of one pair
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
* Pair A driven, pair B off, noiseless load
* ----------------------------------------------------------------------------
VSIG   sig   0     dc 0 ac 1
EAP    inap  vcm   sig   0     0.5
EAN    inan  vcm   sig   0     -0.5
ROP    outp  vo    10k   noisy=0
RON    outn  vo    10k   noisy=0
VO     vo    0     1.0
VENA   ena   0     {vdd}
VENB   enb   0     0
VPRE   pre   0     0

XDUT vdda 0 inap inan vcm vcm outp outn cmc vbc ena enb pre vcm vcm vcp vcn vbp 0 gm_cell

.control
set num_threads=1
noise v(outp,outn) VSIG lin 1 1meg 1meg 1
setplot noise1
let vn = 1e9*inoise_spectrum
echo "vn_1mhz_nv = $&vn"

* device groups of pair A, as a share of the output noise power
let total = onoise_spectrum^2
let rs    = onoise_n.xdut.xrsa.nr1^2
let mc    = onoise_n.xdut.xap.xmc.nsg13_hv_pmos^2 + onoise_n.xdut.xan.xmc.nsg13_hv_pmos^2
let mc    = mc + onoise_n.xdut.xap.xrc.nr1^2 + onoise_n.xdut.xan.xrc.nr1^2
let rep   = onoise_n.xdut.xap.xmr.nsg13_hv_pmos^2 + onoise_n.xdut.xan.xmr.nsg13_hv_pmos^2
let rep   = rep + onoise_n.xdut.xap.xrr.nr1^2 + onoise_n.xdut.xan.xrr.nr1^2
let mp1   = onoise_n.xdut.xap.xm1.nsg13_hv_pmos^2 + onoise_n.xdut.xan.xm1.nsg13_hv_pmos^2
let mir   = onoise_n.xdut.xap.xmn1.nsg13_hv_nmos^2 + onoise_n.xdut.xan.xmn1.nsg13_hv_nmos^2
let mir   = mir + onoise_n.xdut.xap.xmn2.nsg13_hv_nmos^2 + onoise_n.xdut.xan.xmn2.nsg13_hv_nmos^2
let mir   = mir + onoise_n.xdut.xap.xrd1.nr1^2 + onoise_n.xdut.xan.xrd1.nr1^2
let mir   = mir + onoise_n.xdut.xap.xrd2.nr1^2 + onoise_n.xdut.xan.xrd2.nr1^2
let rb    = onoise_n.xdut.xap.xrb.nr1^2 + onoise_n.xdut.xan.xrb.nr1^2
let cmc   = onoise_n.xdut.xmcp.nsg13_hv_nmos^2 + onoise_n.xdut.xmcn.nsg13_hv_nmos^2
let cmc   = cmc + onoise_n.xdut.xmsp.nsg13_hv_pmos^2 + onoise_n.xdut.xmsn.nsg13_hv_pmos^2
let fvf   = onoise_n.xdut.xap.xmfb.nsg13_hv_pmos^2 + onoise_n.xdut.xan.xmfb.nsg13_hv_pmos^2
let fvf   = fvf + onoise_n.xdut.xap.xmfr.nsg13_hv_pmos^2 + onoise_n.xdut.xan.xmfr.nsg13_hv_pmos^2
let fvf   = fvf + onoise_n.xdut.xap.xmf.nsg13_hv_nmos^2 + onoise_n.xdut.xan.xmf.nsg13_hv_nmos^2

* each group as input-referred nV/rtHz
let scale = vn/sqrt(total)
let a = scale*sqrt(rs)
echo "vn_rs_nv = $&a"
let a = scale*sqrt(mc)
echo "vn_mc_nv = $&a"
let a = scale*sqrt(rep)
echo "vn_replica_nv = $&a"
let a = scale*sqrt(mp1)
echo "vn_mp1_nv = $&a"
let a = scale*sqrt(mir)
echo "vn_mirror_nv = $&a"
let a = scale*sqrt(rb)
echo "vn_rb_nv = $&a"
let a = scale*sqrt(cmc)
echo "vn_outsources_nv = $&a"
let a = scale*sqrt(fvf)
echo "vn_fvf_nv = $&a"
let a = 100*(rs + mc + rep + mp1 + mir + rb + cmc + fvf)/total
echo "share_listed_pct = $&a"
.endc
.end
