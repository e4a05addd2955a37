* ----------------------------------------------------------------------------
* lvc.spice    CMOS-to-CML level converter, PMOS input, folded
* ----------------------------------------------------------------------------

.subckt lvc in vref outp outn ib pd vdda vssa

* ----------------------------------------------------------------------------
* Input pair and tail
* ----------------------------------------------------------------------------

* pair, about 4 uA/um at the crossing, shared source in the middle
xmpi  fn    in    cs    vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.2 ps=24.6
xmpr  fp    vref  cs    vdda sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=6.96 as=3.48 pd=49.2 ps=24.6

* tail, 190 uA, drain on the inner diffusion
xmt   cs    pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=48 l=0.5 nf=2 ad=6.96 as=13.9 pd=48.6 ps=97.2

* The common source follows the lower gate, so it slews on a rising input
* and stands still on a falling one. This capacitor feeds it from the input
* so both edges see the same pair current. Sized on block_lvc (about 57 fF).
xcc   in    cs    sky130_fd_pr__cap_mim_m3_1 w=5.2 l=5.2

* ----------------------------------------------------------------------------
* Folded cascode and loads
* ----------------------------------------------------------------------------

* sinks, 250 uA each
xmsp  fp    ib    vssa  vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.6 ps=101
xmsn  fn    ib    vssa  vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.6 ps=101

* common gate
xmcp  outp  ncas  fp    vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6
xmcn  outn  ncas  fn    vssa sky130_fd_pr__nfet_01v8 w=14 l=0.15 nf=1 ad=4.06 as=4.06 pd=28.6 ps=28.6

* loads, 1.6 kohm for 0.3 V swing
xrlp  vdda  outp  vssa sky130_fd_pr__res_high_po w=1.41 l=5.73
xrln  vdda  outn  vssa sky130_fd_pr__res_high_po w=1.41 l=5.73

cw_outp outp vssa 5f
cw_outn outn vssa 5f

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* input diode, power-down clamp
xmd   ib    ib    vssa  vssa sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xmpd  ib    pd    vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The tail reference sits on a replica of one pair device, so the mirror
* runs at the tail's own drain voltage (0.3 V at the slow corner).
xma   pb    ib    vssa  vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp  pb    vref  rep   vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpb  rep   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=5.1 l=0.5 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8

* holds pb against tail drain coupling and supply ripple
xcpb  vdda  pb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cascode gate, one Vgs plus 0.35 V across rb
xmb   ncas  pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=2.55 l=0.5 nf=1 ad=0.74 as=0.74 pd=5.68 ps=5.68
xrb   ncas  nrep  vssa  sky130_fd_pr__res_high_po w=0.69 l=73
xmr   nrep  nrep  vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lvc
