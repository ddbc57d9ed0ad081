* biquad_f0.sp    Biquad natural frequency at code 12, woken with its bias

.include $ROOT/spice/bias.spice

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------
VDDA  vdda 0 pwl(0 0 0.5u {vdd})
VON   von  0 pwl(0 0 0.5u {vdd})
IREF  vdda iref pwl(0 0 0.5u 10u)
CIREF iref 0 1p

* ----------------------------------------------------------------------------
* Wake-up
* ----------------------------------------------------------------------------
* The supplies rise from zero with PD high, so the transient starts with uic
* and needs no operating point. PD falls at 1 us, and PRE and PREN are driven
* as the mode logic and wake timer drive them, until 2.1 us and 1.8 us.
VPD   pd   0 pwl(0 0 0.5u {vdd} 1u {vdd} 1.01u 0)
VPDB  pdb  0 pwl(0 0 1u 0 1.01u {vdd})
VPRE  pre  0 pwl(0 0 1u 0 1.01u {vdd} 2.1u {vdd} 2.11u 0)
VPREN pren 0 pwl(0 0 1u 0 1.01u {vdd} 1.8u {vdd} 1.81u 0)
XBIAS vdda 0 iref pd 0 pre vbn vbp vcm vbc vbct vcp vcn 0 bias

* ----------------------------------------------------------------------------
* Input and load
* ----------------------------------------------------------------------------
* 80 mV peak differential at 5 MHz on N1 at the 1.0 V common mode that the
* real pole gives it, from 2.4 us on.
VIN   vin   0 sin(0 80m 5meg 2.4u)
VCMIN vcmin 0 pwl(0 0 0.5u 1.0)
ESP   src_p vcmin vin 0 0.5
ESN   src_n vcmin vin 0 -0.5
RSRCP src_p n1p 500
RSRCN src_n n1n 500
CLOADP lpp 0 1p
CLOADN lpn 0 1p
RLOADP lpp vload 20k
RLOADN lpn vload 20k
VLOAD  vload 0 pwl(0 0 0.5u 1.0)

* ----------------------------------------------------------------------------
* Biquad, normal mode, code 12
* ----------------------------------------------------------------------------
XBQ vdda 0 n1p n1n lpp lpn vcm vbc vbct vcp vcn vbp vbn
+ pdb 0 von pre pre pre von 0 0 0 von von 0 pren biquad

.save v(lpp) v(lpn) v(n1p) v(n1n)

* ----------------------------------------------------------------------------
* Natural frequency
* ----------------------------------------------------------------------------
* LP/N1 is taken at 5 MHz from five whole periods (3.4 to 4.4 us). For a
* second-order low-pass of unity DC gain, Re(N1/LP) = 1 - (f/f0)^2.
.control
set num_threads=1
option method=gear
tran 1n 4.4u 0 1n uic
linearize
let fs = 5e6
let keep = time ge 3.4u
let vout = v(lpp) - v(lpn)
let vin = v(n1p) - v(n1n)
let c = cos(2*pi*fs*time)*keep
let s = sin(2*pi*fs*time)*keep
let ro = mean(vout*c)
let io = mean(vout*s)
let ri = mean(vin*c)
let ii = mean(vin*s)
let real_inverse = (ri*ro + ii*io)/(ro*ro + io*io)
let gain = sqrt((ro*ro + io*io)/(ri*ri + ii*ii))
let f0_mhz = fs/sqrt(1 - real_inverse)/1e6
let cm = mean((v(lpp) + v(lpn))/2*keep)/mean(keep)
echo "f0_mhz = $&f0_mhz"
echo "gain_5mhz = $&gain"
echo "lp_cm_v = $&cm"
.endc
.end
