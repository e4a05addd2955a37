* block_mux: attenuators and 8:1 multiplexer on lane 7, seven aggressor lanes

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

.param tedge  = {300p/0.8}
.param period = 2.5n
.param tmid   = 0.2n

vdda    vdda 0 {vdd}
vssa    vssa 0 0
vpd     pd   0 0
vref    vref 0 {0.175*vdd}
iiba    vdda iba 40u
iibr    vdda ibr 40u

* ----------------------------------------------------------------------------
* Pins through 50 ohm, aggressors carry the opposite data
* ----------------------------------------------------------------------------

* The operating point is taken with the pins at vdd/2 and a half-height edge
* follows, so each attenuator starts on its periodic steady state.
vdqpre  dqsrc  dqpre  pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} 0)
vdqsrc  dqpre  0      pulse(0 {vdd} {tmid+period/2-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
vagpre  agsrc  agpre  pwl(0 {-vdd/2} {tmid} {-vdd/2} {tmid+tedge/2} 0)
vagsrc  agpre  0      pulse({vdd} 0 {tmid+period/2-tedge/2} {tedge} {tedge} {period/2-tedge} {period})

rdq7    dqsrc dq7 50
rdq0    agsrc dq0 50
rdq1    agsrc dq1 50
rdq2    agsrc dq2 50
rdq3    agsrc dq3 50
rdq4    agsrc dq4 50
rdq5    agsrc dq5 50
rdq6    agsrc dq6 50

* ----------------------------------------------------------------------------
* Attenuators, multiplexer on lane 7, converter as the load
* ----------------------------------------------------------------------------

xattn0  dq0 a0 pd vdda vssa attn
xattn1  dq1 a1 pd vdda vssa attn
xattn2  dq2 a2 pd vdda vssa attn
xattn3  dq3 a3 pd vdda vssa attn
xattn4  dq4 a4 pd vdda vssa attn
xattn5  dq5 a5 pd vdda vssa attn
xattn6  dq6 a6 pd vdda vssa attn
xattn7  dq7 a7 pd vdda vssa attn

xmux    a0 a1 a2 a3 a4 a5 a6 a7 vdda vdda vdda mout vdda vssa tg_mux8
xlvc    mout vref outp outn iba pd vdda vssa lvc
cloadp  outp 0 40f
cloadn  outn 0 40f

* ----------------------------------------------------------------------------
* On-resistance, a second multiplexer held at the crossing level
* ----------------------------------------------------------------------------

vhold   hold 0 {0.175*vdd}
xmuxr   vssa vssa vssa vssa vssa vssa vssa hold vdda vdda vdda rout vdda vssa tg_mux8
itest   rout 0 10u

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

.options method=gear
.tran 2p 5.8n
.save v(dq7) v(a7) v(mout) v(hold) v(rout) v(a0)

* ----------------------------------------------------------------------------
* Figures, rising edge near 3.95 ns and falling edge near 5.2 ns
* ----------------------------------------------------------------------------

.meas tran t_pin_r when v(dq7)='0.5*vdd'   rise=1 td=3n
.meas tran t_pin_f when v(dq7)='0.5*vdd'   fall=1 td=3n
.meas tran t_att_r when v(a7)='0.175*vdd'  rise=1 td=3n
.meas tran t_att_f when v(a7)='0.175*vdd'  fall=1 td=3n
.meas tran t_mux_r when v(mout)='0.175*vdd' rise=1 td=3n
.meas tran t_mux_f when v(mout)='0.175*vdd' fall=1 td=3n

.meas tran mux_rise_delay_ps param='(t_mux_r-t_pin_r)*1e12'
.meas tran mux_fall_delay_ps param='(t_mux_f-t_pin_f)*1e12'
.meas tran mux_rise_fall_ps  param='((t_mux_f-t_pin_f)-(t_mux_r-t_pin_r))*1e12'

* a ramp through the path lags by its time constant
.meas tran mux_tau_ps param='((t_mux_r-t_att_r)+(t_mux_f-t_att_f))*0.5e12'

.meas tran v_hold avg v(hold) from=3n to=5.5n
.meas tran v_rout avg v(rout) from=3n to=5.5n
.meas tran mux_ron_ohm param='(v_hold-v_rout)/10u'

* attenuator droop through one high phase, zero when compensated
.meas tran v_early find v(a7) at=4.3n
.meas tran v_late  find v(a7) at=5.0n
.meas tran attn_droop_mv param='(v_late-v_early)*1e3'

.end
