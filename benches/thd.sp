* thd.sp    Whole filter, 200 mV peak differential at 797 kHz

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 tpd=1u iref_rest=0 iref_on={tpd}
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The supplies rise over 0.5 us and PD falls at 1 us. The tone starts 2.4 us
* later, after PRE has stored the coupled gates at the input's rest value,
* and is read over its fourth and fifth periods.
VPD   pd   0 pwl(0 0 {tramp} {vddd} {tpd} {vddd} {tpd + 1n} 0)
VTEST test 0 0
VSP src_p 0 sin(0.6 0.1 797k {tpd + 2.4u})
VSN src_n 0 sin(0.6 -0.1 797k {tpd + 2.4u})

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 8.42u 5.9u 1n uic
wrdata thd.txt v(outp) v(outn)
.endc
.end
