* fake_wakeup.inc    decisions right from good_from on, wrong at bad_at
vccd vccd 0 {vccd}
bdecision capq 0 v={vccd} * ((time > good_from && abs(time - bad_at) > 1n) ? lead_expected : 1 - lead_expected)
