* ============================================================================
* biquad_fixture.sp    Biquad woken into test mode with its bias and load
* ============================================================================
*
* The including deck sets g4on (1 for G4 on VBCT, 0 for G4 held off), limon
* (1 for the limiter on, 0 for off) and the trim bits, and runs tran with
* uic from 0. The supplies ramp over 1 us, PD falls at 2 us with TEST high,
* and the controls follow as the wake timer and mode logic drive them: PRE
* to 3.1 us, PREN to 2.8 us, PRE4 and PREG4 from 2 us, ARM from 3.1 us.

* ----------------------------------------------------------------------------
* Supplies, reference and controls
* ----------------------------------------------------------------------------
VDDA  vdda   0 pwl(0 0 1u {vdd})
IREF  vdda   iref pwl(0 0 2u 0 2.001u 10u)
VPD   pd     0 pwl(0 0 1u {vdd} 2u {vdd} 2.001u 0)
VPDB  pdb    0 pwl(0 0 2u 0 2.001u {vdd})
VTEST test   0 pwl(0 0 1u {vdd})
VTSTB testb  0 0
VPRE  pre    0 pwl(0 0 2u 0 2.001u {vdd} 3.1u {vdd} 3.101u 0)
VPRE4 pre4   0 pwl(0 0 2u 0 2.001u {vdd})
VPG2  preg2a 0 0
VPG4  preg4  0 pwl(0 0 2u 0 2.001u {vdd})
VENA  eng2a  0 0
VARM  arm    0 pwl(0 0 3.1u 0 3.101u {vdd})
VPREN pren   0 pwl(0 0 2u 0 2.001u {vdd} 2.8u {vdd} 2.801u 0)
VT0   t0     0 pwl(0 0 1u {vdd*bit0})
VT1   t1     0 pwl(0 0 1u {vdd*bit1})
VT2   t2     0 pwl(0 0 1u {vdd*bit2})
VT3   t3     0 pwl(0 0 1u {vdd*bit3})
VT4   t4     0 pwl(0 0 1u {vdd*bit4})

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XBIAS vdda 0 iref pd test pre vbn vbp vcm vbc vbct vcp vcn pre4 bias

* G4 held off: its coupled gates sit 0.3 V below VDDA, so its followers
* carry a few nA and its Gm is negligible.
RG4ON  vbct   vbctq {g4on > 0.5 ? 1 : 1e12}
VG4OFF vg4off 0     pwl(0 0 1u {vdd - 0.3})
RG4OFF vg4off vbctq {g4on > 0.5 ? 1e12 : 1}

* ----------------------------------------------------------------------------
* Biquad and load
* ----------------------------------------------------------------------------
* N1 sits on VCM, since G2's A pair is off in test mode.
XBQ vdda 0 vcm vcm lpp lpn vcm vbc vbctq vcp vcn vbp vbn
+ pdb test testb preg2a pre preg4 eng2a arm t0 t1 t2 t3 t4 pren biquad
* The limiter sees TEST only with limon = 1.
VLTST ltest  0     pwl(0 0 1u {vdd*limon})
XLIM  vdda   0     lpp lpn vcm vbp vbn ltest pdb limiter

CLP   lpp    0 1p
CLN   lpn    0 1p
RLP   lpp    vload 20k
RLN   lpn    vload 20k
VLOAD vload  0 pwl(0 0 1u 1.0)
