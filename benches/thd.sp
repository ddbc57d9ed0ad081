* thd.sp    Whole filter, 200 mV peak differential at 797 kHz

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 iref_rest=0 iref_on=100n
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The tone starts at 2.5 us, after PRE has stored the coupled gates at the
* input's rest value, and is read over its fourth and fifth periods.
VPD   pd   0 pwl(0 {vddd} 100n {vddd} 101n 0)
VTEST test 0 0
VSP src_p 0 sin(0.6 0.1 797k 2.5u)
VSN src_n 0 sin(0.6 -0.1 797k 2.5u)

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 7.52u 5.0u 1n
wrdata thd.txt v(outp) v(outn)
.endc
.end
