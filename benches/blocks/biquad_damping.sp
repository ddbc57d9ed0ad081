biquad_damping: growth or decay per period of the test-mode loop against amplitude
* ============================================================================
* biquad_damping.sp    Test-mode loop damping against amplitude
* ============================================================================
*
* G4 is held off. After the wake into test mode, LP is kicked with a
* differential charge every 1.6 us, the kicks rising. Each period's peak is
* printed with the ratio of the next peak to it, so a ratio below 1 is
* damping and above 1 is growth.

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0
.param g4on=0 limon=0
.include $ROOT/benches/blocks/biquad_fixture.sp

* ----------------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------------
* 3 ns of current into LP+ and out of LP-, about 0.37 V differential per mA
.param tk0=4.5u tkstep=1.6u
IKP 0   kick pwl(0 0 {tk0} 0 {tk0+1n} 0.1m {tk0+3n} 0.1m {tk0+4n} 0
+ {tk0+1*tkstep} 0 {tk0+1*tkstep+1n} 0.3m {tk0+1*tkstep+3n} 0.3m {tk0+1*tkstep+4n} 0
+ {tk0+2*tkstep} 0 {tk0+2*tkstep+1n} 0.6m {tk0+2*tkstep+3n} 0.6m {tk0+2*tkstep+4n} 0
+ {tk0+3*tkstep} 0 {tk0+3*tkstep+1n} 1.2m {tk0+3*tkstep+3n} 1.2m {tk0+3*tkstep+4n} 0
+ {tk0+4*tkstep} 0 {tk0+4*tkstep+1n} 2m {tk0+4*tkstep+3n} 2m {tk0+4*tkstep+4n} 0
+ {tk0+5*tkstep} 0 {tk0+5*tkstep+1n} 3.5m {tk0+5*tkstep+3n} 3.5m {tk0+5*tkstep+4n} 0)
VKP kick lpp 0
FKN lpn 0 VKP 1

.save v(lpp) v(lpn)

.control
set num_threads=1
option method=gear
tran 1n 14.1u 0 1n uic
let vd = v(lpp) - v(lpn)
compose kicks values 0.1 0.3 0.6 1.2 2 3.5
let k = 0
while k lt 6
  let tk = 4.5e-6 + k*1.6e-6
  meas tran ta when vd=0 rise=2 from=$&tk
  meas tran tb when vd=0 rise=6 from=$&tk
  let period = (tb - ta)/4
  let f_mhz = 1e-6/period
  let kick_ma = kicks[k]
  echo "kick_ma = $&kick_ma f_mhz = $&f_mhz"
  let n = 0
  let tw = ta
  let last = vecmax(vd*(time ge tw)*(time lt tw + period))
  while n lt 8
    let tw = tw + period
    let peak = vecmax(vd*(time ge tw)*(time lt tw + period))
    let amp_mv = 1e3*last
    let growth = peak/last
    echo "amp_mv = $&amp_mv growth = $&growth"
    let last = peak
    let n = n + 1
  end
  let k = k + 1
end
.endc
.end
