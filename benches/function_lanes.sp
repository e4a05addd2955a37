function_lanes: every lane in both modes at +20 and -20 ps after power-down release
* ----------------------------------------------------------------------------
* function_lanes.sp    whole detector, every lane, both modes
* ----------------------------------------------------------------------------

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice
.include function_probes.inc

* pins, controls, reads, timing figures and the transient
.include function_lanes_stimulus.inc

.end
