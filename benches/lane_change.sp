lane_change: DQ path delay error on each strobe after a lane change
* ----------------------------------------------------------------------------
* lane_change.sp    front-end settling after a lane change
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Schedule
* ----------------------------------------------------------------------------

.param tedge   = {300p/0.8}
.param period  = 2.5n
.param tmid    = 0.2n
.param tsel    = 100p

* sel moves sel_at after the middle of the third rising DQS pin edge, and the
* run holds 12 strobes after it for sel_at up to 2.7 ns
.param sel_at  = -625p
.param tchange = {tmid+period/2+2*period+sel_at}

* lanes before and after, as sel bits, and the mode
.param flip = 0
.param from0 = 0 from1 = 1 from2 = 1
.param to0   = 1 to1   = 1 to2   = 1

* ----------------------------------------------------------------------------
* Supplies, bias lines and vref
* ----------------------------------------------------------------------------

vdda    vdda 0 {vdd}
vssa    vssa 0 0
vpd     pd   0 0
vref    vref 0 {0.175*vdd}
iiba    vdda iba 40u
iibb    vdda ibb 40u

* ----------------------------------------------------------------------------
* Pins through 50 ohm
* ----------------------------------------------------------------------------

* Each pin starts at vdd/2 and takes a half step to its first level, so every
* attenuator starts on its periodic steady state. Lane 7 carries the DQS data
* (inverted when flip = 1), every other lane the opposite data.
.param lo7 = {flip*vdd}
.param hi7 = {vdd-flip*vdd}
.param tfirst = {tmid+period/2-tedge/2}

.param tr1 = {tfirst+tedge}
.param tf0 = {tfirst+period/2}
.param tf1 = {tfirst+period/2+tedge}
.param tend = {tfirst+period}

vsrc    dqss  0  pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} 0 {tfirst} 0 {tr1} {vdd}
+                {tf0} {vdd} {tf1} 0 {tend} 0) r={tfirst}
rdqs    dqss  dqs   50

v7src   dq7s  0  pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} {lo7} {tfirst} {lo7} {tr1} {hi7}
+                {tf0} {hi7} {tf1} {lo7} {tend} {lo7}) r={tfirst}
rdq7    dq7s  dq7   50

vagsrc  dqas  0  pwl(0 {vdd/2} {tmid} {vdd/2} {tmid+tedge/2} {hi7} {tfirst} {hi7} {tr1} {lo7}
+                {tf0} {lo7} {tf1} {hi7} {tend} {hi7}) r={tfirst}
rdq0    dqas  dq0   50
rdq1    dqas  dq1   50
rdq2    dqas  dq2   50
rdq3    dqas  dq3   50
rdq4    dqas  dq4   50
rdq5    dqas  dq5   50
rdq6    dqas  dq6   50

* ----------------------------------------------------------------------------
* Lane select, 100 ps edges through 100 ohm
* ----------------------------------------------------------------------------

vsel0   s0s  0  pwl(0 {from0*vdd} {tchange} {from0*vdd} {tchange+tsel} {to0*vdd})
vsel1   s1s  0  pwl(0 {from1*vdd} {tchange} {from1*vdd} {tchange+tsel} {to1*vdd})
vsel2   s2s  0  pwl(0 {from2*vdd} {tchange} {from2*vdd} {tchange+tsel} {to2*vdd})
rsel0   s0s  sel0 100
rsel1   s1s  sel1 100
rsel2   s2s  sel2 100

* ----------------------------------------------------------------------------
* Front end as in the macro
* ----------------------------------------------------------------------------

xattn0  dq0  adq0 pd vdda vssa attn
xattn1  dq1  adq1 pd vdda vssa attn
xattn2  dq2  adq2 pd vdda vssa attn
xattn3  dq3  adq3 pd vdda vssa attn
xattn4  dq4  adq4 pd vdda vssa attn
xattn5  dq5  adq5 pd vdda vssa attn
xattn6  dq6  adq6 pd vdda vssa attn
xattn7  dq7  adq7 pd vdda vssa attn
xattns  dqs  adqs pd vdda vssa attn

xmuxa   adq0 adq1 adq2 adq3 adq4 adq5 adq6 adq7 sel0 sel1 sel2 mxa vdda vssa tg_mux8
xmuxb   adqs vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa mxb vdda vssa tg_mux8
cwmxa   mxa  vssa 10f
cwmxb   mxb  vssa 10f

xlvca   mxa  vref lap lan iba pd vdda vssa lvc
xlvcb   mxb  vref lbp lbn ibb pd vdda vssa lvc

* ----------------------------------------------------------------------------
* Polarity input estimate, two nfet_01v8 gates and 8 fF wire on each output
* ----------------------------------------------------------------------------

vquad   quad 0 {vdd-1.0}
xqap1   quad lap  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqap2   quad lap  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqan1   quad lan  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqan2   quad lan  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqbp1   quad lbp  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqbp2   quad lbp  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqbn1   quad lbn  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
xqbn2   quad lbn  quad vssa sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
cwap    lap  0 8f
cwan    lan  0 8f
cwbp    lbp  0 8f
cwbn    lbn  0 8f

* ----------------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------------

* Breakpoints of the pin sources closer than 0.1 ps are merged. Without it the
* run stopped at 16.26 ns on a timestep of 2.5e-24 s.
.options method=gear minbreak=1e-13
.tran 2p 40n
.save v(lap) v(lan) v(lbp) v(lbn) v(mxa) v(vdda) v(sel0) v(sel2)

.control
* Each change is run twice, first with sel moving and then with sel on the new
* lane from the start. The second run gives the settled delay strobe by strobe.
* Every result vector is made here, before the first run, so it outlives the
* plot of each run.
let window = 12
let dref = vector(window)
let dchg = vector(window)
let err = vector(window)
let settle = vector(4)*0
let first_error = vector(4)*0
let drift = vector(4)*0
let last_index = window - 1
let failed = 0
let ts = 0
let tq = 0
let tq0 = 0
let tch = 0
let k = 0
let run_index = 0
let case = 0
let mode = 0
let last = 0
let bad = 0
let e = 0
let half = 0
let settle_strobes = 0
let settle_6to7_inphase = 0
let settle_6to7_outphase = 0
let settle_7to3_inphase = 0
let settle_7to3_outphase = 0
let first_error_ps = 0
let reference_drift_ps = 0

while case < 4
  * cases 0 and 1 move lane 6 to 7, cases 2 and 3 lane 7 to 3, odd cases flip
  let mode = case - 2*floor(case/2)
  alterparam flip = $&mode
  if case < 2
    alterparam to0 = 1
    alterparam to1 = 1
    alterparam to2 = 1
    alterparam from1 = 1
  else
    alterparam to0 = 1
    alterparam to1 = 1
    alterparam to2 = 0
    alterparam from1 = 1
  end

  let run_index = 0
  while run_index < 2
    if run_index = 0
      if case < 2
        alterparam from0 = 0
        alterparam from2 = 1
      else
        alterparam from0 = 1
        alterparam from2 = 1
      end
    else
      * settled reference, sel on the new lane throughout
      if case < 2
        alterparam from0 = 1
        alterparam from2 = 1
      else
        alterparam from0 = 1
        alterparam from2 = 0
      end
    end
    reset
    run

    * the change run times the moving sel bit, the reference reuses it
    if run_index = 0
      let half = 0.5*v(vdda)[1]
      let tch = -1
      if case < 2
        meas tran tch when v(sel0)=$&half cross=1
      else
        meas tran tch when v(sel2)=$&half cross=1
      end
      if tch < 0
        let failed = 1
      end
    end
    let vb = v(lbp) - v(lbn)
    let va = v(lap) - v(lan)

    * strobe k is the k-th rising DQS crossing after the change, and its DQ
    * edge the first one of the compared direction from 0.5 ns before it
    let k = 1
    while k <= window
      let ts = -1
      meas tran ts when vb=0 rise=$&k td=$&tch
      let tq = -1
      let tq0 = ts - 0.5e-9
      if ts < 0
        let failed = 1
      else
        if mode = 0
          meas tran tq when va=0 rise=1 td=$&tq0
        else
          meas tran tq when va=0 fall=1 td=$&tq0
        end
      end
      if tq < 0
        let failed = 1
      end
      if run_index = 0
        let dchg[k-1] = tq - ts
      else
        let dref[k-1] = tq - ts
      end
      let k = k + 1
    end
    let run_index = run_index + 1
  end

  * error on each strobe against the settled run
  let err = (dchg - dref)*1e12
  let last = 0
  let k = 1
  while k <= window
    let bad = abs(err[k-1]) gt 1
    if bad
      let last = k
    end
    let e = err[k-1]
    echo "case $&case strobe $&k error_ps $&e"
    let k = k + 1
  end
  let drift[case] = abs(dref[last_index] - dref[0])*1e12
  let first_error[case] = abs(err[0])

  * a change still outside 1 ps at the end of the window has not settled
  if last = window
    echo "lane_change: case $&case still outside 1 ps on the last strobe of the window"
    let last = window + 1
  end
  let settle[case] = last
  let case = case + 1
end

let settle_6to7_inphase = settle[0]
let settle_6to7_outphase = settle[1]
let settle_7to3_inphase = settle[2]
let settle_7to3_outphase = settle[3]
let settle_strobes = vecmax(settle)
let first_error_ps = vecmax(first_error)
let reference_drift_ps = vecmax(drift)
if failed
  echo "lane_change: a crossing was not found, figures are not valid"
  let settle_strobes = 99
end
print settle_6to7_inphase settle_6to7_outphase settle_7to3_inphase settle_7to3_outphase
print first_error_ps reference_drift_ps
print settle_strobes
.endc

.end
