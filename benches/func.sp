* func.sp    Whole filter, 1 MHz and 30 MHz tones at code 12

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 tpd=1u iref_rest=0 iref_on={tpd}
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The supplies rise over 0.5 us and PD falls at 1 us. Two 50 mV peak
* differential tones start 2.4 us later, once PRE has stored the coupled
* gates at the input's rest value, and are read over the last microsecond.
VPD   pd   0 pwl(0 0 {tramp} {vddd} {tpd} {vddd} {tpd + 1n} 0)
VTEST test 0 0
VSP1 src_p xp sin(0 25m 1meg {tpd + 2.4u})
VSP0 xp    0  sin(0.6 25m 30meg {tpd + 2.4u})
VSN1 src_n xn sin(0 -25m 1meg {tpd + 2.4u})
VSN0 xn    0  sin(0.6 -25m 30meg {tpd + 2.4u})

.save v(src_p) v(src_n) v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 0.5n 6.1u 5.0u 0.5n uic
wrdata func.txt v(src_p) v(src_n) v(outp) v(outn)
.endc
.end
