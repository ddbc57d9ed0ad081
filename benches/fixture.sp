* ============================================================================
* fixture.sp    Supplies, reference, source and load around the filter
* ============================================================================
*
* The including deck defines the trim bits (bit0..bit4), ramp, the
* reference's rest current and switch-on time (iref_rest, iref_on), the PD
* and TEST sources and the differential source nodes src_p and src_n.
*
* With ramp = 1 every supply rises from zero over tramp, as on the chip, and
* a transient started with uic needs no operating point. With ramp = 0 the
* supplies are steady, for the .ac and .noise analyses that start from the
* end of such a start-up.

.param tramp = 0.5u

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 pwl(0 {vdd*(1-ramp)}  {tramp} {vdd})
VDDD vddd 0 pwl(0 {vddd*(1-ramp)} {tramp} {vddd})

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The bench source is drawn from VDDA. A PMOS from the pin back to VDDA is
* its compliance, so an open IREF pin rises to about VDDA + 1 V and costs
* the analog supply nothing. The PMOS's well sits on a bench rail 2 V above
* VDDA, so neither junction conducts at any pin voltage, and the pin has
* the 1 pF of a pad and its wire. A bench that wakes the filter keeps its
* source off until PD falls at iref_on, as a tester would.
IREF vdda iref pwl(0 {iref_rest} {iref_on} {iref_rest} {iref_on + 1n} 10u)
CIREF iref 0 1p
VWELL well 0 pwl(0 {(vdd + 2)*(1-ramp)} {tramp} {vdd + 2})
XCLAMP vdda vdda iref well sg13_hv_pmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
RSRCP src_p inp 500
RSRCN src_n inn 500
CLOADP outp 0 1p
CLOADN outn 0 1p
RLOADP outp vload 20k
RLOADN outn vload 20k
VLOAD vload 0 pwl(0 {1.0*(1-ramp)} {tramp} 1.0)

* ----------------------------------------------------------------------------
* Trim word
* ----------------------------------------------------------------------------
* The word holds bit0..bit4 unless a deck that rewrites it sets tcode and
* next0..next4 after this file, since a later .param wins.
.param tcode = 1 next0 = {bit0} next1 = {bit1} next2 = {bit2} next3 = {bit3} next4 = {bit4}
VTRIM0 trim0 0 pwl(0 {vddd*bit0*(1-ramp)} {tramp} {vddd*bit0} {tcode} {vddd*bit0} {tcode + 1n} {vddd*next0})
VTRIM1 trim1 0 pwl(0 {vddd*bit1*(1-ramp)} {tramp} {vddd*bit1} {tcode} {vddd*bit1} {tcode + 1n} {vddd*next1})
VTRIM2 trim2 0 pwl(0 {vddd*bit2*(1-ramp)} {tramp} {vddd*bit2} {tcode} {vddd*bit2} {tcode + 1n} {vddd*next2})
VTRIM3 trim3 0 pwl(0 {vddd*bit3*(1-ramp)} {tramp} {vddd*bit3} {tcode} {vddd*bit3} {tcode + 1n} {vddd*next3})
VTRIM4 trim4 0 pwl(0 {vddd*bit4*(1-ramp)} {tramp} {vddd*bit4} {tcode} {vddd*bit4} {tcode + 1n} {vddd*next4})

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XDUT vdda vddd 0 inp inn outp outn iref pd test trim0 trim1 trim2 trim3 trim4
+ comp armd sitka_lpf
