* ----------------------------------------------------------------------------
* cml2cmos.spice   CML to CMOS converter for lead
* ----------------------------------------------------------------------------

.subckt cml2cmos inp inn out ib pd vdda vssa

* bias diode, pd clamp and tails (80 uA each)
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmt1     t1     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmt2     t2     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pd inverter
xmpdp    pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn    pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ----------------------------------------------------------------------------
* Level shift
* ----------------------------------------------------------------------------

* The latch output sits near vdda, so an NMOS pair there has its source near
* 0.8 V at the slow corner, above where a PMOS diode load would sit. This
* stage widens the swing and drops the common mode for the next pair.
xmi1     y1     inp    t1     vssa  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmi2     y2     inn    t1     vssa  sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 4.7 kohm loads, 0.38 V swing
xry1     ytop   y1     vssa          sky130_fd_pr__res_high_po w=0.69 l=10
xry2     ytop   y2     vssa          sky130_fd_pr__res_high_po w=0.69 l=10

* 1.8 kohm under both loads, 0.15 V common-mode drop
xrcm     vdda   ytop   vssa          sky130_fd_pr__res_high_po w=1.41 l=8

* ----------------------------------------------------------------------------
* Comparator with mirror load
* ----------------------------------------------------------------------------

xm3      a      y2     t2     vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4      z      y1     t2     vssa  sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp1     a      a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp2     z      a      vdda   vdda  sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ----------------------------------------------------------------------------
* Output gate
* ----------------------------------------------------------------------------

* out = z and not pd. z is left floating in pd: clamping it would open a path
* from vdda through the mirror diode and both comparator devices.
* z cannot fall below the comparator's source (about 0.9 V at the fast
* corner), so the z input has a weak long NMOS to raise its trip point.
xmgpz    zb     z      vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmgpd    zb     pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmgnz    zb     z      gs     vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmgnd    gs     pdb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmb2p    out    zb     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmb2n    out    zb     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_y1    y1     vssa   3f
cw_y2    y2     vssa   3f

.ends cml2cmos
