current: vdda current, active and in power-down, pins toggling
* ----------------------------------------------------------------------------
* current.sp    supply current with every pin toggling
* ----------------------------------------------------------------------------

.param skew_ps=0 flip=0 pd_level=1 pin_rest=1

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

.include lane7.inc
.include aggressors.inc
vpd pd 0 {pd_level*vdd}

.tran 25p 50n
.save i(vdda)

.control
* every vector is made before the first run, so it outlives each run's plot
let pd_ua = 0
let active_ma = 0
* power-down, all nine pins toggling
alterparam pd_level = 1
reset
run
meas tran pd_average avg i(vdda) from=10n to=50n
let pd_ua = -pd_average * 1e6

* active, 16 strobes after the bias has settled
alterparam pd_level = 0
reset
run
meas tran active_average avg i(vdda) from=10n to=50n
let active_ma = -active_average * 1e3

print pd_ua
print active_ma
.endc

.end
