* ----------------------------------------------------------------------------
* cml_latch.spice  master-slave CML latch
* ----------------------------------------------------------------------------

.subckt cml_latch dp dn clkp clkn qp qn ib pd vdda vssa

* bias diode and pd clamp; tails 80 uA (input), 320 uA (regeneration), 120 uA (slave)
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmtin    tin    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=8 l=0.3 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmtrg    trg    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=32 l=0.3 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
xmtsl    tsl    ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=12 l=0.3 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16

* ----------------------------------------------------------------------------
* Master
* ----------------------------------------------------------------------------

* The input pair sits on its own tail with no clock device, so it works at
* the low output level of tvc_amp. It is never switched off, so the held
* state must outweigh a full-scale input of either sign while clkp is high.
* The regeneration tail is 4 times the input tail, because 2.5 times lost
* the state at the fast corner in block_latch.
xmin1    mn     dp     tin    vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmin2    mp     dn     tin    vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* regeneration, on while clkp high; 20 um for a low overdrive when holding
xmrg1    mn     mp     srg    vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmrg2    mp     mn     srg    vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmck1    srg    clkp   trg    vssa  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xmck2    vdda   clkn   trg    vssa  sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74
xrmp     vdda   mp     vssa          sky130_fd_pr__res_high_po w=1.41 l=7.5
xrmn     vdda   mn     vssa          sky130_fd_pr__res_high_po w=1.41 l=7.5

* ----------------------------------------------------------------------------
* Slave
* ----------------------------------------------------------------------------

* Tracks while clkp high. The clock pair is unequal, so the slave opens after
* the master has started to regenerate and closes before the master lets go
* on the falling clock, when a conversion pulse of the other pair of edges
* can sit on the latch input.
xsck1    sst    clkp   tsl    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xsck2    ssh    clkn   tsl    vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* 4 um input pair to limit kickback into the master
xsin1    qn     mp     sst    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsin2    qp     mn     sst    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrg1    qn     qp     ssh    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrg2    qp     qn     ssh    vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrsp     vdda   qp     vssa          sky130_fd_pr__res_high_po w=1.41 l=14
xrsn     vdda   qn     vssa          sky130_fd_pr__res_high_po w=1.41 l=14

* Miller neutralization. When the slave follows a new decision, its output
* swing couples back through the input pair's gate-drain overlap and pulls
* the master towards the previous decision. Each master output also gets the
* overlap of the opposite slave output, through an off device with source and
* drain joined. Its width is set on the extracted core, where 2 um left
* +0.9 ps of decision memory at typical and 4 um +0.2 ps (block_core).
xnu1     qp     mp     qp     vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
xnu2     qn     mn     qn     vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* clkp gate load, evens out the unequal slave clock pair
xckl     vssa   clkp   vssa   vssa  sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16


.ends cml_latch
