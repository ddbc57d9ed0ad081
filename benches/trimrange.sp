* trimrange.sp    Cutoff over all 32 trim codes

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 tpd=1u iref_rest={10u*(1-ramp)} iref_on={tpd}
.include $ROOT/benches/fixture.sp

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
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
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alterparam bit0 = $&b0
  alterparam bit1 = $&b1
  alterparam bit2 = $&b2
  alterparam bit3 = $&b3
  alterparam bit4 = $&b4
  reset
  ac dec 50 0.5meg 50meg
  let out = v(outp) - v(outn)
  wrdata trimrange_{$&code}.txt out
  let code = code + 1
end
.endc
.end
