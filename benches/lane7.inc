* ----------------------------------------------------------------------------
* lane7.inc    DQS and lane 7 at skew_ps, mode flip
* ----------------------------------------------------------------------------

vdqs s_dqs 0 pulse(0 {vdd} 2.5n 375p 375p 875p 2.5n)
vdq7 s_dq7 0 pulse({flip*vdd} {vdd-flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)

vsel0 sel0 0 {vdd}
vsel1 sel1 0 {vdd}
vsel2 sel2 0 {vdd}
vflip flip 0 {flip*vdd}
