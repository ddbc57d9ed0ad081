* ============================================================================
* comparator.spice    Test-mode comparator with hysteresis
* ============================================================================
*
* Diffusions: as = ad = W*0.34u and ps = pd = 2(W + 0.34u) for every device.

.subckt comparator VDDA VDDD VSS INP INN EN OUT VBN

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
* minimum logic inverter
XMPE1 enb  EN   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMNE1 enb  EN   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Bias from VBN
* ----------------------------------------------------------------------------
* 5 uA reference, half the VBN unit device at the same L
XMB1  nref VBN  VSS  VSS  sg13_hv_nmos w=2u    l=2u    ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* enable switch, a few mV drop at 5 uA
XMB2  pb   EN   nref VSS  sg13_hv_nmos w=2u    l=0.45u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
* PMOS diode, L matched to the tail
XMB3  pb   pb   VDDA VDDA sg13_hv_pmos w=4u    l=2u    ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* holds the tail off when disabled
XMB4  pb   EN   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XKNR  nref enb  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Input stage with positive-feedback load
* ----------------------------------------------------------------------------
* 20 uA tail, four times the diode
XMT   tail pb   VDDA VDDA sg13_hv_pmos w=16u   l=2u    ng=1 as=5.44p  ad=5.44p  ps=32.68u pd=32.68u

* Wide pair near weak inversion so the hysteresis depends little on process,
* bulks on the common source for headroom at 0.88 V input, about 25 fF per gate.
XM1   xa   INP  tail tail sg13_hv_pmos w=12u   l=0.5u  ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u
XM2   xb   INN  tail tail sg13_hv_pmos w=12u   l=0.5u  ng=1 as=4.08p  ad=4.08p  ps=24.68u pd=24.68u

* small diodes keep the internal nodes fast
XM3   xa   xa   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM4   xb   xb   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* The cross-coupled pair at 1.15 times the diodes sets about 15 mV of
* hysteresis. The figure is steep in this ratio (about 2 mV per percent).
XM5   xa   xb   VSS  VSS  sg13_hv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u  pd=2.98u
XM6   xb   xa   VSS  VSS  sg13_hv_nmos w=1.15u l=0.45u ng=1 as=0.391p ad=0.391p ps=2.98u  pd=2.98u

* off-state keepers
* The tail is held at VSS rather than VDDA, so the pair stays off with its
* gates on LP.
XKT   tail enb  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XKA   xa   enb  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XKB   xb   enb  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Second stage
* ----------------------------------------------------------------------------
* 1:1 mirrors of the diodes
XM7   ym   xa   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XM8   z    xb   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
* PMOS mirror, short for speed
XM9   ym   ym   VDDA VDDA sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XM10  z    ym   VDDA VDDA sg13_hv_pmos w=2u    l=0.5u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XKY   ym   EN   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* Hold z low when disabled, so the gates below draw nothing.
XMZ   z    enb  VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* ----------------------------------------------------------------------------
* Logic on VDDA
* ----------------------------------------------------------------------------
* minimum gates, z carries only 20 uA
XMP11 zb   z    VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN11 zb   z    VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

* NAND of zb and EN
XMP12 wn   zb   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMP13 wn   EN   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN12 wn   zb   nand VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMN13 nand EN   VSS  VSS  sg13_hv_nmos w=1u    l=0.45u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMK13 nand EN   VDDA VDDA sg13_hv_pmos w=1u    l=0.4u  ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u

* ----------------------------------------------------------------------------
* Output inverter on VDDD
* ----------------------------------------------------------------------------
* The PMOS sees only VDDD of gate drive and the NMOS all of VDDA, so the PMOS
* is four times wider to keep the edges matched at slow cold.
XMP14 OUT  wn   VDDD VDDD sg13_hv_pmos w=2u    l=0.4u  ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMN14 OUT  wn   VSS  VSS  sg13_hv_nmos w=0.5u  l=0.45u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u

.ends comparator
