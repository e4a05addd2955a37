* ----------------------------------------------------------------------------
* function_probes.inc    supplies and probes of the function benches
* ----------------------------------------------------------------------------

vdda vdda 0 {vdd}
vssa vssa 0 0

* differential probes of the converter outputs
bdq_probe  dq_diff  0 v=v(xdut.lap)-v(xdut.lan)
bdqs_probe dqs_diff 0 v=v(xdut.lbp)-v(xdut.lbn)

.save v(capq) v(lead) v(strobe) v(dqs) v(dq_diff) v(dqs_diff)
