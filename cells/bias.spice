* ----------------------------------------------------------------------------
* bias.spice    beta-multiplier bias, start-up and vref filter
* ----------------------------------------------------------------------------

.subckt bias pd ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 vref bias_ok vdda vssa

* ----------------------------------------------------------------------------
* Power-down inverter, sized for the divider switch
* ----------------------------------------------------------------------------
xmpdp   pdb    pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.18 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmpdn   pdb    pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
* nmos pair, K = 8, near weak inversion so the current moves less with temperature
xmn1    ng     ng     vssa   vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2a   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2b   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2c   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2d   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2e   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2f   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2g   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmn2h   pg     ng     ns     vssa  sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xr1     ns     vssa   vssa  sky130_fd_pr__res_high_po w=1.41 l=6.5
* pmos mirror, short L keeps pg light for a fast start
xmp1    ng     pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmp2    pg     pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

* pd clamps
xmcn    ng     pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcp    pg     pdb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Start-up and bias_ok
* ----------------------------------------------------------------------------
* current sense, full mirror against a pull-down of about 1 uA
xmsp    sense  pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmsn1   sense  vdda   sx1    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn2   sx1    vdda   sx2    vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmsn3   sx2    vdda   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.42 l=10 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* kick = nor(sense, pd)
xmkp1   kx     pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkp2   kick   sense  kx     vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkn1   kick   sense  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkn2   kick   pd     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmkip   kickb  kick   vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmkin   kickb  kick   vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* start-up device, charges ng from vdda
xmst    ng     kickb  vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bias_ok buffer
xmo1p   okb    sense  vdda   vdda  sky130_fd_pr__pfet_01v8 w=1 l=0.18 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmo1n   okb    sense  vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmo2p   bias_ok okb    vdda   vdda  sky130_fd_pr__pfet_01v8 w=2 l=0.18 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo2n   bias_ok okb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ----------------------------------------------------------------------------
* Bias outputs, one unit each
* ----------------------------------------------------------------------------
* The converter lines set the converter delays, so their outputs are ten
* times the unit's area (4.2 mV of sigma was 1.6 ps). W is set for the unit's
* current at typical, +11% at slow and -11% at fast.
xmo0    ib0    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=4 ad=5.945 as=8.918 pd=42.16 ps=63.24
xmo1    ib1    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=41 l=0.5 nf=4 ad=5.945 as=8.918 pd=42.16 ps=63.24
xmo2    ib2    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo3    ib3    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo4    ib4    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo5    ib5    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo6    ib6    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo7    ib7    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xmo8    ib8    pg     vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
cw_pg   pg     vssa   20f

* ----------------------------------------------------------------------------
* vref dividers, 7 of 40 units
* ----------------------------------------------------------------------------
* switched 10 kohm divider. The switches sit in the divider ratio (Rp = 4.7 Rn),
* and the pmos takes pd itself so that both ends close together.
xmvp    dtop   pd     vdda   vdda  sky130_fd_pr__pfet_01v8 w=120 l=0.18 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
xrlo00  dtop   lo1    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo01  lo1    lo2    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo02  lo2    lo3    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo03  lo3    lo4    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo04  lo4    lo5    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo05  lo5    lo6    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo06  lo6    lo7    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo07  lo7    lo8    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo08  lo8    lo9    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo09  lo9    lo10   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo10  lo10   lo11   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo11  lo11   lo12   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo12  lo12   lo13   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo13  lo13   lo14   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo14  lo14   lo15   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo15  lo15   lo16   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo16  lo16   lo17   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo17  lo17   lo18   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo18  lo18   lo19   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo19  lo19   lo20   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo20  lo20   lo21   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo21  lo21   lo22   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo22  lo22   lo23   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo23  lo23   lo24   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo24  lo24   lo25   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo25  lo25   lo26   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo26  lo26   lo27   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo27  lo27   lo28   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo28  lo28   lo29   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo29  lo29   lo30   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo30  lo30   lo31   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo31  lo31   lo32   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo32  lo32   tap    vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo33  tap    lo34   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo34  lo34   lo35   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo35  lo35   lo36   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo36  lo36   lo37   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo37  lo37   lo38   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo38  lo38   lo39   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xrlo39  lo39   dbot   vssa  sky130_fd_pr__res_high_po w=5.73 l=3
xmvn    dbot   pdb    vssa   vssa  sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06
* 2.4 Mohm divider, always on
xrhi00  vdda   hi1    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi01  hi1    hi2    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi02  hi2    hi3    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi03  hi3    hi4    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi04  hi4    hi5    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi05  hi5    hi6    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi06  hi6    hi7    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi07  hi7    hi8    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi08  hi8    hi9    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi09  hi9    hi10   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi10  hi10   hi11   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi11  hi11   hi12   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi12  hi12   hi13   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi13  hi13   hi14   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi14  hi14   hi15   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi15  hi15   hi16   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi16  hi16   hi17   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi17  hi17   hi18   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi18  hi18   hi19   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi19  hi19   hi20   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi20  hi20   hi21   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi21  hi21   hi22   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi22  hi22   hi23   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi23  hi23   hi24   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi24  hi24   hi25   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi25  hi25   hi26   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi26  hi26   hi27   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi27  hi27   hi28   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi28  hi28   hi29   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi29  hi29   hi30   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi30  hi30   hi31   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi31  hi31   hi32   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi32  hi32   tap    vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi33  tap    hi34   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi34  hi34   hi35   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi35  hi35   hi36   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi36  hi36   hi37   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi37  hi37   hi38   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi38  hi38   hi39   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
xrhi39  hi39   vssa   vssa  sky130_fd_pr__res_high_po w=0.35 l=60
* two-section filter
xc1     tap    vssa   sky130_fd_pr__cap_mim_m3_1 w=45 l=45
xr2     tap    vref   vssa  sky130_fd_pr__res_high_po w=0.69 l=3.1
xc2     vref   vssa   sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends bias
