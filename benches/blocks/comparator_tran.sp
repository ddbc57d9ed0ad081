comparator_tran: hysteresis, delay, duty and current of the comparator
* ============================================================================
* comparator_tran.sp    Hysteresis, delay, duty and current of comparator
* ============================================================================

.param vcm  = 1.0
.param famp = 75m

* ----------------------------------------------------------------------------
* Supplies, bias and enable
* ----------------------------------------------------------------------------
Vdda  vdda 0 {vdd}
Vddd  vddd 0 {vddd}
Vbias vddb 0 {vdd}
Ivbn  vddb vbn 10u
XMbn  vbn vbn 0 0 sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Ven   ens  0 pwl(0 {vdd} 10.5u {vdd} 10.501u 0)
Ren   ens  en 1k

* ----------------------------------------------------------------------------
* Inputs: triangle from 0.5 to 7.5 us, then a 10 MHz sine from 8 us
* ----------------------------------------------------------------------------
Vcmp  cmp  0 {vcm}
Vtrp  tp   cmp pwl(0 0 0.5u -20m 3.5u 20m 6.5u -20m 7.5u 0)
Vsnp  sp   tp  dc 0 ac 1 sin(0 {famp} 10meg 8u)
Vofp  so   sp  0
Rsp   so   inp 100
Cinp  inp  0 7p
Vcmn  cmn  0 {vcm}
Vtrn  tn   cmn pwl(0 0 0.5u 20m 3.5u -20m 6.5u 20m 7.5u 0)
Vsnn  sn   tn  sin(0 {-famp} 10meg 8u)
Rsn   sn   inn 100
Cinn  inn  0 7p

Xdut  vdda vddd 0 inp inn en out vbn comparator

* next logic input
Cout  out  0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
tran 0.1n 13u
let vd = v(inp) - v(inn)
let hd = v(vddd)[1]/2
let idda = -i(vdda)
let iddd = -i(vddd)

* hysteresis from the triangle
meas tran trip_up   find vd when v(out)=$&hd rise=1
meas tran trip_down find vd when v(out)=$&hd fall=1
let hyst = (trip_up - trip_down)*1e3
let offs = (trip_up + trip_down)*500
echo "hysteresis_mv = $&hyst"
echo "offset_mv = $&offs"

* delay and duty at 10 MHz
meas tran d_rise trig vd val=0 rise=1 td=9.025u targ v(out) val=$&hd rise=1 td=9.025u
meas tran d_fall trig vd val=0 fall=1 td=9.025u targ v(out) val=$&hd fall=1 td=9.025u
meas tran t_high trig v(out) val=$&hd rise=1 td=9.025u targ v(out) val=$&hd fall=2 td=9.025u
meas tran t_per  trig v(out) val=$&hd rise=1 td=9.025u targ v(out) val=$&hd rise=2 td=9.025u
meas tran t_rise trig vd val=$&trip_up rise=1 td=9.025u targ v(out) val=$&hd rise=1 td=9.025u
meas tran t_fall trig vd val=$&trip_down fall=1 td=9.025u targ v(out) val=$&hd fall=1 td=9.025u
let dr = d_rise*1e9
let df = d_fall*1e9
let dmax = dr
if df > dr
  let dmax = df
end
let duty = 100*t_high/t_per
echo "delay_rise_ns = $&dr"
echo "delay_fall_ns = $&df"
echo "delay_ns = $&dmax"
let dtr = t_rise*1e9
let dtf = t_fall*1e9
echo "delay_trip_rise_ns = $&dtr"
echo "delay_trip_fall_ns = $&dtf"
echo "duty_pct = $&duty"

* supply current, enabled and disabled
meas tran ia_on  avg idda from=9u to=10u
meas tran id_on  avg iddd from=9u to=10u
meas tran ia_off avg idda from=11.5u to=12.5u
meas tran id_off avg iddd from=11.5u to=12.5u
meas tran out_off max v(out) from=11.5u to=12.5u
let ion = (ia_on + id_on)*1e6
let iaon = ia_on*1e6
let idon = id_on*1e6
let ioff = (ia_off + id_off)*1e9
echo "current_ua = $&ion"
echo "current_vdda_ua = $&iaon"
echo "current_vddd_ua = $&idon"
echo "off_current_na = $&ioff"
echo "off_out_v = $&out_off"

* input capacitance of INP, 50 mV either side of INN
set store = $curplot
let wf = 2*pi*10e6
alter vofp dc = 0.05
ac lin 1 10meg 10meg
set run = $curplot
setplot $store
let yin = (-{$run}.vofp#branch - (0,1)*wf*7p*{$run}.v(inp))/{$run}.v(inp)
let cin_hi = imag(yin)/wf*1e15
alter vofp dc = -0.05
ac lin 1 10meg 10meg
set run = $curplot
setplot $store
let yin = (-{$run}.vofp#branch - (0,1)*wf*7p*{$run}.v(inp))/{$run}.v(inp)
let cin_lo = imag(yin)/wf*1e15
let cin = cin_hi
if cin_lo > cin_hi
  let cin = cin_lo
end
echo "cin_hi_ff = $&cin_hi"
echo "cin_lo_ff = $&cin_lo"
echo "cin_ff = $&cin"
.endc
.end
