* ----------------------------------------------------------------------------
* skew_core.spice  polarity, conversion amplifier and latch core
* ----------------------------------------------------------------------------

.subckt skew_core ap an bp bn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa

* polarity cells, identical apart from flip
xpola   ap   an   flip pap  pan  ib2 pd vdda vssa polarity
xpolb   bp   bn   vssa pbp  pbn  ib3 pd vdda vssa polarity

* conversion amplifier
xtvc    pap  pan  pbp  pbn  dp   dn   ib4 pd vdda vssa tvc_amp

* latch clock from the DQS path
xclk    pbp  pbn  clkp clkn ib5 pd vdda vssa clock_driver

* twin clock driver, loads polarity A like the real one loads polarity B
xtwin   pap  pan  tclkp tclkn ib6 pd vdda vssa clock_driver

* decision latch
xlat    dp   dn   clkp clkn qp qn ib7 pd vdda vssa cml_latch

* twin of the latch clock inputs, 22 um of gate on each side
xtwlm1  vssa tclkn vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xtwlm2  vssa tclkp vssa vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xtwls1  vssa tclkp vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtwls2  vssa tclkn vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16


.ends skew_core
