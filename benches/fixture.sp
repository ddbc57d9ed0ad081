* ============================================================================
* fixture.sp    Supplies, reference, source and load around the filter
* ============================================================================
*
* The including deck defines the trim bits (bit0..bit4), the PD and TEST
* sources and the differential source nodes src_p and src_n.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* ----------------------------------------------------------------------------
* Reference current
* ----------------------------------------------------------------------------
* The bench source is drawn from VDDA. A diode-connected NMOS from the pin
* back to VDDA is its compliance, so an open IREF pin (power-down) rises
* about 1.5 V above VDDA and costs the analog supply nothing. An ideal diode
* clamp stalled the time step when PRE fell, and so does a pin with no
* capacitance of its own, so the source has the 1 pF of a pad and its wire.
IREF vdda iref 10u
CIREF iref 0 1p
XCLAMP iref iref vdda 0 sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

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
