* ----------------------------------------------------------------------------
* strobe.spice    dqs pin stage and glitch-free clock gate
* ----------------------------------------------------------------------------

.subckt strobe dqs pd strobe vdda vssa

* ----------------------------------------------------------------------------
* Pin stage, as pin_stage
* ----------------------------------------------------------------------------
* pd inverter
xmpdp   pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpdn   pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* gated inverter, both rails cut in pd. The enables sit next to the output
* so that the inner nodes swing rail to rail and draw no charge in pd.
xmpi    pu     dqs    vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpe    clk    pd     pu     vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmne    clk    pdb    pn     vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmni    pn     dqs    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* output held high in pd
xmph    clk    pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Enable synchroniser
* ----------------------------------------------------------------------------
* Both flops load on the falling dqs edge (clk rising), and clk is held
* high in pd, so pd release is never taken as a clock edge.
xmcip   clkn   clk    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1.68 l=0.18 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmcin   clkn   clk    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* first flop, d tied high
* master, open while clk low
xmat1n  vdda   clkn   am1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat1p  vdda   clk    am1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmag1pa am2    am1    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmag1pb am2    pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmag1na am2    am1    am2_n  vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmag1nb am2_n  pdb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmai1p  am3    am2    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmai1n  am3    am2    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat2n  am3    clk    am1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat2p  am3    clkn   am1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while clk high
xmat3n  am2    clk    as1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat3p  am2    clkn   as1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmag2pa q1_p   as1    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmag2pb q1     pd     q1_p   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmag2na q1     as1    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmag2nb q1     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmai2p  q1b    q1     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmai2n  q1b    q1     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat4n  q1b    clkn   as1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmat4p  q1b    clk    as1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* second flop, qb is the active-low enable
* master, open while clk low
xmbt1n  q1     clkn   bm1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt1p  q1     clk    bm1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbg1pa bm2    bm1    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbg1pb bm2    pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbg1na bm2    bm1    bm2_n  vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbg1nb bm2_n  pdb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi1p  bm3    bm2    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi1n  bm3    bm2    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt2n  bm3    clk    bm1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt2p  bm3    clkn   bm1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave, open while clk high
xmbt3n  bm2    clk    bs1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt3p  bm2    clkn   bs1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbg2pa en_p   bs1    vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbg2pb en     pd     en_p   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbg2na en     bs1    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbg2nb en     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbi2p  enb    en     vdda   vdda  sky130_fd_pr__pfet_01v8 w=0.84 l=0.18 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmbi2n  enb    en     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt4n  enb    clkn   bs1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbt4p  enb    clk    bs1    vdda  sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ----------------------------------------------------------------------------
* Gate, strobe = dqs and en
* ----------------------------------------------------------------------------
* enb moves only while clk is high, which holds the gate low
xmgpa   strobe_p clk    vdda   vdda  sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmgpb   strobe enb    strobe_p vdda  sky130_fd_pr__pfet_01v8 w=3.36 l=0.18 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmgna   strobe clk    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgnb   strobe enb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
cw_strobe strobe vssa 10f

.ends strobe
