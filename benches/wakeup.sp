wakeup: power-down release to the first of only correct decisions
* ----------------------------------------------------------------------------
* wakeup.sp    decisions from power-down release
* ----------------------------------------------------------------------------

.param skew_ps=5 flip=1 pin_rest=1
.param lead_expected={skew_ps < 0 ? 1 : 0}

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* out-of-phase, the slower mode to settle, with the pins toggling through power-down
.include lane7.inc
.include aggressors.inc
vpd pd 0 pwl(0 {vdd} 1n {vdd} 1.1n 0)
vexpected expected 0 {lead_expected}

* after a long power-down with the pins toggling each attenuator rests at the pin average
.ic v(xdut.adq0)={vdd/2} v(xdut.adq1)={vdd/2} v(xdut.adq2)={vdd/2} v(xdut.adq3)={vdd/2}
.ic v(xdut.adq4)={vdd/2} v(xdut.adq5)={vdd/2} v(xdut.adq6)={vdd/2} v(xdut.adq7)={vdd/2}
.ic v(xdut.adqs)={vdd/2}

.tran 25p 160n
.save v(capq) v(vccd) v(expected) v(xdut.vref) v(lead) v(strobe) i(vdda)

.control
run

* waveforms for the datasheet's wake-up plot
wrdata wakeup.csv -i(vdda) v(xdut.vref) v(strobe) v(capq)
let threshold = v(vccd)[0] / 2
let wanted = v(expected)[0]

* walk back from the last strobe (152.5 ns, read at 156 ns) to the first wrong decision
let strobe = 60
let valid = 1
let first_good = -1
while strobe >= 0
  let rise = 2.5e-9 + strobe * 2.5e-9
  let read = rise + 3.5e-9
  meas tran decision find v(capq) at=$&read
  let bit = 0
  if decision > threshold
    let bit = 1
  end
  if valid > 0
    if abs(bit - wanted) < 0.5
      let first_good = rise
    else
      let valid = 0
    end
  end
  let strobe = strobe - 1
end

* A wrong last decision leaves the walk on the edge of its window, and no
* lasting valid decision was seen, so the figure fails.
if first_good < 0
  echo "wakeup: the decision of the last strobe, at 152.5 ns, was wrong, so no lasting valid decision was seen in the run"
  let valid_ns = 1e4
else
  let valid_ns = (first_good - 1.05e-9) * 1e9
end
print valid_ns
.endc

.end
