* ----------------------------------------------------------------------------
* measureskew.spice    skew detector top level
* ----------------------------------------------------------------------------

.subckt measureskew dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dqs sel0 sel1 sel2 flip pd
+ lead strobe vdda vssa

* ----------------------------------------------------------------------------
* Attenuators
* ----------------------------------------------------------------------------

xattn0 dq0 adq0 pd vdda vssa attn
xattn1 dq1 adq1 pd vdda vssa attn
xattn2 dq2 adq2 pd vdda vssa attn
xattn3 dq3 adq3 pd vdda vssa attn
xattn4 dq4 adq4 pd vdda vssa attn
xattn5 dq5 adq5 pd vdda vssa attn
xattn6 dq6 adq6 pd vdda vssa attn
xattn7 dq7 adq7 pd vdda vssa attn
xattns dqs adqs pd vdda vssa attn

* twins of the strobe pin stage, so every pin sees the same load
xpin0 dq0 pd twin0 vdda vssa pin_stage
xpin1 dq1 pd twin1 vdda vssa pin_stage
xpin2 dq2 pd twin2 vdda vssa pin_stage
xpin3 dq3 pd twin3 vdda vssa pin_stage
xpin4 dq4 pd twin4 vdda vssa pin_stage
xpin5 dq5 pd twin5 vdda vssa pin_stage
xpin6 dq6 pd twin6 vdda vssa pin_stage
xpin7 dq7 pd twin7 vdda vssa pin_stage

* ----------------------------------------------------------------------------
* Multiplexers
* ----------------------------------------------------------------------------

xmuxa adq0 adq1 adq2 adq3 adq4 adq5 adq6 adq7 sel0 sel1 sel2 mxa vdda vssa tg_mux8

* replica on DQS, lane 0 selected, idle inputs grounded
xmuxb adqs vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa mxb vdda vssa tg_mux8

* ----------------------------------------------------------------------------
* Level converters and core
* ----------------------------------------------------------------------------

xlvca mxa vref lap lan ib0 pd vdda vssa lvc
xlvcb mxb vref lbp lbn ib1 pd vdda vssa lvc

xcore lap lan lbp lbn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa skew_core
xout qp qn lead ib8 pd vdda vssa cml2cmos

* ----------------------------------------------------------------------------
* Strobe and bias
* ----------------------------------------------------------------------------

xstrobe dqs pd strobe vdda vssa strobe
xbias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vref bias_ok vdda vssa bias

* estimated wire loads
cw_mxa  mxa  vssa 10f
cw_mxb  mxb  vssa 10f
cw_lap  lap  vssa 8f
cw_lan  lan  vssa 8f
cw_lbp  lbp  vssa 8f
cw_lbn  lbn  vssa 8f
cw_vref vref vssa 40f
cw_ib0  ib0  vssa 20f
cw_ib1  ib1  vssa 20f
cw_ib2  ib2  vssa 20f
cw_ib3  ib3  vssa 20f
cw_ib4  ib4  vssa 20f
cw_ib5  ib5  vssa 20f
cw_ib6  ib6  vssa 20f
cw_ib7  ib7  vssa 20f
cw_ib8  ib8  vssa 20f
cw_lead lead vssa 10f

.ends measureskew
