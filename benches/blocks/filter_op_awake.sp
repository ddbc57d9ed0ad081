filter_op_awake: operating point of the whole filter awake in normal mode
* ============================================================================
* filter_op_awake.sp    Whole-filter awake operating point without hints
* ============================================================================
*
* Reported only. The transient benches find this point from a wake-up, and
* where gmin and source stepping fail here ngspice goes on to its transient
* operating point, which can run for most of an hour.

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=0 iref_rest=10u iref_on=1
.include $ROOT/benches/fixture.sp

VPD   pd   0 0
VTEST test 0 0
VSP src_p 0 0.6
VSN src_n 0 0.6

.control
set num_threads=1
op
let outcm = (v(outp) + v(outn))/2
let ia_ua = -1e6*i(vdda)
echo "awake_out_cm_v = $&outcm"
echo "awake_ia_ua = $&ia_ua"
.endc
.end
