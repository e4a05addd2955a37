* ----------------------------------------------------------------------------
* tvc_amp.spice    time-to-voltage difference amplifier
* ----------------------------------------------------------------------------

.subckt tvc_amp ap an bp bn outp outn ib pd vdda vssa

* bias diode and pd clamp, tails 6 x 40 uA = 0.24 mA each
xmdio    ib     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd     ib     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmta     ta     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32
xmtb     tb     ib     vssa   vssa  sky130_fd_pr__nfet_01v8 w=24 l=0.3 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* a pair, 10 um so the output node stays light (tail current over node
* capacitance sets the pulse), L = 0.3 because at minimum length its offset
* was 2 ps of the detector's sigma
xma1     outn   ap     ta     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xma2     outp   an     ta     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* b pair, crossed, the same size as the a pair
xmb1     outp   bp     tb     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xmb2     outn   bn     tb     vssa  sky130_fd_pr__nfet_01v8 w=10 l=0.3 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* loads, 2 kohm at twice the minimum width for matching, output common
* mode 1.13 to 1.56 V over the corners
xrlp     vdda   outp   vssa          sky130_fd_pr__res_high_po w=2.82 l=15.77
xrln     vdda   outn   vssa          sky130_fd_pr__res_high_po w=2.82 l=15.77

.ends tvc_amp
