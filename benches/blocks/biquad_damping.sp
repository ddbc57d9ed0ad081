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
tran 1n 15u 0 1n uic
let vd = v(lpp) - v(lpn)
compose kicks values 0.1 0.3 0.6 1.2 2 3.5

* ----------------------------------------------------------------------------
* Peaks between rising zero crossings
* ----------------------------------------------------------------------------
* Each window runs from one rising crossing to the next, so the ratio holds
* while the frequency falls with amplitude. A crossing that is not found
* leaves its -1, and the window is skipped.
let k = 0
while k lt 6
  let tk = 4.5e-6 + k*1.6e-6
  let kick_ma = kicks[k]
  echo "kick_ma = $&kick_ma"
  let ta = -1
  meas tran ta when vd=0 rise=2 from=$&tk
  let last = 0
  let n = 0
  while n lt 9
    let tb = -1
    let rises = n + 3
    meas tran tb when vd=0 rise=$&rises from=$&tk
    if ta gt 0
      if tb gt ta
        let peak = vecmax(vd*(time ge ta)*(time lt tb))
        if last gt 0
          let amp_mv = 1e3*last
          let growth = peak/last
          let f_mhz = 1e-6/(tb - ta)
          echo "amp_mv = $&amp_mv growth = $&growth f_mhz = $&f_mhz"
        end
        let last = peak
      end
    end
    let ta = tb
    let n = n + 1
  end
  let k = k + 1
end
.endc
.end
