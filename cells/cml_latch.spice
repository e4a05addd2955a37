* ----------------------------------------------------------------------------
* cml_latch.spice  master-slave CML latch
* ----------------------------------------------------------------------------

.subckt cml_latch dp dn clkp clkn qp qn ib pd vdda vssa

* bias diode and pd clamp; tails 80 uA (input), 160 uA (regeneration), 120 uA (slave)
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin    tin    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmtrg    trg    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=16 l=0.3 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
xmtsl    tsl    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* The master input pair sits on its own tail with no clock device, so it
* works at the low output level of tvc_amp. Its tail is below the
* regeneration tail, so the held state cannot be overturned.
xmin1    mn     dp     tin    vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin2    mp     dn     tin    vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* master regeneration, on while clkp high, 10 um for a fast decision
xmrg1    mn     mp     srg    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmrg2    mp     mn     srg    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmck1    srg    clkp   trg    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmck2    vdda   clkn   trg    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrmp     vdda   mp     vssa          sky130_fd_pr__res_high_po w=1.41 l=7.5
xrmn     vdda   mn     vssa          sky130_fd_pr__res_high_po w=1.41 l=7.5

* slave, tracks while clkp high; 4 um input pair to limit kickback into the master
xsck1    sst    clkp   tsl    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsck2    ssh    clkn   tsl    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsin1    qn     mp     sst    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin2    qp     mn     sst    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrg1    qn     qp     ssh    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrg2    qp     qn     ssh    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp     vdda   qp     vssa          sky130_fd_pr__res_high_po w=1.41 l=14
xrsn     vdda   qn     vssa          sky130_fd_pr__res_high_po w=1.41 l=14

* wire estimates
cw_mp    mp     vssa   5f
cw_mn    mn     vssa   5f

.ends cml_latch
