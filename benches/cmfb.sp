* cmfb.sp    Common-mode loop gain of N1, BP and LP in the whole filter

* ----------------------------------------------------------------------------
* Method
* ----------------------------------------------------------------------------
* tools/awake.py cuts each CMC net between its CMFB and the gates of the
* sinks it drives, in sitka_lpf and in the biquad that signoff hands over
* (extracted, so the drawn wiring stays on the CMFB side of the cut), and
* puts a Tian probe in each cut. The loops share bias and signal nodes, so
* one probe injects at a time, once as a voltage and once as a current.

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 tpd=1u iref_rest={10u*(1-ramp)} iref_on={tpd}
.include $ROOT/benches/fixture.sp
.param vinj_n1=0 iinj_n1=0 vinj_bp=0 iinj_bp=0 vinj_lp=0 iinj_lp=0

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VPD   pd   0 pwl(0 0 {tramp} {vddd*ramp} {tpd} {vddd*ramp} {tpd + 1n} 0)
VTEST test 0 0
VCMIN vcmin 0 0.6
VSP   src_p vcmin 0
VSN   src_n vcmin 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let cm_n1 = (v(xdut.n1p) + v(xdut.n1n))/2
let cm_bp = (v(xdut.xbq.bpp) + v(xdut.xbq.bpn))/2
let cm_lp = (v(outp) + v(outn))/2
echo "cm_n1_v = $&cm_n1"
echo "cm_bp_v = $&cm_bp"
echo "cm_lp_v = $&cm_lp"

* N1
alterparam vinj_n1=1
reset
ac dec 40 1k 2g
let x = v(xdut.cmc_n1)
let probe = i(v.xdut.vprobe_n1)
wrdata cmfb_n1_v.txt x probe
alterparam vinj_n1=0
alterparam iinj_n1=1
reset
ac dec 40 1k 2g
let x = v(xdut.cmc_n1)
let probe = i(v.xdut.vprobe_n1)
wrdata cmfb_n1_i.txt x probe
alterparam iinj_n1=0

* BP
alterparam vinj_bp=1
reset
ac dec 40 1k 2g
let x = v(xdut.xbq.cmc_bp)
let probe = i(v.xdut.xbq.vprobe_bp)
wrdata cmfb_bp_v.txt x probe
alterparam vinj_bp=0
alterparam iinj_bp=1
reset
ac dec 40 1k 2g
let x = v(xdut.xbq.cmc_bp)
let probe = i(v.xdut.xbq.vprobe_bp)
wrdata cmfb_bp_i.txt x probe
alterparam iinj_bp=0

* LP
alterparam vinj_lp=1
reset
ac dec 40 1k 2g
let x = v(xdut.xbq.cmc_lp)
let probe = i(v.xdut.xbq.vprobe_lp)
wrdata cmfb_lp_v.txt x probe
alterparam vinj_lp=0
alterparam iinj_lp=1
reset
ac dec 40 1k 2g
let x = v(xdut.xbq.cmc_lp)
let probe = i(v.xdut.xbq.vprobe_lp)
wrdata cmfb_lp_i.txt x probe
.endc
.end
