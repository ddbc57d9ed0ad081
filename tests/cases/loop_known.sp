* loop_known.sp    Two-pole loop with a known phase margin

* ----------------------------------------------------------------------------
* Loop
* ----------------------------------------------------------------------------
* x drives the probe, y is the driven side. a = -gm1 R1 / (1 + s R1 C1) y and
* x = gm2 R2 / (1 + s R2 C2) a, so the loop gain is 1000 / ((1 + s 1u)(1 + s 10n)).
GA a 0 y 0 1m
RA a 0 1k
CA a 0 1n
GX 0 x a 0 1m
RX x 0 1meg
CX x 0 10f
RY y 0 1g

VPROBE x y dc 0 ac {vinj}
IINJ 0 x dc 0 ac {iinj}
.param vinj=1 iinj=0

.control
set wr_singlescale
set wr_vecnames
ac dec 40 1k 1g
wrdata loop_v.txt v(x) i(vprobe)
alterparam vinj=0
alterparam iinj=1
reset
ac dec 40 1k 1g
wrdata loop_i.txt v(x) i(vprobe)
.endc
.end
