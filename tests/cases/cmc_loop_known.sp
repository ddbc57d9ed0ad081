* cmc_loop_known.sp    Common-mode loop with a known phase margin, before its cut

* ----------------------------------------------------------------------------
* Linear sink
* ----------------------------------------------------------------------------
* A transconductance of 1 mS under the kit's device name, so the cut finds
* it by its gate and drain as it finds a sink of the extracted biquad.
.subckt sg13_hv_nmos d g s b w=1u l=1u
GD d s g s 1m
.ends sg13_hv_nmos

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
* The amplifier drives cmc = (outp + outn) / 2 / (1 + s 1u), and each sink
* gives out = -1000 cmc / (1 + s 10n), so the loop gain is
* 1000 / ((1 + s 1u)(1 + s 10n)): 18.15 deg at 49.09 MHz by hand.
.subckt loop outp outn
GAP 0 cmc outp 0 0.5m
GAN 0 cmc outn 0 0.5m
RA cmc 0 1k
CA cmc 0 1n
XSP outp cmc 0 0 sg13_hv_nmos w=4u l=2u
XSN outn cmc 0 0
+ sg13_hv_nmos w=4u l=2u
RP outp 0 1meg
CP outp 0 10f
RN outn 0 1meg
CN outn 0 10f
.ends loop

X1 outp outn loop
.param vinj_t=1 iinj_t=0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
let x = v(x1.cmc)
let probe = i(v.x1.vprobe_t)
wrdata loop_v.txt x probe
alterparam vinj_t=0
alterparam iinj_t=1
reset
ac dec 40 1k 1g
let x = v(x1.cmc)
let probe = i(v.x1.vprobe_t)
wrdata loop_i.txt x probe
.endc
.end
