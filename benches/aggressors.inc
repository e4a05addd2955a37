* ----------------------------------------------------------------------------
* aggressors.inc    unselected lanes with the opposite data
* ----------------------------------------------------------------------------

vdq0 s_dq0 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq1 s_dq1 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq2 s_dq2 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq3 s_dq3 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq4 s_dq4 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq5 s_dq5 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
vdq6 s_dq6 0 pwl(0 {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1n+edge_shift} {pin_rest*vdd/2+(1-pin_rest)*dq_high} {1.1875n+edge_shift} {dq_high} {2.5n+edge_shift} {dq_high}
+ {2.875n+edge_shift} {dq_low} {3.75n+edge_shift} {dq_low} {4.125n+edge_shift} {dq_high} {5n+edge_shift} {dq_high})
+ r={2.5n+edge_shift}
