memory: flip point after a lagging and after a leading strobe, lane 7
* ----------------------------------------------------------------------------
* memory.sp    decision memory of the whole detector
* ----------------------------------------------------------------------------

.param flip=0

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* ----------------------------------------------------------------------------
* DQS and lane 7
* ----------------------------------------------------------------------------

* Lane 7 has its own skew on each period: +20 and -20 ps to settle, +20 ps
* before the strobe at 10 ns (after_lag) and -20 ps before the one at 15 ns
* (after_lead). Each period's falling edge keeps that period's skew.
.param after_lag=0 after_lead=0
.param edge_shift=0 dq_low={flip*vdd} dq_high={vdd-flip*vdd}
.param lag_skew=20p lead_skew=-20p sa={after_lag*1p} sb={after_lead*1p}

vdqs s_dqs 0 pwl(0 {vdd/2} 1n {vdd/2} 1.1875n 0 2.5n 0 2.875n {vdd} 3.75n {vdd} 4.125n 0 5n 0) r=2.5n
vdq7 s_dq7 0 pwl(0 {vdd/2} 1n {vdd/2} 1.1875n {dq_low}
+ {2.5n+lag_skew} {dq_low} {2.875n+lag_skew} {dq_high} {3.75n+lag_skew} {dq_high} {4.125n+lag_skew} {dq_low}
+ {5n+lead_skew} {dq_low} {5.375n+lead_skew} {dq_high} {6.25n+lead_skew} {dq_high} {6.625n+lead_skew} {dq_low}
+ {7.5n+lag_skew} {dq_low} {7.875n+lag_skew} {dq_high} {8.75n+lag_skew} {dq_high} {9.125n+lag_skew} {dq_low}
+ {10n+sa} {dq_low} {10.375n+sa} {dq_high} {11.25n+sa} {dq_high} {11.625n+sa} {dq_low}
+ {12.5n+lead_skew} {dq_low} {12.875n+lead_skew} {dq_high} {13.75n+lead_skew} {dq_high} {14.125n+lead_skew} {dq_low}
+ {15n+sb} {dq_low} {15.375n+sb} {dq_high} {16.25n+sb} {dq_high} {16.625n+sb} {dq_low})

vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vflip flip 0 {flip*vdd}

.include aggressors.inc
vpd   pd   0 0

* ----------------------------------------------------------------------------
* Binary search
* ----------------------------------------------------------------------------

* Both flip points are searched at once, one strobe each, to 0.03 ps. The
* latch output is read 1.4 ns after each strobe, before the next one. The
* loop vectors live in the const plot, so they outlive each run.
.control
set num_threads=1
save v(xdut.qp) v(xdut.qn)
let lag_low   = -4
let lag_high  = 4
let lead_low  = -4
let lead_high = 4
let step = 0
while step < 8
  let test_lag  = (lag_low + lag_high) / 2
  let test_lead = (lead_low + lead_high) / 2
  alterparam after_lag = $&test_lag
  alterparam after_lead = $&test_lead
  reset
  tran 10p 16.6n
  let vq = v(xdut.qp) - v(xdut.qn)
  meas tran qlag find vq at=11.4n
  meas tran qlead find vq at=16.4n

  * q high means lead, so the flip point lies above the tested skew
  if qlag > 0
    let lag_low = test_lag
  else
    let lag_high = test_lag
  end
  if qlead > 0
    let lead_low = test_lead
  else
    let lead_high = test_lead
  end
  let step = step + 1
end

let flip_after_lag_ps  = (lag_low + lag_high) / 2
let flip_after_lead_ps = (lead_low + lead_high) / 2
let hysteresis_ps      = flip_after_lead_ps - flip_after_lag_ps
echo flip_after_lag_ps = $&flip_after_lag_ps
echo flip_after_lead_ps = $&flip_after_lead_ps
echo hysteresis_ps = $&hysteresis_ps
.endc

.end
