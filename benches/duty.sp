duty: decisions with the uncompared DQ edge moved off 50 % duty cycle
* ----------------------------------------------------------------------------
* duty.sp    decisions against DQ duty-cycle error
* ----------------------------------------------------------------------------

.param skew_ps=-5 flip=0 duty_ps=90 pin_rest=1
.param lead_expected={skew_ps < 0 ? 1 : 0}

.include harness.inc
.include ../cells/skew_core.spice
.include ../cells/measureskew.spice

vdda vdda 0 {vdd}
vssa vssa 0 0

* ----------------------------------------------------------------------------
* DQS and lane 7
* ----------------------------------------------------------------------------

* As lane7.inc, except that the DQ edge not compared (falling in phase,
* rising out of phase) moves duty_ps earlier than its 50 % place.
.param edge_shift={skew_ps*1p} duty_shift={duty_ps*1p}
.param dq_low={flip*vdd} dq_high={vdd-flip*vdd}

vdqs s_dqs 0 pwl(0 {vdd/2} 1n {vdd/2} 1.1875n 0 2.5n 0 2.875n {vdd} 3.75n {vdd} 4.125n 0 5n 0) r=2.5n
vdq7 s_dq7 0 pwl(0 {vdd/2} {1n+edge_shift} {vdd/2} {1.1875n+edge_shift} {dq_low} {2.5n+edge_shift} {dq_low}
+ {2.875n+edge_shift} {dq_high} {3.75n+edge_shift-duty_shift} {dq_high}
+ {4.125n+edge_shift-duty_shift} {dq_low} {5n+edge_shift} {dq_low})
+ r={2.5n+edge_shift}

vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vflip flip 0 {flip*vdd}

.include aggressors.inc
vpd   pd   0 0

.tran 10p 19n
.save v(capq) v(lead) v(strobe) v(xdut.lap) v(xdut.lan) v(xdut.lbp) v(xdut.lbn)
+ v(xdut.xcore.dp) v(xdut.xcore.dn) v(xdut.xcore.clkp) v(xdut.xcore.clkn)

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* strobes at 7.5, 10, 12.5 and 15 ns, each read from the capture flop one period on
.meas tran q1 find v(capq) at=11n
.meas tran q2 find v(capq) at=13.5n
.meas tran q3 find v(capq) at=16n
.meas tran q4 find v(capq) at=18.5n
.meas tran errors param='abs(lead_expected-floor(q1/vccd+0.5)) + abs(lead_expected-floor(q2/vccd+0.5)) + abs(lead_expected-floor(q3/vccd+0.5)) + abs(lead_expected-floor(q4/vccd+0.5))'

* skew at the core input and latch input at the clock edge, strobe at 15 ns
.meas tran tdq when v(xdut.lap)=v(xdut.lan) cross=1 from=15n to=15.6n
.meas tran tdqs when v(xdut.lbp)=v(xdut.lbn) cross=1 from=15n to=15.6n
.meas tran core_skew_ps param='(tdq-tdqs)*1e12'
.meas tran vdp find v(xdut.xcore.dp) when v(xdut.xcore.clkp)=v(xdut.xcore.clkn) rise=1 from=15n to=15.8n
.meas tran vdn find v(xdut.xcore.dn) when v(xdut.xcore.clkp)=v(xdut.xcore.clkn) rise=1 from=15n to=15.8n
.meas tran latch_input_mv param='(vdp-vdn)*1e3'

.end
