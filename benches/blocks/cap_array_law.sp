cap_array_law: differential capacitance against trim code
* ============================================================================
* cap_array_law.sp    Trim law and switch loss of cap_array
* ============================================================================

* ----------------------------------------------------------------------------
* Law of the array under test
* ----------------------------------------------------------------------------
* XC2's unit and fixed, which the drawn array alone is built with. The
* extracted cell takes no parameters, so the law reaches the control block
* through two sources.
.param unit  = 56.49f
.param fixed = 24.45
Vunit lawu 0 {unit*1e15}
Vfix  lawf 0 {fixed}

* ----------------------------------------------------------------------------
* Supply and trim word
* ----------------------------------------------------------------------------
Vsup  vdda 0 {vdd}
Vt0   t0s  0 0
Vt1   t1s  0 0
Vt2   t2s  0 0
Vt3   t3s  0 0
Vt4   t4s  0 0
Rt0   t0s  t0 1k
Rt1   t1s  t1 1k
Rt2   t2s  t2 1k
Rt3   t3s  t3 1k
Rt4   t4s  t4 1k

* ----------------------------------------------------------------------------
* Differential drive at 1.0 V common mode
* ----------------------------------------------------------------------------
Vp    p    0 dc 1.0 ac 0.5
Vn    n    0 dc 1.0 ac 0.5 180

Xdut  p n t0 t1 t2 t3 t4 0 cap_array_c2

.control
set num_threads=1
op
let vd = v(vdda)
let unit = v(lawu)*1e-15
let fixed = v(lawf)
set store = $curplot
let w = 2*pi*10e6
let cdiff = vector(32)
let gside = vector(32)
let code = 0
while code < 32
  let b0 = code - 2*floor(code/2)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b4 = floor(code/16)
  alter vt0 dc = b0*vd
  alter vt1 dc = b1*vd
  alter vt2 dc = b2*vd
  alter vt3 dc = b3*vd
  alter vt4 dc = b4*vd
  ac lin 1 10meg 10meg
  set run = $curplot
  setplot $store
  let yside = -2*{$run}.vp#branch
  let cdiff[code] = imag(yside)/(2*w)
  let gside[code] = real(yside)
  destroy $run
  let code = code + 1
end

* named codes
let c0 = cdiff[0]*1e12
echo "c_code0_pf = $&c0"
let c1 = cdiff[1]*1e12
echo "c_code1_pf = $&c1"
let c12 = cdiff[12]*1e12
echo "c_code12_pf = $&c12"
let c15 = cdiff[15]*1e12
echo "c_code15_pf = $&c15"
let c16 = cdiff[16]*1e12
echo "c_code16_pf = $&c16"
let c31 = cdiff[31]*1e12
echo "c_code31_pf = $&c31"

* ratio and largest step
let ratio = cdiff[31]/cdiff[0]
let steps = vector(31)
let k = 0
while k < 31
  let steps[k] = 100*(cdiff[k+1] - cdiff[k])/cdiff[k]
  let k = k + 1
end
let step_max = vecmax(steps)
let step_min = vecmin(steps)
echo "ratio_31_0 = $&ratio"
echo "step_max_pct = $&step_max"
echo "step_min_pct = $&step_min"

* error against the law, in units
* The unit is taken from the measured span (code 0 to 31, 38.14 units), so
* that the MIM corner, which scales every cell alike, leaves the law's shape.
let ideal = vector(32)
let k = 0
while k < 32
  let n = k - 16*floor(k/16)
  let b4 = floor(k/16)
  let ideal[k] = fixed + n*(1 + 0.456*b4) + 16.3*b4
  let k = k + 1
end
let scale = (cdiff[31] - cdiff[0])/(unit*(ideal[31] - ideal[0]))
echo "law_unit_scale = $&scale"
let err = cdiff/(unit*scale) - ideal
let err_max = vecmax(abs(err))
let errstep = vector(31)
let k = 0
while k < 31
  let errstep[k] = abs(err[k+1] - err[k])
  let k = k + 1
end
let errstep_max = vecmax(errstep)
let err_c0 = err[0]
let err_c1 = err[1] - err[0]
let err_c16 = err[16] - err[0]
let err_c17 = err[17] - err[16]
let err_c15 = err[15] - err[0]
echo "law_err_max_units = $&err_max"
echo "law_step_err_max_units = $&errstep_max"
echo "law_err_code0_units = $&err_c0"
echo "law_err_step1_units = $&err_c1"
echo "law_err_step15_units = $&err_c15"
echo "law_err_step16_units = $&err_c16"
echo "law_err_step17_units = $&err_c17"

* error of each bit's step, units and fractional cells apart
let eb0 = err[1] - err[0]
echo "law_err_bit0_units = $&eb0"
let eb1 = err[2] - err[0]
echo "law_err_bit1_units = $&eb1"
let eb2 = err[4] - err[0]
echo "law_err_bit2_units = $&eb2"
let eb3 = err[8] - err[0]
echo "law_err_bit3_units = $&eb3"
let eb4 = err[16] - err[0]
echo "law_err_bit4_units = $&eb4"
let ef0 = err[17] - err[16] - err[1] + err[0]
echo "law_err_frac0_units = $&ef0"
let ef1 = err[18] - err[16] - err[2] + err[0]
echo "law_err_frac1_units = $&ef1"
let ef2 = err[20] - err[16] - err[4] + err[0]
echo "law_err_frac2_units = $&ef2"
let ef3 = err[24] - err[16] - err[8] + err[0]
echo "law_err_frac3_units = $&ef3"

* bit 4 segment alone, per side
let cseg = 2*(cdiff[16] - cdiff[0])
let gseg = gside[16] - gside[0]
let esr = gseg/(w*cseg)^2
let gseg_us = gseg*1e6
let g31_us = gside[31]*1e6
echo "esr_bit4_ohm = $&esr"
echo "g_loss_bit4_us = $&gseg_us"
echo "g_loss_code31_us = $&g31_us"
.endc
.end
