* pd.sp    Analog supply current in power-down

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 iref_rest=10u iref_on=1
.include $ROOT/benches/fixture.sp

VPD   pd   0 pwl(0 0 {tramp} {vddd})
VTEST test 0 0
VSP src_p 0 0.6
VSN src_n 0 0.6

.save i(vdda) i(vddd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 4u 0 1n uic
meas tran ia avg i(vdda) from=3u to=4u
meas tran id avg i(vddd) from=3u to=4u
let iq_ua = -ia*1e6
let logic_na = -id*1e9
echo "iq_ua = $&iq_ua"
echo "logic_na = $&logic_na"
.endc
.end
