cell_thd: one gm_cell against a plain follower pair at the same current
* ============================================================================
* cell_thd.sp    Linearized cell against a plain follower pair
* ============================================================================

.param fsig = 797k
.param apk  = 0.1

* ----------------------------------------------------------------------------
* Supplies and bias
* ----------------------------------------------------------------------------
Vdd   vdda 0    {vdd}
IREF  0    iref 10u
VPD   pd   0    0
VTEST test 0    0
VBPRE bpre 0    0
XB    vdda 0 iref pd test bpre vbn vbp vcm vbc vbct vcp vcn 0 bias

* CMFB stand-in, the outputs are held at 1.0 V
ICMC  0    cmc  10u
XMCMC cmc  cmc  0    0    sg13_hv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Source, 1 kohm differential, and load
* ----------------------------------------------------------------------------
VSP   sp   0    dc 1.0 sin(1.0 {apk} {fsig})
VSN   sn   0    dc 1.0 sin(1.0 {-apk} {fsig})
RSP   sp   inap 500
RSN   sn   inan 500
VOP   outp 0    1.0
VON   outn 0    1.0
VENA  ena  0    {vdd}
VENB  enb  0    0
VPRE  pre  0    0

XDUT vdda 0 inap inan vcm vcm outp outn cmc vbc ena enb pre vcm vcm vcp vcn vbp 0 gm_cell

.control
set num_threads=1
let fsig   = 797e3
let period = 1/fsig
let nper   = 512
let nwarm  = 10
let nwin   = 4
let tstep  = period/nper
let tstop  = (nwarm + nwin)*period
let n0     = nwarm*nper
let n1     = n0 + nwin*nper - 1

* run 0 is the linearized cell, run 1 holds PRE high for a plain follower
let run = 0
while run < 2
  if run = 1
    let vd = v(vdda)[0]
    alter VPRE dc = $&vd
  end
  tran $&tstep $&tstop 0 $&tstep
  linearize
  let iod  = i(VOP) - i(VON)
  let x    = iod[$&n0,$&n1]
  let t    = time[$&n0,$&n1]
  let x    = x - mean(x)

  * harmonic amplitudes by a DFT over whole periods
  let h = 1
  let p1 = 0
  let ph = 0
  while h < 10
    let c = mean(x*cos(2*pi*h*fsig*t))
    let s = mean(x*sin(2*pi*h*fsig*t))
    let a2 = c*c + s*s
    if h = 1
      let p1 = a2
    else
      let ph = ph + a2
    end
    let h = h + 1
  end
  let thd = 10*log10(ph/p1)
  if run = 0
    set cellthd = "$&thd"
  else
    set follthd = "$&thd"
  end
  let run = run + 1
end

echo "cell_thd_dbc = $cellthd"
echo "follower_thd_dbc = $follthd"
.endc
.end
