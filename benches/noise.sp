* noise.sp    Input-referred noise at 1 MHz from a 1 kohm source

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 tpd=1u iref_rest={10u*(1-ramp)} iref_on={tpd}
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* The 1 kohm source is the fixture's pair of 500 ohm resistors, so its own
* noise is part of the figure, as it is in the budget.
VPD   pd   0 pwl(0 0 {tramp} {vddd*ramp} {tpd} {vddd*ramp} {tpd + 1n} 0)
VTEST test 0 0
VIN   vin   0 dc 0 ac 1
VCMIN vcmin 0 0.6
ESP src_p vcmin vin 0 0.5
ESN src_n vcmin vin 0 -0.5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* KLU breaks .noise on this machine, so the sparse solver is forced.
option sparse
noise v(outp,outn) vin lin 1 1meg 1meg 1
setplot noise1
let vn_1mhz_nv = inoise_spectrum*1e9
echo "vn_1mhz_nv = $&vn_1mhz_nv"
let out_1mhz_nv = onoise_spectrum*1e9
echo "out_1mhz_nv = $&out_1mhz_nv"
set filetype=ascii
write noise_devices.raw
.endc
.end
