* ============================================================================
* fixture.sp    Supplies, reference, source and load around the filter
* ============================================================================
*
* The including deck defines the trim bits (bit0..bit4), the reference's
* rest current and switch-on time (iref_rest, iref_on), the PD and TEST
* sources and the differential source nodes src_p and src_n.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The bench source is drawn from VDDA. A PMOS from the pin back to VDDA is
* its compliance, so an open IREF pin rises to about VDDA + 1 V and costs
* the analog supply nothing. The PMOS's well sits on a bench rail 2 V above
* VDDA, so neither junction conducts at any pin voltage, and the pin has
* the 1 pF of a pad and its wire. A bench that wakes the filter keeps its
* source off until PD falls at iref_on, as a tester would, because the DC
* solver does not converge on a pin held at its compliance (slow_cold).
IREF vdda iref pwl(0 {iref_rest} {iref_on} {iref_rest} {iref_on + 1n} 10u)
CIREF iref 0 1p
VWELL well 0 {vdd + 2}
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
VLOAD vload 0 1.0

* ----------------------------------------------------------------------------
* Trim word
* ----------------------------------------------------------------------------
VTRIM0 trim0 0 {vddd*bit0}
VTRIM1 trim1 0 {vddd*bit1}
VTRIM2 trim2 0 {vddd*bit2}
VTRIM3 trim3 0 {vddd*bit3}
VTRIM4 trim4 0 {vddd*bit4}

* ----------------------------------------------------------------------------
* Filter
* ----------------------------------------------------------------------------
XDUT vdda vddd 0 inp inn outp outn iref pd test trim0 trim1 trim2 trim3 trim4
+ comp armd sitka_lpf
