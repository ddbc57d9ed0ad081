* wake.sp    Held input, PD falls, output read at 2 us and 10 us

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 tpd=1u iref_rest=0 iref_on={tpd}
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
VPD   pd   0 pwl(0 0 {tramp} {vddd} {tpd} {vddd} {tpd + 1n} 0)
VTEST test 0 0
VSP src_p 0 0.65
VSN src_n 0 0.55

.save v(outp) v(outn)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option method=gear reltol=1e-4
tran 1n 11.2u 0 1n uic
wrdata wake.txt v(outp) v(outn)
.endc
.end
