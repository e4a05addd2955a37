* ----------------------------------------------------------------------------
* polarity.spice   Gilbert polarity switch, CML in and out
* ----------------------------------------------------------------------------

.subckt polarity inp inn flip outp outn ib pd vdda vssa

* bias diode and pd clamp, L = 0.3 for mirror accuracy
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* tail, 7 x 40 uA = 0.28 mA, 0.2 V or more at the slow corner
xmtail   tail   ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=28 l=0.3 nf=7 ad=4.64 as=4.64 pd=34.32 ps=34.32

* Both mode gates come from equal inverters, so the on gate sees the same
* driver in either mode and the two cells stay matched.
xmfp1    flipb  flip   vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn1    flipb  flip   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmfp2    flipd  flipb  vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfn2    flipd  flipb  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* mode pair, full gate drive so it sits in triode, wide so it costs under 0.1 V
xmsd     sd     flipb  tail   vssa  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmsx     sx     flipd  tail   vssa  sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* signal quad, direct and crossed, 24 um for matching (each mV here is
* about 0.8 ps, since the converter output carries only 1.3 mV/ps)
xmq1     outn   inp    sd     vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmq2     outp   inn    sd     vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmq3     outp   inp    sx     vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74
xmq4     outn   inn    sx     vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=4 ad=3.48 as=5.22 pd=25.16 ps=37.74

* loads, 1.2 kohm, twice the minimum width for matching
xrlp     vdda   outp   vssa          sky130_fd_pr__res_high_po w=2.82 l=9.16
xrln     vdda   outn   vssa          sky130_fd_pr__res_high_po w=2.82 l=9.16

.ends polarity
