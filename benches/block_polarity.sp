measureskew block_polarity: polarity gain, delay, rise against fall and slope
* ----------------------------------------------------------------------------
* block_polarity.sp    polarity delay, slope and rise against fall
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param flip_mode = 0
.param tr        = 170p

vdd  vdda 0 {vdd}
vpol vpol 0 {vdd}
vpd  pd   0 0
vfl  flip 0 {flip_mode*vdd}
iib  vpol ib  40u
iib4 vdda ib4 40u
iib5 vdda ib5 40u

* lvc-like CML edges, rising at 1 ns and falling at 2.25 ns, 2.5 ns period
vinp inp 0 pulse({vdd-0.4} {vdd-0.1} 1n {tr} {tr} {1.25n-tr} 2.5n)
vinn inn 0 pulse({vdd-0.1} {vdd-0.4} 1n {tr} {tr} {1.25n-tr} 2.5n)

* quiet inputs for the loads
vrest rest 0 {vdd-0.25}

* ----------------------------------------------------------------------------
* Polarity cell with its real loads
* ----------------------------------------------------------------------------
xdut inp inn flip outp outn ib pd vpol 0 polarity
xtvc outp outn rest rest dp dn ib4 pd vdda 0 tvc_amp
xclk outp outn clkp clkn ib5 pd vdda 0 clock_driver
cw_outp outp 0 10f
cw_outn outn 0 10f

.tran 1p 6n 0 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(inp) v(inn) v(outp) v(outn) i(vpol)

let pol_delay_ps          = 0
let pol_rise_fall_ps      = 0
let pol_slope_mv_ps       = 0
let pol_edge_gain         = 0
let pol_swing_v           = 0
let pol_delay_flip_ps     = 0
let pol_rise_fall_flip_ps = 0
let pol_slope_flip_mv_ps  = 0
let pol_mode_delta_ps     = 0
let mode = 0
while mode < 2
  alterparam flip_mode = $&mode
  reset
  tran 1p 6n 0 2p

  let vin  = v(inp) - v(inn)
  let vout = (v(outp) - v(outn)) * (1 - 2 * mode)
  let dout = deriv(vout)
  let din  = deriv(vin)

  * rising input at 3.5 ns, falling at 4.75 ns
  meas tran tin_r  when vin=0 rise=1 from=3.3n
  meas tran tout_r when vout=0 rise=1 from=3.3n
  meas tran tin_f  when vin=0 fall=1 from=4.5n
  meas tran tout_f when vout=0 fall=1 from=4.5n
  meas tran sout find dout at=tout_r
  meas tran sin  find din at=tin_r
  meas tran vhigh find vout at=4.6n

  let delay_rise_ps = (tout_r - tin_r) * 1e12
  let delay_fall_ps = (tout_f - tin_f) * 1e12
  let rise_fall_ps  = delay_rise_ps - delay_fall_ps
  let slope_mv_ps   = sout * 1e-9
  let edge_gain     = sout / sin
  if mode < 0.5
    let pol_delay_ps       = delay_rise_ps
    let pol_rise_fall_ps   = rise_fall_ps
    let pol_slope_mv_ps    = slope_mv_ps
    let pol_edge_gain      = edge_gain
    let pol_swing_v        = vhigh
  else
    let pol_delay_flip_ps     = delay_rise_ps
    let pol_rise_fall_flip_ps = rise_fall_ps
    let pol_slope_flip_mv_ps  = slope_mv_ps
    let pol_mode_delta_ps     = delay_rise_ps - pol_delay_ps
  end
  let mode = mode + 1
end

* cell current with its bias line
meas tran ipol avg i(vpol) from=3.5n to=6n
let pol_ma = -ipol * 1e3
echo pol_delay_ps = $&pol_delay_ps
echo pol_rise_fall_ps = $&pol_rise_fall_ps
echo pol_slope_mv_ps = $&pol_slope_mv_ps
echo pol_edge_gain = $&pol_edge_gain
echo pol_swing_v = $&pol_swing_v
echo pol_delay_flip_ps = $&pol_delay_flip_ps
echo pol_rise_fall_flip_ps = $&pol_rise_fall_flip_ps
echo pol_slope_flip_mv_ps = $&pol_slope_flip_mv_ps
echo pol_mode_delta_ps = $&pol_mode_delta_ps
echo pol_ma = $&pol_ma
.endc

.end
