* ----------------------------------------------------------------------------
* tg_mux8.spice    8:1 two-level transmission-gate multiplexer
* ----------------------------------------------------------------------------

.subckt tg_mux8 in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 out vdda vssa

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

* lane gates, NMOS passes the 0.175 vquiet crossing, PMOS minimum
xmn0   in0    en0    grp0   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp0   in0    enb0   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn1   in1    en1    grp0   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp1   in1    enb1   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn2   in2    en2    grp0   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp2   in2    enb2   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn3   in3    en3    grp0   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp3   in3    enb3   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn4   in4    en4    grp1   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp4   in4    enb4   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn5   in5    en5    grp1   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp5   in5    enb5   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn6   in6    en6    grp1   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp6   in6    enb6   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmn7   in7    en7    grp1   vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmp7   in7    enb7   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group pass gates
xmng0  grp0   s2b    out    vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmpg0  grp0   s2     out    vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmng1  grp1   s2     out    vssa sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
xmpg1  grp1   s2b    out    vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* isolation, grounds the idle group node
xmiso0 grp0   s2     vssa   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiso1 grp1   s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_out  out  vssa 10f
cw_grp0 grp0 vssa 5f
cw_grp1 grp1 vssa 5f

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

* select inverters
xmpi0  s0b    sel0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni0  s0b    sel0   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpi1  s1b    sel1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni1  s1b    sel1   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* group select
* Every NMOS gate driver is strong. A weak driver lets the gate follow the
* channel for a few hundred ps, which costs several ps of rise against fall.
xmpi2  s2b    sel2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmni2  s2b    sel2   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps2  s2     s2b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2  s2     s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lane NAND3 and gate driver
* lane 0
xmpa00 enb0   s0b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa01 enb0   s1b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa02 enb0   s2b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna00 enb0   s0b    na0    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna01 na0    s1b    nb0    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna02 nb0    s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe0  en0    enb0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne0  en0    enb0   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 1
xmpa10 enb1   sel0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa11 enb1   s1b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa12 enb1   s2b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna10 enb1   sel0   na1    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna11 na1    s1b    nb1    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna12 nb1    s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe1  en1    enb1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne1  en1    enb1   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 2
xmpa20 enb2   s0b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa21 enb2   sel1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa22 enb2   s2b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna20 enb2   s0b    na2    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna21 na2    sel1   nb2    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna22 nb2    s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe2  en2    enb2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne2  en2    enb2   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 3
xmpa30 enb3   sel0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa31 enb3   sel1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa32 enb3   s2b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna30 enb3   sel0   na3    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna31 na3    sel1   nb3    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna32 nb3    s2b    vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe3  en3    enb3   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne3  en3    enb3   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 4
xmpa40 enb4   s0b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa41 enb4   s1b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa42 enb4   sel2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna40 enb4   s0b    na4    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna41 na4    s1b    nb4    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna42 nb4    sel2   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe4  en4    enb4   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne4  en4    enb4   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 5
xmpa50 enb5   sel0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa51 enb5   s1b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa52 enb5   sel2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna50 enb5   sel0   na5    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna51 na5    s1b    nb5    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna52 nb5    sel2   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe5  en5    enb5   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne5  en5    enb5   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 6
xmpa60 enb6   s0b    vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa61 enb6   sel1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa62 enb6   sel2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna60 enb6   s0b    na6    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna61 na6    sel1   nb6    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna62 nb6    sel2   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe6  en6    enb6   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne6  en6    enb6   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* lane 7
xmpa70 enb7   sel0   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa71 enb7   sel1   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa72 enb7   sel2   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna70 enb7   sel0   na7    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna71 na7    sel1   nb7    vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmna72 nb7    sel2   vssa   vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpe7  en7    enb7   vquiet   vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmne7  en7    enb7   vssa   vssa sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ----------------------------------------------------------------------------
* Quiet supply for the gates
* ----------------------------------------------------------------------------

* The pass gates couple their gate voltage into the signal at the attenuator
* output, and supply ripple moved the out-of-phase flip point by several ps.
* The decoder and every gate in this cell run from an RC-filtered rail
* (50 kohm, 2 pF, 100 ns), which carries current only when sel moves.
xrq    vdda   vquiet vssa sky130_fd_pr__res_high_po w=0.35 l=55
xcq    vquiet vssa   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends tg_mux8
