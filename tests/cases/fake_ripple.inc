* fake_ripple.inc    flip point moved by ripple phase
vccd vccd 0 {vccd}
bdecision capq 0 v={skew_ps < flip_true + ripple_on*(ripple_phase == phase_a ? shift_a : (ripple_phase == phase_b ? shift_b : 0.2)) ? vccd : 0}
