level_shift_tran: delay and static current of level_shift
* ============================================================================
* level_shift_tran.sp    Delay and static current of level_shift
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vin   ins  0 pulse(0 {vddd} 100n 500p 500p 200n 400n)
Rin   ins  in 1k

Xdut  vdda vddd 0 in out outb level_shift

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
Cout  out  0 1p
Coutb outb 0 100f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 50p 400n
let ia = -i(vdda)
let id = -i(vddd)
let itot = ia + id
let hd = v(vddd)[1]/2
let ha = v(vdda)[1]/2
meas tran delay_rise trig v(in) val=$&hd rise=1 targ v(out) val=$&ha rise=1
meas tran delay_fall trig v(in) val=$&hd fall=1 targ v(out) val=$&ha fall=1
meas tran delayb_rise trig v(in) val=$&hd fall=1 targ v(outb) val=$&ha rise=1
meas tran delayb_fall trig v(in) val=$&hd rise=1 targ v(outb) val=$&ha fall=1
meas tran i_low avg itot from=60n to=95n
meas tran i_high avg itot from=250n to=295n
meas tran out_high find v(out) at=290n
meas tran out_low find v(out) at=390n
let dr = delay_rise*1e9
let df = delay_fall*1e9
let dbr = delayb_rise*1e9
let dbf = delayb_fall*1e9
let il = i_low*1e9
let ih = i_high*1e9
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delayb_rise_ns = $&dbr"
echo "delayb_fall_ns = $&dbf"
echo "static_low_na = $&il"
echo "static_high_na = $&ih"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
.endc
.end
