* ----------------------------------------------------------------------------
* pin_stage.spice    pin-facing inverter, both rails cut in pd
* ----------------------------------------------------------------------------

.subckt pin_stage in pd out vdda vssa
* pd inverter
xmpdp   pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn   pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gated inverter, both rails cut in pd. The enables sit next to the output
* so that the inner nodes swing rail to rail and draw no charge in pd.
xmpi    pu     in     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe    out    pd     pu     vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne    out    pdb    pn     vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni    pn     in     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output held high in pd
xmph    out    pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends pin_stage
