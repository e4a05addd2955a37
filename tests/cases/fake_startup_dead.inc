* fake_startup_dead.inc    a bias that never starts: the always-on vref divider alone, bias_ok low
bload vdda 0 i=1u
rok xdut.bias_ok 0 1k
bvref_drive vref_drive 0 v=0.175 * v(vdda)
rvref vref_drive xdut.vref 20k
cvref xdut.vref 0 1p
