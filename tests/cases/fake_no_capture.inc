* fake_no_capture.inc    garbled harness, the capture flop output is missing
vccd vccd 0 {vccd}
bdecision decision_out 0 v={skew_ps < flip_true ? vccd : 0}
