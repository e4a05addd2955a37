* fake_flip.inc    ideal decision with a known flip point
vccd vccd 0 {vccd}
bdecision capq 0 v={skew_ps < flip_true ? vccd : 0}
