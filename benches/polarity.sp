polarity: wrong decisions at one skew and mode
* ----------------------------------------------------------------------------
* polarity.sp    decisions over four strobes at a fixed skew
* ----------------------------------------------------------------------------

.param skew_ps=5 flip=0
.param lead_expected={skew_ps < 0 ? 1 : 0}

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* DQS, lane 7 and the aggressor lanes, powered up
.include lane7.inc
.include aggressors.inc
vpd   pd   0 0

.tran 25p 19n
.save v(capq) v(lead) v(strobe)

* strobes at 7.5, 10, 12.5 and 15 ns, each read from the capture flop one period on
.meas tran q1 find v(capq) at=11n
.meas tran q2 find v(capq) at=13.5n
.meas tran q3 find v(capq) at=16n
.meas tran q4 find v(capq) at=18.5n
.meas tran errors param='abs(lead_expected-floor(q1/vccd+0.5)) + abs(lead_expected-floor(q2/vccd+0.5)) + abs(lead_expected-floor(q3/vccd+0.5)) + abs(lead_expected-floor(q4/vccd+0.5))'

.end
