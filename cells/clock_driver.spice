* ----------------------------------------------------------------------------
* clock_driver.spice latch clock buffer, replica of tvc_amp
* ----------------------------------------------------------------------------

.subckt clock_driver bp bn clkp clkn ib pd vdda vssa

* bias diode and pd clamp, tails as in tvc_amp
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmta     ta     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmtb     tb     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* a pair at rest on the common-mode node, a copy of the tvc_amp a pair
xma1     clkp   top    ta     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xma2     clkn   top    ta     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* b pair, crossed, a copy of the tvc_amp b pair
xmb1     clkn   bp     tb     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb2     clkp   bn     tb     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* loads, shorter than in tvc_amp, so the clock crosses near the peak of the conversion pulse
xrlp     top    clkn   vssa          sky130_fd_pr__res_high_po w=1.41 l=3
xrln     top    clkp   vssa          sky130_fd_pr__res_high_po w=1.41 l=3

* common-mode shift, carries both tails
xrcm     vdda   top    vssa          sky130_fd_pr__res_high_po w=2.85 l=7.2

.ends clock_driver
