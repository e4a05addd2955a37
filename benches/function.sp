function: every lane in both modes at +20 and -20 ps after power-down release
* ----------------------------------------------------------------------------
* function.sp    whole detector, all lanes, both modes
* ----------------------------------------------------------------------------

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* pins, controls, reads and the transient
.include function_stimulus.inc

* differential probes of the converter outputs
bdq_probe  dq_diff  0 v=v(xdut.lap)-v(xdut.lan)
bdqs_probe dqs_diff 0 v=v(xdut.lbp)-v(xdut.lbn)

.save v(capq) v(lead) v(strobe) v(dqs) v(dq_diff) v(dqs_diff)

* ----------------------------------------------------------------------------
* Timing figures on lane 0
* ----------------------------------------------------------------------------

* latency from the DQS pin to lead, on the first strobe at -20 ps (92.5 ns)
.meas tran dqs_cross when v(dqs)='vdd/2' rise=36
.meas tran lead_cross when v(lead)='vdd/2' rise=1 from=92.5n
.meas tran latency_ps param='(lead_cross-dqs_cross)*1e12'

* front end, DQ path against DQS path at the lvc outputs, skew removed
.meas tran dq_conv  when v(dq_diff)=0 rise=1 from=92n
.meas tran dqs_conv when v(dqs_diff)=0 rise=1 from=92n
.meas tran frontend_match_ps param='(dq_conv-dqs_conv)*1e12+20'

* the same out-of-phase, falling DQ at +20 ps on lane 0
.meas tran dq_conv_flip  when v(dq_diff)=0 fall=1 from=99.5n
.meas tran dqs_conv_flip when v(dqs_diff)=0 rise=1 from=99.5n
.meas tran frontend_match_flip_ps param='(dq_conv_flip-dqs_conv_flip)*1e12-20'

.end
