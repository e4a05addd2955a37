core: wrong decisions of skew_core fed by its level converters
* ----------------------------------------------------------------------------
* core.sp    skew_core alone, fed by both level converters
* ----------------------------------------------------------------------------

.param skew_ps=5 flip=0
.param lead_expected={skew_ps < 0 ? 1 : 0}
.param level={0.35*vdd}
.param shift={skew_ps*1p}
.param dq_low={flip*level} dq_high={level-flip*level}

.include ../cells/lvc.spice
.include ../cells/cml2cmos.spice
.include ../cells/bias.spice

vdda vdda 0 {vdd}
vssa vssa 0 0
vpd  pd   0 0
vflip flip 0 {flip*vdd}

* ----------------------------------------------------------------------------
* Converter inputs at the attenuated pin level, through 50 ohm
* ----------------------------------------------------------------------------

* Each input starts at its mean and takes a half step to its low level
* before the first full edge, as the pins do in the detector benches.
vdqs s_dqs 0 pwl(0 {level/2} 1n {level/2} 1.1875n 0 2.5n 0 2.875n {level} 3.75n {level} 4.125n 0 5n 0) r=2.5n
vdq  s_dq  0 pwl(0 {level/2} {1n+shift} {level/2} {1.1875n+shift} {dq_low} {2.5n+shift} {dq_low}
+ {2.875n+shift} {dq_high} {3.75n+shift} {dq_high} {4.125n+shift} {dq_low} {5n+shift} {dq_low})
+ r={2.5n+shift}
rdqs s_dqs mxb 50
rdq  s_dq  mxa 50

xlvca mxa vref lap lan ib0 pd vdda vssa lvc
xlvcb mxb vref lbp lbn ib1 pd vdda vssa lvc
xbias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vref bias_ok vdda vssa bias

* ----------------------------------------------------------------------------
* Core and its load
* ----------------------------------------------------------------------------

xcore lap lan lbp lbn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa skew_core
xout qp qn lead ib8 pd vdda vssa cml2cmos

* lead captured one DQS period on, as the PHY flop does
vccd vccd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2.5n 50p 50p 1.2n 2.5n)
xcapture clk lead 0 0 vccd vccd capq sky130_fd_sc_hd__dfxtp_1

.tran 10p 19n
.save v(capq) v(lead)

* strobes at 7.5, 10, 12.5 and 15 ns, each read from the capture flop one period on
.meas tran q1 find v(capq) at=11n
.meas tran q2 find v(capq) at=13.5n
.meas tran q3 find v(capq) at=16n
.meas tran q4 find v(capq) at=18.5n
.meas tran errors param='abs(lead_expected-floor(q1/vdd+0.5)) + abs(lead_expected-floor(q2/vdd+0.5)) + abs(lead_expected-floor(q3/vdd+0.5)) + abs(lead_expected-floor(q4/vdd+0.5))'

.end
