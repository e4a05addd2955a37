function: lanes 0 and 7 in both modes at +20 and -20 ps after power-down release
* ----------------------------------------------------------------------------
* function.sp    whole detector, lanes 0 and 7, both modes
* ----------------------------------------------------------------------------

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice
.include function_probes.inc

* pins, controls, reads, timing figures and the transient
.include function_stimulus.inc

.end
