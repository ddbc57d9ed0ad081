* ============================================================================
* level_shift.spice    1.2 V logic to VDDA level shifter
* ============================================================================
*
* Diffusions: as = ad = W*0.34u and ps = pd = 2(W + 0.34u) for every device.

.subckt level_shift VDDA VDDD VSS IN OUT OUTB

* ----------------------------------------------------------------------------
* Input inverter on VDDD
* ----------------------------------------------------------------------------
* hv devices see only 1.08 V of gate drive here, so the PMOS is wide
XMPI inb IN VDDD VDDD sg13_hv_pmos w=2u l=0.4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNI inb IN VSS  VSS  sg13_hv_nmos w=1u l=0.45u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Cross-coupled stage
* ----------------------------------------------------------------------------
* Pull-downs at 1.08 V gate drive must beat the PMOS at full VDDA drive by
* several times at slow cold, so the PMOS is long and narrow.
XMN1 xb  IN   VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 x   inb  VSS  VSS  sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP1 xb  x    VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP2 x   xb   VDDA VDDA sg13_hv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Output buffers on VDDA
* ----------------------------------------------------------------------------
* sized for about 1 pF of trim-switch gates in 10 ns
XMPO OUT  xb  VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNO OUT  xb  VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPB OUTB x   VDDA VDDA sg13_hv_pmos w=4u l=0.4u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNB OUTB x   VSS  VSS  sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends level_shift
