* func.sp    Whole filter, 1 MHz and 30 MHz tones at code 12

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 iref_rest=0 iref_on=100n
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* Two 50 mV peak differential tones start at 2.5 us, once PRE has stored
* the coupled gates at the input's rest value, and are read over 4.2..5.2 us.
VPD   pd   0 pwl(0 {vddd} 100n {vddd} 101n 0)
VTEST test 0 0
VSP1 src_p xp sin(0 25m 1meg 2.5u)
VSP0 xp    0  sin(0.6 25m 30meg 2.5u)
VSN1 src_n xn sin(0 -25m 1meg 2.5u)
VSN0 xn    0  sin(0.6 -25m 30meg 2.5u)

.save v(src_p) v(src_n) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 0.5n 5.2u 4.1u 0.5n
wrdata func.txt v(src_p) v(src_n) v(outp) v(outn)
.endc
.end
