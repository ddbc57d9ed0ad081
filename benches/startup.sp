* startup.sp    Supply ramp with PD low, then PD high and low again

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 iref_rest=10u iref_on=1
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The supplies rise over 2 us with PD low and the reference on, so the
* filter starts from the ramp alone. It is read 16 us later, then powered
* down at 20 us and woken at 21 us as in the wake bench, and read again
* 10 us after that.
.param tramp = 2u
.param toff  = 20u
.param ton   = 21u
VPD   pd   0 pwl(0 0 {toff} 0 {toff + 1n} {vddd} {ton} {vddd} {ton + 1n} 0)
VTEST test 0 0
VSP src_p 0 0.65
VSN src_n 0 0.55

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 31.2u 0 1n uic
wrdata startup.txt v(outp) v(outn)
.endc
.end
