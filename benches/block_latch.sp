measureskew block_latch: cml_latch clock headroom, clock-to-q, offset, hysteresis and hold
* ----------------------------------------------------------------------------
* block_latch.sp    cml_latch clock-to-q, hysteresis and hold
* ----------------------------------------------------------------------------
.include $ROOT/cells/cml2cmos.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param dcm  = {vdd-0.5}
.param ccm  = {vdd-0.65}
.param tclk = 120p
.param pulse_test = 0
.param poff = 0

vdd  vdda 0 {vdd}
vpd  pd   0 0
iib7 vdda ib7 40u
iib8 vdda ib8 40u

* clock as the clock driver makes it (0.22 V per side, 3.6 mV/ps across the
* crossing), rising at 1.06 ns + k 2.5 ns
vckp clkp 0 pulse({ccm-0.11} {ccm+0.11} 1n {tclk} {tclk} {1.25n-tclk} 2.5n)
vckn clkn 0 pulse({ccm+0.11} {ccm-0.11} 1n {tclk} {tclk} {1.25n-tclk} 2.5n)

* data, +-20 mV alternating for clock-to-q, then a slow triangle of +-4 mV
* for offset and hysteresis (up over 48 strobes from 10.5 ns, down over the
* next 48), 0.17 mV a strobe
vramp ramp 0 pwl(0 20m 2.9n 20m 3n -20m 5.4n -20m 5.5n 20m 7.9n 20m 8n -20m 10.4n -20m
+ 10.5n -4m 130.5n 4m 250.5n -4m)

* hold test: each strobe decides +-20 mV, alternating, and then sees a
* full-scale pulse of the opposite sign (400 ps flat) centred poff after the
* falling clock crossing
vsgn sgn 0 pulse(1 -1 0.56n 50p 50p 2.45n 5n)
vpls pls 0 pulse(0 1 {2.31n+poff-0.35n} 150p 150p 400p 2.5n)
bdd  dd  0 v = {pulse_test} > 0.5 ? v(sgn)*(0.02 - 0.57*v(pls)) : v(ramp)

vdm  dm 0 {dcm}
edp  dp dm dd 0 0.5
edn  dn dm dd 0 -0.5

* ----------------------------------------------------------------------------
* Latch and its next stage
* ----------------------------------------------------------------------------
xlat dp dn clkp clkn qp qn ib7 pd vdda 0 cml_latch
xconv qp qn lead ib8 pd vdda 0 cml2cmos
clead lead 0 5f

.tran 1p 251n 0 5p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(vdda) v(qp) v(qn) v(lead) v(clkp) v(clkn) v(dp) v(dn) i(vdd)
+ v(xlat.srg) v(xlat.trg) v(xlat.sst) v(xlat.tsl) v(xlat.tin)
run

let vq  = v(qp) - v(qn)
let vc  = v(clkp) - v(clkn)
let vdm = v(dp) - v(dn)

* clock devices, drain-source with the clock high
let vds_master = v(xlat.srg) - v(xlat.trg)
let vds_slave  = v(xlat.sst) - v(xlat.tsl)
meas tran latch_clk_vds_master_v find vds_master at=5.9n
meas tran latch_clk_vds_slave_v  find vds_slave  at=5.9n
meas tran latch_tail_v           find v(xlat.trg) at=5.9n
meas tran latch_input_tail_v     find v(xlat.tin) at=5.9n

* clock-to-q on the 2nd and 3rd strobes
meas tran tck1 when vc=0 rise=2
meas tran tq1  when vq=0 fall=1 from=3n
meas tran tck2 when vc=0 rise=3
meas tran tq2  when vq=0 rise=1 from=3n
let latch_clk_to_q_ps = ((tq1 - tck1) + (tq2 - tck2)) / 2 * 1e12
meas tran tl1 when v(lead)=0.9 fall=1 from=3n
let latch_clk_to_lead_ps = (tl1 - tck1) * 1e12

* offset and hysteresis, taken as the input at the flip points of the up and
* down ramps
meas tran tup when vq=0 rise=1 from=11n
meas tran tdown when vq=0 fall=1 from=131n
meas tran vup find vdm at=tup
meas tran vdown find vdm at=tdown
let latch_offset_mv     = (vup + vdown) / 2 * 1e3
let latch_hysteresis_mv = (vup - vdown) * 1e3

* current of latch and converter with bias
meas tran iavg avg i(vdd) from=3n to=8n
let latch_ma = -iavg * 1e3

echo latch_clk_vds_master_v = $&latch_clk_vds_master_v
echo latch_clk_vds_slave_v = $&latch_clk_vds_slave_v
echo latch_tail_v = $&latch_tail_v
echo latch_input_tail_v = $&latch_input_tail_v
echo latch_clk_to_q_ps = $&latch_clk_to_q_ps
echo latch_clk_to_lead_ps = $&latch_clk_to_lead_ps
echo latch_offset_mv = $&latch_offset_mv
echo latch_hysteresis_mv = $&latch_hysteresis_mv
echo latch_ma = $&latch_ma

* hold test, strobes 1 to 4 read 0.6 ns after the crossing and just before
* the next one, over pulse positions from the high clock to the low clock.
* The loop vectors live in the const plot, so they outlive each run.
alterparam pulse_test = 1
setplot const
* pulse positions -700 to +300 ps, written 700 ps on to keep compose off minus signs
compose offsets values 0 200 400 500 600 650 700 750 800 900 1000
let latch_hold_errors = 0
let n = 0
while n < 11
  let off = (offsets[n] - 700) * 1e-12
  alterparam poff = $&off
  reset
  tran 1p 13.7n 0 5p
  let vq = v(qp) - v(qn)
  let k = 1
  while k < 5
    let want = 2 * (k - 2 * floor(k / 2)) - 1
    let tearly = 1.06e-9 + k * 2.5e-9 + 0.6e-9
    let tlate  = 1.06e-9 + k * 2.5e-9 + 2.45e-9
    meas tran qearly find vq at=$&tearly
    meas tran qlate find vq at=$&tlate
    if qearly * want < 0.1
      let latch_hold_errors = latch_hold_errors + 1
    end
    if qlate * want < 0.1
      let latch_hold_errors = latch_hold_errors + 1
    end
    let k = k + 1
  end
  let n = n + 1
end
echo latch_hold_errors = $&latch_hold_errors
.endc

.end
