* ----------------------------------------------------------------------------
* lvc.spice    CMOS-to-CML level converter, PMOS input, folded
* ----------------------------------------------------------------------------

.subckt lvc in vref outp outn ib pd vdda vssa

* ----------------------------------------------------------------------------
* Input pairs
* ----------------------------------------------------------------------------

* Two pairs share the input, the folding nodes and the loads. Their rise
* against fall errors have opposite signs and opposite trends over corners:
* the shared-source pair slews its common source on one edge only, the
* degenerated pair loads the input unevenly. Weighted 1:2 with the capacitor
* below, the out-of-phase offset stays within about 2 ps at every corner.

* Each input device sits in its own well tied to its source. With the wells
* on vdda, the gate-to-well capacitance of an off device put supply ripple on
* the attenuator output, and more so on a high input than a low one.

* shared-source pair, 63 uA tail, about 4 uA/um at the crossing
xmpia fn    in    csa   csa  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpra fp    vref  csa   csa  sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmta  csa   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* feeds the common source from the input, 20 fF, set on the offset bench
xcca  in    csa   sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* degenerated pair, split 63 uA tails, 2.8 kohm between the sources
xmpib fn    in    sb1   sb1  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmprb fp    vref  sb2   sb2  sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
xmtb1 sb1   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtb2 sb2   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrdeg sb1   sb2   vssa sky130_fd_pr__res_high_po w=1.41 l=12

* ----------------------------------------------------------------------------
* Folded cascode and loads
* ----------------------------------------------------------------------------

* sinks, 250 uA each, above the 190 uA that the pairs can steer
xmsp  fp    ibf   vssa  vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.6 ps=101
xmsn  fn    ibf   vssa  vssa sky130_fd_pr__nfet_01v8 w=50 l=0.5 nf=2 ad=7.25 as=14.5 pd=50.6 ps=101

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

* The bias line carries supply ripple from its source mirror. The mirror
* gates take it through 10 kohm and 1 pF (10 ns), which settles well inside
* the wake-up time and keeps the tails steady at 100 MHz.
xrib  ib    ibf   vssa  sky130_fd_pr__res_high_po w=0.69 l=21
xcib  ibf   vssa  sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* The tail reference sits on a replica of one pair device, so the mirror
* runs at the tail's own drain voltage (0.3 V at the slow corner).
xma   pb    ibf   vssa  vssa sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmrp  pb    vref  rep   vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpb  rep   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=5.1 l=0.5 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8

* holds pb against tail drain coupling and supply ripple
xcpb  vdda  pb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* cascode gate, one Vgs plus 0.35 V across rb
xmb   ncas  pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=2.55 l=0.5 nf=1 ad=0.74 as=0.74 pd=5.68 ps=5.68
xrb   ncas  nrep  vssa  sky130_fd_pr__res_high_po w=0.69 l=73
xmr   nrep  nrep  vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends lvc
