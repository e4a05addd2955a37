ripple: flip point shift under supply ripple at eight phases
* ----------------------------------------------------------------------------
* ripple.sp    offset search with and without vdda ripple
* ----------------------------------------------------------------------------

.param skew_ps=0 flip=0 ripple_mvpp=50 ripple_mhz=100
.param ripple_on=0 ripple_phase=0

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

* ripple on vdda alone, its phase taken against the strobe that is read
vdda vdda 0 sin({vdd} {ripple_on*ripple_mvpp*0.5e-3} {ripple_mhz*1e6} 0 0 {ripple_phase})
vssa vssa 0 0

* The operating point sees the supply at its ripple phase, so vref would start
* off its mean and take microseconds to recover through its filter. Both
* filter nodes start at the mean instead, as after a long run with ripple.
.ic v(xdut.vref)={0.175*vdd} v(xdut.xbias.tap)={0.175*vdd}

.include lane7.inc
.include aggressors.inc
vpd pd 0 0

.tran 10p 9n
.save v(capq) v(vccd)

.control
* every vector is made before the first run, so it outlives each run's plot
let threshold = 0
let quiet = 0
let shift_ps = 0
let phase = 0
let moved = 0
let degrees = 0
let low = 0
let high = 0
let middle = 0
let step = 0

* flip point without ripple, 50 ps over 2^10
let low = -25
let high = 25
let step = 0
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
let quiet = (low + high) / 2

* each phase searched within 3 ps of it, 6 ps over 2^7
let shift_ps = 0
let phase = 0
while phase < 8
  alterparam ripple_on = 1
  let degrees = phase * 45
  alterparam ripple_phase = $&degrees
  let low = quiet - 3
  let high = quiet + 3
  let step = 0
  while step < 7
    let middle = (low + high) / 2
    alterparam skew_ps = $&middle
    reset
    run
    meas tran decision find v(capq) at=8.5n
    if decision > threshold
      let low = middle
    else
      let high = middle
    end
    let step = step + 1
  end
  let moved = abs((low + high) / 2 - quiet)
  if moved > shift_ps
    let shift_ps = moved
  end
  let phase = phase + 1
end

print quiet
print shift_ps
.endc

.end
