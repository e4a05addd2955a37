* ----------------------------------------------------------------------------
* attn.spice    compensated pin attenuator, k = 0.35
* ----------------------------------------------------------------------------

.subckt attn pin out pd vdda vssa

* upper leg in two segments, so its head resistance tracks the lower leg
xr1a  pin   mid   vssa sky130_fd_pr__res_high_po w=0.69 l=67.7
xr1b  mid   out   vssa sky130_fd_pr__res_high_po w=0.69 l=67.7

* lower leg, shortened by the switch resistance (about 80 ohm)
xr2   out   foot  vssa sky130_fd_pr__res_high_po w=0.69 l=72.9

* compensation, C2 includes the selected multiplexer path and lvc input
* C2 was cut for a 51 fF converter input, which is 44 fF with the final
* balance capacitor, so it sits about 7 fF (3%) under compensation.
xc1   pin   out   sky130_fd_pr__cap_mim_m3_1 w=8.2 l=8.2
xc2   out   vssa  sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9

* power-down switch, wide so that it barely moves k
xmsw  foot  pdb   vssa vssa sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.6 ps=21.2

* pd inverter
xmpi  pdb   pd    vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.18 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmni  pdb   pd    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends attn
