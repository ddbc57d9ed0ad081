filter_op: operating point of the whole filter in power-down
* ============================================================================
* filter_op.sp    Whole-filter operating point without hints
* ============================================================================

.include $ROOT/spice/sitka_lpf.spice
.param bit0=0 bit1=0 bit2=1 bit3=1 bit4=0 ramp=0 iref_rest=10u iref_on=1
.include $ROOT/benches/fixture.sp

VPD   pd   0 {vddd}
VTEST test 0 0
VSP src_p 0 0.6
VSN src_n 0 0.6

.control
set num_threads=1
set width=200

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Plain op, no nodeset and no rshunt. The highest and lowest node leave out
* the bench's own rails and the IREF pin, which the bench source holds at
* its compliance above VDDA. Where op fails, ngspice prints no figure.
op
let iq_ua = -1e6*i(vdda)
echo "pd_iq_ua = $&iq_ua"
let vref = v(iref) - v(vdda)
echo "pd_iref_above_vdda_v = $&vref"
print all > filter_op_pd.txt
shell grep " = " filter_op_pd.txt | grep -v -E "#branch|#flow|^well |^iref |xclamp" | sort -g -k3 | sed -n "1s/^/pd_node_min: /p"
shell grep " = " filter_op_pd.txt | grep -v -E "#branch|#flow|^well |^iref |xclamp" | sort -g -r -k3 | sed -n "1s/^/pd_node_max: /p"
.endc
.end
