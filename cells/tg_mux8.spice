* ----------------------------------------------------------------------------
* tg_mux8.spice    8:1 two-level transmission-gate multiplexer
* ----------------------------------------------------------------------------

.subckt tg_mux8 in0 in1 in2 in3 in4 in5 in6 in7 sel0 sel1 sel2 out vdda vssa

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------

* Lane and group gates are folded with the multiplexer side in the shared
* middle diffusion, which halves the junction load behind each switch.

* lane gates, NMOS passes the 0.175 vquiet crossing, PMOS minimum
xmn0   in0    en0    grp0   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp0   in0    enx0   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn1   in1    en1    grp0   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp1   in1    enx1   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn2   in2    en2    grp0   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp2   in2    enx2   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn3   in3    en3    grp0   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp3   in3    enx3   grp0   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn4   in4    en4    grp1   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp4   in4    enx4   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn5   in5    en5    grp1   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp5   in5    enx5   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn6   in6    en6    grp1   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp6   in6    enx6   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmn7   in7    en7    grp1   vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmp7   in7    enx7   grp1   vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* group pass gates
xmng0  grp0   s2b    out    vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmpg0  grp0   s2     out    vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmng1  grp1   s2     out    vssa   sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=3.48 as=1.74 pd=25.16 ps=12.58
xmpg1  grp1   s2b    out    vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* isolation, grounds the idle group node
xmiso0 grp0   s2     vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmiso1 grp1   s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

cw_out  out  vssa 10f
cw_grp0 grp0 vssa 5f
cw_grp1 grp1 vssa 5f

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

* When sel moves, every lane gate opens and the multiplexer nodes are set to
* the attenuator mean (0.175 vdda) before the new lane closes. An idle
* attenuator output is centred on that mean, so to first order the new lane
* starts on its settled level, whatever the data or the phase of the change.

* Output dummy, on while precharging. Closing the new lane takes its channel
* charge from the attenuator, where it would decay with the attenuator time
* constant. The dummy opens just before and gives that charge back. It is
* smaller than the lane gate, which centres the error that is left between
* closing on a high and on a low lane.
xmdo   out    connb  out    vssa   sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=2 ad=1.305 as=2.61 pd=9.58 ps=19.16

* precharge switch
xmpc   tap    pre    out    vssa   sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* divider, on only while precharging
xmpt   top    connd  vdda   vdda   sky130_fd_pr__pfet_01v8 w=10 l=0.18 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrpt   top    tap    vssa   sky130_fd_pr__res_high_po w=0.69 l=15.6
xrpb   tap    vssa   vssa   sky130_fd_pr__res_high_po w=0.69 l=2.6

* ----------------------------------------------------------------------------
* Select timing
* ----------------------------------------------------------------------------

* The timing logic runs from vdda. On the filtered rail its switching charge
* pulled vquiet down by 80 mV, which raised the on-resistance of the new lane
* for the 100 ns that the filter takes to recover.

* Each sel bit reaches the decoder through an RC delay of about 1 ns, and a
* difference across that delay starts the precharge pulse, so every lane
* gate is open before the decoder moves. The pulse outlasts the decoder
* change by about 1.4 ns.
* sel0, early copy, RC delay, late copy
xmpa0  sab0   sel0   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna0  sab0   sel0   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb0  sa0    sab0   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb0  sa0    sab0   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd0   sa0    sr0    vssa   sky130_fd_pr__res_high_po w=0.35 l=45
xcd0   sr0    vssa   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmpc0  sn0    sr0    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc0  sn0    sr0    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd0  sp0    sn0    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd0  sp0    sn0    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sel0 settled, XNOR of the early and late copies
xmpx0a xp0    sa0    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx0b xp0    sn0    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx0c same0  sab0   xp0    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx0d same0  sp0    xp0    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx0a same0  sa0    xn0    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx0b xn0    sn0    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx0c same0  sab0   xm0    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx0d xm0    sp0    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sel1, early copy, RC delay, late copy
xmpa1  sab1   sel1   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna1  sab1   sel1   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb1  sa1    sab1   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb1  sa1    sab1   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd1   sa1    sr1    vssa   sky130_fd_pr__res_high_po w=0.35 l=45
xcd1   sr1    vssa   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmpc1  sn1    sr1    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc1  sn1    sr1    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd1  sp1    sn1    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd1  sp1    sn1    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sel1 settled, XNOR of the early and late copies
xmpx1a xp1    sa1    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx1b xp1    sn1    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx1c same1  sab1   xp1    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx1d same1  sp1    xp1    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx1a same1  sa1    xn1    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx1b xn1    sn1    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx1c same1  sab1   xm1    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx1d xm1    sp1    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sel2, early copy, RC delay, late copy
xmpa2  sab2   sel2   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna2  sab2   sel2   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpb2  sa2    sab2   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb2  sa2    sab2   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrd2   sa2    sr2    vssa   sky130_fd_pr__res_high_po w=0.35 l=45
xcd2   sr2    vssa   sky130_fd_pr__cap_mim_m3_1 w=2.3 l=2.3
xmpc2  sn2    sr2    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnc2  sn2    sr2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpd2  sp2    sn2    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnd2  sp2    sn2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* sel2 settled, XNOR of the early and late copies
xmpx2a xp2    sa2    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx2b xp2    sn2    vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx2c same2  sab2   xp2    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpx2d same2  sp2    xp2    vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx2a same2  sa2    xn2    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx2b xn2    sn2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx2c same2  sab2   xm2    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnx2d xm2    sp2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* any bit moved
xmpy0  moved  same0  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpy1  moved  same1  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpy2  moved  same2  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmny0  moved  same0  ny0    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmny1  ny0    same1  ny1    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmny2  ny1    same2  vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* stretcher, fast attack and RC release
xmst   hold   moved  vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrst   vdda   hold   vssa   sky130_fd_pr__res_high_po w=0.35 l=50
xcst   hold   vssa   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xmph   prew   hold   vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnh   prew   hold   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmppb  preb   prew   vdda   vdda   sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnpb  preb   prew   vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmppre pre    preb   vdda   vdda   sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnpre pre    preb   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output dummy gate, and the divider enable, released after the precharge switch
xmpdv1 conn   pre    vdda   vdda   sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmndv1 conn   pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpdv2 connb  conn   vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmndv2 connb  conn   vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdv3 connd  connb  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmndv3 connd  connb  vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* The new lane gate and the group drivers draw about 100 fC from vquiet,
* which would leave it 40 mV low for the 100 ns of its filter and the new
* lane slow by a few ps. vquiet is tied to vdda from the start of the
* precharge until about 1 ns after the new lane closes.
xmbs   hold2  pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrbs   vdda   hold2  vssa   sky130_fd_pr__res_high_po w=0.35 l=100
xcbs   hold2  vssa   sky130_fd_pr__cap_mim_m3_1 w=3.3 l=3.3
xmpbo1 boost  hold2  vdda   vdda   sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnbo1 boost  hold2  vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpbo2 boostb boost  vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnbo2 boostb boost  vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpbs  vquiet boostb vdda   vdda   sky130_fd_pr__pfet_01v8 w=40 l=0.18 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* ----------------------------------------------------------------------------
* Decoder
* ----------------------------------------------------------------------------

* group select
* Every NMOS gate driver is strong. A weak driver lets the gate follow the
* channel for a few hundred ps, which costs several ps of rise against fall.
xmps2b s2b    sp2    vquiet vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2b s2b    sp2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmps2  s2     s2b    vquiet vquiet sky130_fd_pr__pfet_01v8 w=4 l=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmns2  s2     s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lane NAND3, gated by the precharge pulse, and gate drivers
* lane 0
xmpa00 enb0   sn0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa01 enb0   sn1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa02 enb0   s2b    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna00 enb0   sn0    na0    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna01 na0    sn1    nb0    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna02 nb0    s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe0a ne0    enb0   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe0b en0    pre    ne0    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne0a en0    enb0   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne0b en0    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx0  enx0   en0    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx0  enx0   en0    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 1
xmpa10 enb1   sp0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa11 enb1   sn1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa12 enb1   s2b    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna10 enb1   sp0    na1    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna11 na1    sn1    nb1    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna12 nb1    s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe1a ne1    enb1   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe1b en1    pre    ne1    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne1a en1    enb1   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne1b en1    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx1  enx1   en1    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx1  enx1   en1    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 2
xmpa20 enb2   sn0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa21 enb2   sp1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa22 enb2   s2b    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna20 enb2   sn0    na2    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna21 na2    sp1    nb2    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna22 nb2    s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe2a ne2    enb2   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe2b en2    pre    ne2    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne2a en2    enb2   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne2b en2    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx2  enx2   en2    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx2  enx2   en2    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 3
xmpa30 enb3   sp0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa31 enb3   sp1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa32 enb3   s2b    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna30 enb3   sp0    na3    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna31 na3    sp1    nb3    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna32 nb3    s2b    vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe3a ne3    enb3   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe3b en3    pre    ne3    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne3a en3    enb3   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne3b en3    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx3  enx3   en3    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx3  enx3   en3    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 4
xmpa40 enb4   sn0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa41 enb4   sn1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa42 enb4   s2     vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna40 enb4   sn0    na4    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna41 na4    sn1    nb4    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna42 nb4    s2     vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe4a ne4    enb4   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe4b en4    pre    ne4    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne4a en4    enb4   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne4b en4    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx4  enx4   en4    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx4  enx4   en4    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 5
xmpa50 enb5   sp0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa51 enb5   sn1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa52 enb5   s2     vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna50 enb5   sp0    na5    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna51 na5    sn1    nb5    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna52 nb5    s2     vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe5a ne5    enb5   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe5b en5    pre    ne5    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne5a en5    enb5   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne5b en5    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx5  enx5   en5    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx5  enx5   en5    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 6
xmpa60 enb6   sn0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa61 enb6   sp1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa62 enb6   s2     vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna60 enb6   sn0    na6    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna61 na6    sp1    nb6    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna62 nb6    s2     vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe6a ne6    enb6   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe6b en6    pre    ne6    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne6a en6    enb6   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne6b en6    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx6  enx6   en6    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx6  enx6   en6    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lane 7
xmpa70 enb7   sp0    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa71 enb7   sp1    vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa72 enb7   s2     vquiet vquiet sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna70 enb7   sp0    na7    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna71 na7    sp1    nb7    vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmna72 nb7    s2     vssa   vssa   sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpe7a ne7    enb7   vquiet vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpe7b en7    pre    ne7    vquiet sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmne7a en7    enb7   vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne7b en7    pre    vssa   vssa   sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpx7  enx7   en7    vdda   vdda   sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnx7  enx7   en7    vssa   vssa   sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Quiet supply for the gates
* ----------------------------------------------------------------------------

* The pass gates couple their gate voltage into the signal at the attenuator
* output, and supply ripple moved the out-of-phase flip point by several ps.
* The decoder and the NMOS gate drivers run from an RC-filtered rail
* (50 kohm, 2 pF, 100 ns), which carries current only when sel moves.
xrq    vdda   vquiet vssa sky130_fd_pr__res_high_po w=0.35 l=55
xcq    vquiet vssa   sky130_fd_pr__cap_mim_m3_1 w=32 l=32

.ends tg_mux8
