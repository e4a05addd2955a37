* ----------------------------------------------------------------------------
* aggressors.inc    unselected lanes with the opposite data
* ----------------------------------------------------------------------------

vdq0 s_dq0 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq1 s_dq1 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq2 s_dq2 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq3 s_dq3 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq4 s_dq4 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq5 s_dq5 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
vdq6 s_dq6 0 pulse({vdd-flip*vdd} {flip*vdd} {2.5n+skew_ps*1p} 375p 375p 875p 2.5n)
