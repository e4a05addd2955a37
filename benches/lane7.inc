* ----------------------------------------------------------------------------
* lane7.inc    DQS and lane 7 at skew_ps, mode flip
* ----------------------------------------------------------------------------

* With pin_rest=1 each pin starts at vdd/2 and takes a half step to its low
* level before the first full edge, so the attenuators start near their mean.
* With pin_rest=0 each pin starts at its low level, whose operating point
* solves more surely, and the deck reads its strobes later.
.param edge_shift={skew_ps*1p}
.param dq_low={flip*vdd} dq_high={vdd-flip*vdd}

vdqs s_dqs 0 pwl(0 {pin_rest*vdd/2} 1n {pin_rest*vdd/2} 1.1875n 0 2.5n 0 2.875n {vdd} 3.75n {vdd} 4.125n 0 5n 0) r=2.5n
vdq7 s_dq7 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_low} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_low} {1.1875n+edge_shift} {dq_low} {2.5n+edge_shift} {dq_low}
+ {2.875n+edge_shift} {dq_high} {3.75n+edge_shift} {dq_high} {4.125n+edge_shift} {dq_low} {5n+edge_shift} {dq_low})
+ r={2.5n+edge_shift}

vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vflip flip 0 {flip*vdd}
