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
* degenerated pair loads the input unevenly. Weighted about 1:4 with the
* capacitor below, the out-of-phase offset stays within about 2 ps at every
* corner.

* Each input device sits in its own well tied to its source. With the wells
* on vdda, the gate-to-well capacitance of an off device put supply ripple on
* the attenuator output, and more so on a high input than a low one.

* Both pairs are twice the width they had at the same currents, so their
* offset is 1/sqrt(2) of what it was (they set most of the converter's share
* of the offset sigma). The input capacitance rises from 27 to 44 fF, and
* the attenuator's C2 is smaller for it.

* shared-source pair, 78 uA tail, about 2 uA/um at the crossing
xmpia fn    in    csa   csa  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmpra fp    vref  csa   csa  sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xmta  csa   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* Feeds the common source from the input. It sets the out-of-phase balance:
* with the wider pairs and the schematic core 32 fF gave -5.6, -9.3 and
* -2.1 ps (typical, slow, fast) and 13 fF +1.3, +3.2 and +1.4 ps (nominal
* values). The extracted core moved the balance by +1.6 to +3 ps, so the
* square is 3.18 um (22 fF at typical) instead of 2.94 um. 21 and 23 fF gave
* 2.6 and 1.0 ps at the slow corner, and the ripple shift there was least
* at 22 fF.
xcca  in    csa   sky130_fd_pr__cap_mim_m3_1 w=3.18 l=3.18

* degenerated pair, split 149 uA tails, 1.4 kohm between the sources
xmpib fn    in    sb1   sb1  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmprb fp    vref  sb2   sb2  sky130_fd_pr__pfet_01v8 w=64 l=0.15 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
xmtb1 sb1   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=38 l=0.5 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16
xmtb2 sb2   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=38 l=0.5 nf=2 ad=5.51 as=11.02 pd=38.58 ps=77.16
xrdeg sb1   sb2   vssa sky130_fd_pr__res_high_po w=2.82 l=12

* ----------------------------------------------------------------------------
* Folded cascode and loads
* ----------------------------------------------------------------------------

* Sinks, 400 uA each, just above the 376 uA that the pairs can steer. A sink
* current error refers to the input divided by the pair's gm, so the sinks
* run at L = 1 um with 0.15 V of source degeneration to cut their gm.
xmsp  fp    ibf   dsp   vssa sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.2 ps=121.8
xmsn  fn    ibf   dsn   vssa sky130_fd_pr__nfet_01v8 w=80 l=1 nf=4 ad=11.6 as=17.4 pd=81.2 ps=121.8

* degeneration, ten units of the diode's resistor in parallel
xrsp0  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp1  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp2  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp3  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp4  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp5  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp6  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp7  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp8  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsp9  dsp   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn0  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn1  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn2  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn3  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn4  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn5  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn6  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn7  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn8  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3
xrsn9  dsn   vssa  vssa sky130_fd_pr__res_high_po w=1.41 l=16.3

* common gate
xmcp  outp  ncas  fp    vssa sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.6 ps=57.2
xmcn  outn  ncas  fn    vssa sky130_fd_pr__nfet_01v8 w=28 l=0.15 nf=2 ad=4.06 as=8.12 pd=28.6 ps=57.2

* Loads, 1 kohm for 0.38 V swing, the same drop at full current as before
* the sinks were doubled. They carry 210 uA at the crossing, so each
* percent between them is about 1.9 ps, and they are drawn at four times
* the minimum width.
xrlp  vdda  outp  vssa sky130_fd_pr__res_high_po w=5.64 l=16.1
xrln  vdda  outn  vssa sky130_fd_pr__res_high_po w=5.64 l=16.1

cw_outp outp vssa 5f
cw_outn outn vssa 5f

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------

* input diode with the sinks' degeneration, power-down clamp
xmd   ib    ib    dd    vssa sky130_fd_pr__nfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xrd   dd    vssa  vssa  sky130_fd_pr__res_high_po w=1.41 l=16.3
xmpd  ib    pd    vssa  vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* The bias line carries supply ripple from its source mirror. The mirror
* gates take it through 10 kohm, and the sink gates with 0.3 pF make 1 pF
* (10 ns), which settles well inside the wake-up time and keeps the tails
* steady at 100 MHz.
xrib  ib    ibf   vssa  sky130_fd_pr__res_high_po w=0.69 l=21
xcib  ibf   vssa  sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* The tail reference sits on a replica of one pair device, so the mirror
* runs at the tail's own drain voltage (0.3 V at the slow corner).
xma   pb    ibf   da    vssa sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xra1  da    dam   vssa  sky130_fd_pr__res_high_po w=1.41 l=16.3
xra2  dam   vssa  vssa  sky130_fd_pr__res_high_po w=1.41 l=16.3
xmrp  pb    vref  rep   vdda sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 ad=1.45 as=1.45 pd=10.6 ps=10.6
xmpb  rep   pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=5.1 l=0.5 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8

* holds pb against tail drain coupling and supply ripple
xcpb  vdda  pb    sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Cascode gate, one Vgs plus 0.45 V across rb, so the sinks keep 0.3 V
* across their channel at the slow corner.
xmb   ncas  pb    vdda  vdda sky130_fd_pr__pfet_01v8 w=5.1 l=0.5 nf=1 ad=1.48 as=1.48 pd=10.8 ps=10.8
xrb   ncas  nrep  vssa  sky130_fd_pr__res_high_po w=0.69 l=47.8
xmr   nrep  nrep  vssa  vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends lvc
