budget_offset: skew at which the decision flips, lane 7, for the mismatch budget scripts
* ----------------------------------------------------------------------------
* budget_offset.sp    bisection deck that the budget scripts cut down
* ----------------------------------------------------------------------------

.param skew_ps=0 flip=0 pin_rest=1

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* DQS and lane 7, the other lanes at rest
.include lane7.inc
vdq0 s_dq0 0 0
vdq1 s_dq1 0 0
vdq2 s_dq2 0 0
vdq3 s_dq3 0 0
vdq4 s_dq4 0 0
vdq5 s_dq5 0 0
vdq6 s_dq6 0 0
vpd  pd    0 0

* the strobe at 5 ns is read from the capture flop at 8.5 ns
.tran 10p 9n
.save v(capq) v(vccd)

.control
* every vector is made before the first run, so it outlives each run's plot
let threshold = 0
let middle = 0
let low = -25
let high = 25
let step = 0

* 50 ps over 2^10 leaves 0.05 ps
while step < 10
  let middle = (low + high) / 2
  alterparam skew_ps = $&middle
  reset
  run
  meas tran decision find v(capq) at=8.5n
  let threshold = v(vccd)[0] / 2
  if decision > threshold
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

let offset_ps = (low + high) / 2
let offset_abs_ps = abs(offset_ps)
print offset_ps
print offset_abs_ps
.endc

.end
