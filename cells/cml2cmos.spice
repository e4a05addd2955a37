* ----------------------------------------------------------------------------
* cml2cmos.spice   CML to CMOS converter for lead
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out ib pd vdda vssa

* bias line termination and pd clamp
* The comparator below runs from its own foot switch, so the bias line only
* needs a diode to sit on. A stacked pair with a mirror load does not fit
* under 1.62 V at -40 C.
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pd inverter
xmpdp    pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn    pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* pseudo-differential pair, sources near vssa so both stay saturated
* Long L keeps each branch near 100 uA with its gate at the CML high level.
xmi1     a      inp    foot   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmi2     z      inn    foot   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmft     foot   pdb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* unity mirror, so z swings where the two branch currents cross
xmp1     a      a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2     z      a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold z low in pd
xmzl     z      pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output buffer
xmb1p    zb     z      vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb1n    zb     z      vssa   vssa  sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmb2p    out    zb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n    out    zb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends cml2cmos
