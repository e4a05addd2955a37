measureskew block_core: skew_core decisions, strobe window, conversion slope and hysteresis
* ----------------------------------------------------------------------------
* block_core.sp    skew_core decisions, strobe window, slope and hysteresis
* ----------------------------------------------------------------------------
.include $ROOT/cells/skew_core.spice
.include $ROOT/cells/cml2cmos.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param skew_ps   = 5
.param flip_mode = 0
.param tr        = 170p
.param sk0       = {skew_ps*1p}
.param sk1       = {-skew_ps*1p}
.param sk2       = {skew_ps*1p}
.param sk3       = {-skew_ps*1p}
.param sk4       = {skew_ps*1p}
.param sk5       = {-skew_ps*1p}
.param sg        = {1-2*flip_mode}
.param dqlo      = {vdd-0.25-0.15*sg}
.param dqhi      = {vdd-0.25+0.15*sg}

vdd  vdda 0 {vdd}
vpd  pd   0 0
vfl  flip 0 {flip_mode*vdd}

* DQS path, rising edges start at 1 ns + k 2.5 ns
vbp  bp 0 pulse({vdd-0.4} {vdd-0.1} 1n {tr} {tr} {1.25n-tr} 2.5n)
vbn  bn 0 pulse({vdd-0.1} {vdd-0.4} 1n {tr} {tr} {1.25n-tr} 2.5n)

* DQ path, rising edges at the DQS ones plus sk0 to sk5 (+skew on even
* strobes and -skew on odd strobes unless set), falling edges at the DQS ones
vap ap 0 pwl(0 {dqlo} {1n+sk0} {dqlo} {1n+sk0+tr} {dqhi} {2.25n} {dqhi} {2.25n+tr} {dqlo}
+ {3.5n+sk1} {dqlo} {3.5n+sk1+tr} {dqhi} {4.75n} {dqhi} {4.75n+tr} {dqlo} {6n+sk2} {dqlo}
+ {6n+sk2+tr} {dqhi} {7.25n} {dqhi} {7.25n+tr} {dqlo} {8.5n+sk3} {dqlo} {8.5n+sk3+tr} {dqhi}
+ {9.75n} {dqhi} {9.75n+tr} {dqlo} {11n+sk4} {dqlo} {11n+sk4+tr} {dqhi} {12.25n} {dqhi}
+ {12.25n+tr} {dqlo} {13.5n+sk5} {dqlo} {13.5n+sk5+tr} {dqhi} {14.75n} {dqhi} {14.75n+tr} {dqlo})
van an 0 pwl(0 {dqhi} {1n+sk0} {dqhi} {1n+sk0+tr} {dqlo} {2.25n} {dqlo} {2.25n+tr} {dqhi}
+ {3.5n+sk1} {dqhi} {3.5n+sk1+tr} {dqlo} {4.75n} {dqlo} {4.75n+tr} {dqhi} {6n+sk2} {dqhi}
+ {6n+sk2+tr} {dqlo} {7.25n} {dqlo} {7.25n+tr} {dqhi} {8.5n+sk3} {dqhi} {8.5n+sk3+tr} {dqlo}
+ {9.75n} {dqlo} {9.75n+tr} {dqhi} {11n+sk4} {dqhi} {11n+sk4+tr} {dqlo} {12.25n} {dqlo}
+ {12.25n+tr} {dqhi} {13.5n+sk5} {dqhi} {13.5n+sk5+tr} {dqlo} {14.75n} {dqlo} {14.75n+tr} {dqhi})

* bias lines, 40 uA each
iib2 vdda ib2 40u
iib3 vdda ib3 40u
iib4 vdda ib4 40u
iib5 vdda ib5 40u
iib6 vdda ib6 40u
iib7 vdda ib7 40u
iib8 vdda ib8 40u

* ----------------------------------------------------------------------------
* Core and its next stage
* ----------------------------------------------------------------------------
xcore ap an bp bn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda 0 skew_core
xconv qp qn lead ib8 pd vdda 0 cml2cmos
clead lead 0 5f

.tran 1p 16n 0 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) v(qp) v(qn) v(lead) v(bp) v(bn) i(vdd)
+ v(xcore.dp) v(xcore.dn) v(xcore.clkp) v(xcore.clkn)

let core_errors    = 0
let lead_errors    = 0
let pk_sum         = 0
let pk_worst       = 0
let slope_sum      = 0
let latency_worst  = 0
let lead_latency_worst = 0
let mode = 0

while mode < 2
  alterparam flip_mode = $&mode
  reset
  tran 1p 16n 0 2p

  let vb = v(bp) - v(bn)
  let vd = v(xcore.dp) - v(xcore.dn)
  let vq = v(qp) - v(qn)
  let vc = v(xcore.clkp) - v(xcore.clkn)
  let half = v(vdda)[0] / 2

  * decisions on every strobe, odd strobes expect lead high. lead is read just
  * before the next strobe because cml2cmos is slow at the slow corner.
  let k = 0
  while k < 6
    let tcross = 1.085e-9 + k * 2.5e-9
    let tread  = tcross + 1.2e-9
    let tlead  = tcross + 2.3e-9
    meas tran qread find vq at=$&tread
    meas tran lread find v(lead) at=$&tlead
    let want = k - 2 * floor(k / 2)
    if want > 0.5
      if qread < 0
        let core_errors = core_errors + 1
      end
      if lread < half
        let lead_errors = lead_errors + 1
      end
    else
      if qread > 0
        let core_errors = core_errors + 1
      end
      if lread > half
        let lead_errors = lead_errors + 1
      end
    end
    let k = k + 1
  end

  * strobe window and slope on strobes 2 (+skew) and 3 (-skew)
  let tfrom = 1.085e-9 + 2 * 2.5e-9 - 0.3e-9
  let tto   = tfrom + 0.6e-9
  meas tran tpos min_at vd from=$&tfrom to=$&tto
  meas tran tclkpos when vc=0 rise=1 from=$&tfrom to=$&tto
  meas tran vpos find vd at=$&tclkpos
  let tfrom = tfrom + 2.5e-9
  let tto   = tto + 2.5e-9
  meas tran tneg max_at vd from=$&tfrom to=$&tto
  meas tran tclkneg when vc=0 rise=1 from=$&tfrom to=$&tto
  meas tran vneg find vd at=$&tclkneg
  let pk1 = (tclkpos - tpos) * 1e12
  let pk2 = (tclkneg - tneg) * 1e12
  let pk_sum = pk_sum + pk1 + pk2
  if abs(pk1) > abs(pk_worst)
    let pk_worst = pk1
  end
  if abs(pk2) > abs(pk_worst)
    let pk_worst = pk2
  end
  let slope_sum = slope_sum + (vneg - vpos) / 10 * 1e3

  * latency from the DQS-path crossing to 90 % of the settled q
  let tdqs = 1.085e-9 + 3 * 2.5e-9
  let tend = tdqs + 1.2e-9
  meas tran qfinal find vq at=$&tend
  let q90 = 0.9 * qfinal
  meas tran tq when vq=$&q90 rise=1 from=$&tdqs to=$&tend
  let latency = (tq - tdqs) * 1e12
  if latency > latency_worst
    let latency_worst = latency
  end
  meas tran tlead when v(lead)=$&half rise=1 from=$&tdqs
  let lead_latency = (tlead - tdqs) * 1e12
  if lead_latency > lead_latency_worst
    let lead_latency_worst = lead_latency
  end

  * supply current over two whole periods
  meas tran iavg avg i(vdd) from=6n to=11n
  let core_ma = -iavg * 1e3

  let mode = mode + 1
end

let clock_to_peak_ps   = pk_sum / 4
let clock_to_peak_worst_ps = pk_worst
let core_slope_mv_ps   = slope_sum / 2
let core_latency_ps    = latency_worst
let lead_latency_ps    = lead_latency_worst
let core_total_errors  = core_errors + lead_errors
echo core_errors = $&core_errors
echo lead_errors = $&lead_errors
echo core_total_errors = $&core_total_errors
echo clock_to_peak_ps = $&clock_to_peak_ps
echo clock_to_peak_worst_ps = $&clock_to_peak_worst_ps
echo core_slope_mv_ps = $&core_slope_mv_ps
echo core_latency_ps = $&core_latency_ps
echo lead_latency_ps = $&lead_latency_ps
echo core_ma = $&core_ma

* ----------------------------------------------------------------------------
* Hysteresis, in phase
* ----------------------------------------------------------------------------

* Strobe 3 follows a +20 ps strobe and strobe 5 a -20 ps one. A binary
* search on each finds the skew at which its decision flips; the difference
* is the band the previous decision opens. The loop vectors live in the
* const plot, so they outlive each run.
setplot const
let after_lag_low   = -3
let after_lag_high  = 3
let after_lead_low  = -3
let after_lead_high = 3
let step = 0
alterparam flip_mode = 0
alterparam sk0 = 20e-12
alterparam sk1 = -20e-12
alterparam sk2 = 20e-12
alterparam sk4 = -20e-12
while step < 7
  let after_lag  = (after_lag_low + after_lag_high) / 2
  let after_lead = (after_lead_low + after_lead_high) / 2
  let test_lag  = after_lag * 1e-12
  let test_lead = after_lead * 1e-12
  alterparam sk3 = $&test_lag
  alterparam sk5 = $&test_lead
  reset
  tran 1p 15n 0 2p
  let vq = v(qp) - v(qn)
  let tread = 1.085e-9 + 3 * 2.5e-9 + 1.2e-9
  meas tran qlag find vq at=$&tread
  let tread = tread + 5e-9
  meas tran qlead find vq at=$&tread
  * q high means lead, so the flip point lies above the tested skew
  if qlag > 0
    let after_lag_low = after_lag
  else
    let after_lag_high = after_lag
  end
  if qlead > 0
    let after_lead_low = after_lead
  else
    let after_lead_high = after_lead
  end
  let step = step + 1
end
let flip_after_lag_ps  = (after_lag_low + after_lag_high) / 2
let flip_after_lead_ps = (after_lead_low + after_lead_high) / 2
let hysteresis_ps      = flip_after_lead_ps - flip_after_lag_ps
let hysteresis_mv      = hysteresis_ps * slope_sum / 2
echo flip_after_lag_ps = $&flip_after_lag_ps
echo flip_after_lead_ps = $&flip_after_lead_ps
echo hysteresis_ps = $&hysteresis_ps
echo hysteresis_mv = $&hysteresis_mv
.endc

.end
