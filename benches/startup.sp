startup: bias settling from power-down release and from supply ramps
* ----------------------------------------------------------------------------
* startup.sp    bias current and vref settling
* ----------------------------------------------------------------------------

.param start_level=1 ramp_end=1n pd_start=1 release=10n stop=200n

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 pwl(0 {start_level*vdd} {ramp_end} {vdd})
vssa vssa 0 0
vpd  pd   0 pwl(0 {pd_start*vdd} {release} {pd_start*vdd} {release+100p} 0)

* pins quiet, so the supply current is the bias and its mirrors alone
vdqs s_dqs 0 0
vdq0 s_dq0 0 0
vdq1 s_dq1 0 0
vdq2 s_dq2 0 0
vdq3 s_dq3 0 0
vdq4 s_dq4 0 0
vdq5 s_dq5 0 0
vdq6 s_dq6 0 0
vdq7 s_dq7 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vflip flip 0 0

.tran {stop/4000} {stop}
.save i(vdda) v(vdda) v(xdut.vref) v(xdut.bias_ok)

.control
* every vector is made before the first run, so it outlives each run's plot
let bias_ns = 0
let begin = 0
let settled = 0
let dead = 0

* A bias that never starts has no settling edge to find, so each run's end
* state is held to the bands of a running bias first.
let current_least = 1.5e-3
let current_most = 12e-3
let vref_band = 5e-3

* power-down release with the supply up, then 10 us and 100 ns ramps with pd low
let case = 0
while case < 3
  if case = 0
    alterparam start_level = 1
    alterparam pd_start = 1
    alterparam ramp_end = 1n
    alterparam stop = 200n
    let begin = 10.1e-9
  end
  if case = 1
    alterparam start_level = 0
    alterparam pd_start = 0
    alterparam ramp_end = 10u
    alterparam stop = 10.3u
    let begin = 10e-6
  end
  if case = 2
    alterparam start_level = 0
    alterparam pd_start = 0
    alterparam ramp_end = 100n
    alterparam stop = 400n
    let begin = 100e-9
  end
  reset
  run
  let last = length(time) - 1
  let current_end = i(vdda)[last]
  let vref_end = v(xdut.vref)[last]
  let ok_end = v(xdut.bias_ok)[last]
  let vdd_end = v(vdda)[last]
  if abs(current_end) < current_least
    echo "startup: case $&case ends with $&current_end A on vdda, below the band of a running bias"
    let dead = 1
  end
  if abs(current_end) > current_most
    echo "startup: case $&case ends with $&current_end A on vdda, above the band of a running bias"
    let dead = 1
  end
  if abs(vref_end - 0.175 * vdd_end) > vref_band
    echo "startup: case $&case ends with vref at $&vref_end V, outside 0.175 vdd +- 5 mV"
    let dead = 1
  end
  if ok_end < vdd_end / 2
    echo "startup: case $&case ends with bias_ok low"
    let dead = 1
  end
  let current_error = abs(i(vdda) - current_end) - 0.05 * abs(current_end)
  let vref_error = abs(v(xdut.vref) - vref_end) - 1e-3
  let settle_current = begin
  let settle_vref = begin
  meas tran settle_current when current_error=0 cross=last
  meas tran settle_vref when vref_error=0 cross=last
  let settled = (settle_current - begin) * 1e9
  if (settle_vref - begin) * 1e9 > settled
    let settled = (settle_vref - begin) * 1e9
  end
  if settled > bias_ns
    let bias_ns = settled
  end
  let case = case + 1
end

* a bias that did not come up has no start-up time, so the figure fails
if dead > 0
  let bias_ns = 1e4
end
print bias_ns
.endc

.end
