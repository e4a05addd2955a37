noise: timing noise estimate from .noise at the crossing over the conversion slope
* ----------------------------------------------------------------------------
* noise.sp    output noise at the latch input over its slope
* ----------------------------------------------------------------------------

.param skew_ps=-10 flip=0 at_crossing=1
.param low_level={at_crossing*vdd/2} high_level={vdd-at_crossing*vdd/2}

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* DQS and lane 7 sit at their crossing for .noise, and toggle for the slope
vdqs s_dqs 0 pulse({low_level} {high_level} 2.5n 375p 375p 875p 2.5n)
vdq7 s_dq7 0 pulse({low_level} {high_level} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n) ac 1
vdq0 s_dq0 0 0
vdq1 s_dq1 0 0
vdq2 s_dq2 0 0
vdq3 s_dq3 0 0
vdq4 s_dq4 0 0
vdq5 s_dq5 0 0
vdq6 s_dq6 0 0
vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vflip flip 0 {flip*vdd}
vpd   pd   0 0

* .noise is not supported with KLU, which the transients use
.option sparse

.tran 10p 6.5n

.control
* every vector is made before the first run, so it outlives each run's plot
let output_noise = 0
* output noise at the latch input, both paths at their crossing
alterparam at_crossing = 1
reset
noise v(xdut.xcore.dp, xdut.xcore.dn) vdq7 dec 20 1meg 50g
setplot noise2
let output_noise = onoise_total

* pulse height at the latch input for a 10 ps skew
alterparam at_crossing = 0
reset
run
let latch_input = v(xdut.xcore.dp) - v(xdut.xcore.dn)
meas tran peak max latch_input from=4.9n to=6.2n
let slope_v_per_ps = abs(peak) / 10
let noise_mv = output_noise * 1e3
let slope_mv_ps = slope_v_per_ps * 1e3
let jitter_ps = output_noise / slope_v_per_ps
print noise_mv
print slope_mv_ps
print jitter_ps
.endc

.end
