polarity: wrong decisions at one skew and mode
* ----------------------------------------------------------------------------
* polarity.sp    decisions over four strobes at a fixed skew
* ----------------------------------------------------------------------------

.param skew_ps=5 flip=0 pin_rest=0
.param lead_expected={skew_ps < 0 ? 1 : 0}

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* DQS, lane 7 and the aggressor lanes, powered up, every pin from its low level
.include lane7.inc
.include aggressors.inc
vpd   pd   0 0

* An operating point with the pins at vdd/2 failed at the slow corner, so the
* pins start at their low level and the latch output is pointed at one
* decision.
.nodeset v(xdut.qp)={vdd} v(xdut.qn)={vdd-0.45}

* The attenuators answer the first full step with a tail that decays over
* about 10 ns, so the strobes read start 25 ns later than the first edge.
.tran 25p 39n
.save v(capq) v(lead) v(strobe)

* strobes at 27.5, 30, 32.5 and 35 ns, each read from the capture flop one period on
.meas tran q1 find v(capq) at=31n
.meas tran q2 find v(capq) at=33.5n
.meas tran q3 find v(capq) at=36n
.meas tran q4 find v(capq) at=38.5n
.meas tran errors param='abs(lead_expected-floor(q1/vccd+0.5)) + abs(lead_expected-floor(q2/vccd+0.5)) + abs(lead_expected-floor(q3/vccd+0.5)) + abs(lead_expected-floor(q4/vccd+0.5))'

.end
