* block_lvc: front end from pin to CML, DQ lane 7 against DQS lane 0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

.param tedge  = {300p/0.8}
.param period = 2.5n
.param tmid   = 0.2n

vdda    vdda 0 {vdd}
vddl    vddl 0 {vdd}
vssa    vssa 0 0
vpd     pd   0 0
vref    vref 0 {0.175*vdd}
iiba    vdda iba 40u
iibb    vdda ibb 40u
iibc    vdda ibc 40u

* ----------------------------------------------------------------------------
* Pins through 50 ohm, same edge times on DQ and DQS
* ----------------------------------------------------------------------------

* The operating point is taken with the pins at vdd/2 and a half-height fall
* follows, so each attenuator starts on its periodic steady state.
vdqpre  dqsrc  dqpre  pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} 0)
vdqsrc  dqpre  0      pulse(0 {vdd} {tmid+period/2-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
rdq     dqsrc  dq     50
vdqspre dqssrc dqspre pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} 0)
vdqssrc dqspre 0      pulse(0 {vdd} {tmid+period/2-tedge/2} {tedge} {tedge} {period/2-tedge} {period})
rdqs    dqssrc dqs    50

* ----------------------------------------------------------------------------
* DQ path on lane 7 of mux A, DQS path on lane 0 of the replica
* ----------------------------------------------------------------------------

xattna  dq   dqa  pd vdda vssa attn
xmuxa   vssa vssa vssa vssa vssa vssa vssa dqa  vdda vdda vdda ina vdda vssa tg_mux8
xlvca   ina  vref outpa outna iba pd vddl vssa lvc

xattnb  dqs  dqsa pd vdda vssa attn
xmuxb   dqsa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa inb vdda vssa tg_mux8
xlvcb   inb  vref outpb outnb ibb pd vdda vssa lvc

* ----------------------------------------------------------------------------
* Polarity input estimate, two quad gates and 10 fF on each output
* ----------------------------------------------------------------------------

vquad   quad 0 {vdd-1.0}
xqpa1   quad outpa quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqpa2   quad outpa quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqna1   quad outna quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqna2   quad outna quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqpb1   quad outpb quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqpb2   quad outpb quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqnb1   quad outnb quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xqnb2   quad outnb quad vssa sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
cwpa    outpa 0 10f
cwna    outna 0 10f
cwpb    outpb 0 10f
cwnb    outnb 0 10f

* ----------------------------------------------------------------------------
* Offset, a third converter on a slow triangle about vref
* ----------------------------------------------------------------------------

vtri    inc 0 pwl(0 {0.175*vdd-0.01} 2.9n {0.175*vdd+0.01} 5.8n {0.175*vdd-0.01})
xlvcc   inc  vref outpc outnc ibc pd vdda vssa lvc

* ----------------------------------------------------------------------------
* Probes and analysis
* ----------------------------------------------------------------------------

eda     da 0 outpa outna 1
edb     db 0 outpb outnb 1
edc     dc 0 outpc outnc 1
eec     ec 0 inc   vref  1

.options method=gear
.tran 2p 5.8n
.save v(dq) v(dqs) v(dqa) v(ina) v(da) v(db) v(dc) v(ec) i(vddl)
+ @m.xlvca.xmpia.msky130_fd_pr__pfet_01v8[id] @m.xlvca.xmpra.msky130_fd_pr__pfet_01v8[id]
+ @m.xlvca.xmpib.msky130_fd_pr__pfet_01v8[id] @m.xlvca.xmprb.msky130_fd_pr__pfet_01v8[id]

* ----------------------------------------------------------------------------
* Figures, rising edge near 3.95 ns and falling edge near 5.2 ns
* ----------------------------------------------------------------------------

.meas tran t_pin_r  when v(dq)='0.5*vdd'   rise=1 td=3n
.meas tran t_pin_f  when v(dq)='0.5*vdd'   fall=1 td=3n
.meas tran t_att_r  when v(dqa)='0.175*vdd' rise=1 td=3n
.meas tran t_att_f  when v(dqa)='0.175*vdd' fall=1 td=3n
.meas tran t_mux_r  when v(ina)='0.175*vdd' rise=1 td=3n
.meas tran t_mux_f  when v(ina)='0.175*vdd' fall=1 td=3n
.meas tran t_out_r  when v(da)=0 rise=1 td=3n
.meas tran t_out_f  when v(da)=0 fall=1 td=3n
.meas tran t_pinb_r when v(dqs)='0.5*vdd'  rise=1 td=3n
.meas tran t_pinb_f when v(dqs)='0.5*vdd'  fall=1 td=3n
.meas tran t_outb_r when v(db)=0 rise=1 td=3n
.meas tran t_outb_f when v(db)=0 fall=1 td=3n

.meas tran frontend_delay_ps      param='(t_out_r-t_pin_r)*1e12'
.meas tran frontend_fall_delay_ps param='(t_out_f-t_pin_f)*1e12'
.meas tran frontend_rise_fall_ps  param='((t_out_f-t_pin_f)-(t_out_r-t_pin_r))*1e12'
.meas tran frontend_match_ps      param='((t_out_r-t_pin_r)-(t_outb_r-t_pinb_r))*1e12'
.meas tran frontend_match_fall_ps param='((t_out_f-t_pin_f)-(t_outb_f-t_pinb_f))*1e12'

* stage by stage
.meas tran attn_rise_fall_ps param='((t_att_f-t_pin_f)-(t_att_r-t_pin_r))*1e12'
.meas tran mux_rise_fall_ps  param='((t_mux_f-t_att_f)-(t_mux_r-t_att_r))*1e12'
.meas tran lvc_rise_fall_ps  param='((t_out_f-t_mux_f)-(t_out_r-t_mux_r))*1e12'
.meas tran lvc_delay_ps      param='(t_out_r-t_mux_r)*1e12'

* slope over 40 mV about the zero crossing
.meas tran t_lo_r when v(da)=-0.02 rise=1 td=3n
.meas tran t_hi_r when v(da)=0.02  rise=1 td=3n
.meas tran t_hi_f when v(da)=0.02  fall=1 td=3n
.meas tran t_lo_f when v(da)=-0.02 fall=1 td=3n
.meas tran lvc_slope_mv_ps      param='0.04e-9/(t_hi_r-t_lo_r)'
.meas tran lvc_slope_fall_mv_ps param='0.04e-9/(t_lo_f-t_hi_f)'

* pair current where the input crosses vref, both pairs summed
.meas tran id_ina_r  find @m.xlvca.xmpia.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' rise=1 td=3n
.meas tran id_inb_r  find @m.xlvca.xmpib.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' rise=1 td=3n
.meas tran id_refa_r find @m.xlvca.xmpra.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' rise=1 td=3n
.meas tran id_refb_r find @m.xlvca.xmprb.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' rise=1 td=3n
.meas tran id_ina_f  find @m.xlvca.xmpia.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' fall=1 td=3n
.meas tran id_inb_f  find @m.xlvca.xmpib.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' fall=1 td=3n
.meas tran id_refa_f find @m.xlvca.xmpra.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' fall=1 td=3n
.meas tran id_refb_f find @m.xlvca.xmprb.msky130_fd_pr__pfet_01v8[id] when v(ina)='0.175*vdd' fall=1 td=3n
.meas tran lvc_pair_rise_ua param='(id_ina_r+id_inb_r+id_refa_r+id_refb_r)*1e6'
.meas tran lvc_pair_fall_ua param='(id_ina_f+id_inb_f+id_refa_f+id_refb_f)*1e6'

* offset, mean of the up and down crossings cancels the output lag
.meas tran off_up   find v(ec) when v(dc)=0 rise=1
.meas tran off_down find v(ec) when v(dc)=0 fall=1
.meas tran lvc_offset_mv param='(off_up+off_down)*500'

* converter A supply current, ib excluded
.meas tran ivddl avg i(vddl) from=3n to=5.5n
.meas tran lvc_ma param='-ivddl*1e3'

.end
