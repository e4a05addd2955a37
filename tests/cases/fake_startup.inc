* fake_startup.inc    first-order supply current and vref with known time constants
bdrive current_drive 0 v=(v(vdda) / {vdd}) * (1 - v(pd) / {vdd})
rcurrent current_drive current_state 10k
ccurrent current_state 0 1p
bload vdda 0 i=4m * v(current_state)
bbias_ok xdut.bias_ok 0 v=v(vdda) * v(current_state)
bvref_drive vref_drive 0 v=0.175 * v(vdda)
rvref vref_drive xdut.vref 20k
cvref xdut.vref 0 1p
