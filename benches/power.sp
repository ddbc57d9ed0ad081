* power.sp    Active power from both supplies, awake and idle

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=1 tpd=1u iref_rest=0 iref_on={tpd}
.include $ROOT/benches/fixture.sp

VPD   pd   0 pwl(0 0 {tramp} {vddd} {tpd} {vddd} {tpd + 1n} 0)
VTEST test 0 0
VSP src_p 0 0.6
VSN src_n 0 0.6

.save i(vdda) i(vddd) v(vdda) v(vddd)

.control
set num_threads=1
option method=gear reltol=1e-4
tran 1n 4.9u 0 1n uic
let supply = -i(vdda)*v(vdda) - i(vddd)*v(vddd)
meas tran pa avg supply from=3.9u to=4.9u
meas tran ia avg i(vdda) from=3.9u to=4.9u
meas tran id avg i(vddd) from=3.9u to=4.9u
let analog_ma = -ia*1e3
let logic_ua  = -id*1e6
let active_mw = pa*1e3
echo "active_mw = $&active_mw"
echo "analog_ma = $&analog_ma"
echo "logic_ua = $&logic_ua"
.endc
.end
