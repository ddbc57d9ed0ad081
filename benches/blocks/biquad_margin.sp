biquad_margin: G4 start margin over the LP losses and the limited test-mode amplitude
* ============================================================================
* biquad_margin.sp    G4 start margin and limited amplitude
* ============================================================================
*
* Two wakes into test mode, each started by the ARM kick alone. With G4 on,
* the ring grows by g_on a period while it is small and then settles on the
* limiter. With G4 held off, it decays by g_off a period. The start margin
* is G4's Gm over all LP losses, limiter included:
* (ln g_on - ln g_off) / (-ln g_off).

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0
.param g4on=1 limon=1
.include $ROOT/benches/blocks/biquad_fixture.sp

.save v(lpp) v(lpn)

.control
set num_threads=1
option method=gear

* ----------------------------------------------------------------------------
* Small-signal ring, G4 on and off
* ----------------------------------------------------------------------------
* The first three periods from 3.3 us, while the ring is under 30 mV. With
* G4 off the ring decays below LP's own offset (about 1 mV) within a few
* periods, so it is read against the mean of its tail, 5.0 to 5.3 us, where
* it has died out. With G4 on it grows and is read against zero.
foreach g 1 0
  alterparam g4on = $g
  reset
  if $g = 1
    tran 1n 10u 0 1n uic
  else
    tran 1n 5.3u 0 1n uic
  end
  let vd = v(lpp) - v(lpn)
  if $g = 1
    let vtail = 0
  else
    meas tran vtail avg vd from=5.0u to=5.3u
  end
  let vr = vd - vtail
  meas tran ta when vr=0 rise=1 from=3.3u
  meas tran tb when vr=0 rise=4 from=3.3u
  let period = (tb - ta)/3
  let a0 = vecmax(vr*(time ge ta)*(time lt ta + period))
  let a3 = vecmax(vr*(time ge ta + 3*period)*(time lt ta + 4*period))
  let growth = (a3/a0)^(1/3)
  let a0_mv = 1e3*a0
  let tail_mv = 1e3*vtail
  echo "g4on_$g growth_per_period = $&growth from_mv = $&a0_mv tail_mv = $&tail_mv"
  if $g = 1
    let g_on = growth
    set g_on = "$&g_on"
    meas tran amp_hi max vd from=9u to=10u
    meas tran amp_lo min vd from=9u to=10u
    meas tran tc1 when vd=0 rise=1 from=8u
    meas tran tc2 when vd=0 rise=6 from=8u
    let amp_mv = 1e3*(amp_hi - amp_lo)/2
    let f_mhz = 5e-6/(tc2 - tc1)
    echo "amp_mv = $&amp_mv f_mhz = $&f_mhz"
    meas tran amp_early max vd from=7u to=8u
    let drift_pct = 100*(amp_hi/amp_early - 1)
    echo "amp_drift_pct_7_to_9us = $&drift_pct"
  end
end
let margin = (ln($g_on) - ln(growth))/(-ln(growth))
echo "start_margin = $&margin"
.endc
.end
