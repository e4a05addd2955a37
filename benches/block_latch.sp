measureskew block_latch: cml_latch clock headroom, clock-to-q and offset
* ----------------------------------------------------------------------------
* block_latch.sp    cml_latch headroom, clock-to-q and offset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param dcm  = {vdd-0.5}
.param ccm  = {vdd-0.65}
.param tclk = 100p

vdd  vdda 0 {vdd}
vpd  pd   0 0
iib7 vdda ib7 40u
iib8 vdda ib8 40u

* clock as the clock driver makes it, rising at 1 ns + k 2.5 ns
vckp clkp 0 pulse({ccm-0.2} {ccm+0.2} 1n {tclk} {tclk} {1.25n-tclk} 2.5n)
vckn clkn 0 pulse({ccm+0.2} {ccm-0.2} 1n {tclk} {tclk} {1.25n-tclk} 2.5n)

* data, +-20 mV alternating for clock-to-q, then a slow triangle of
* +-6 mV for the offset (up over 18 strobes from 11 ns, down over the next 18)
vdm  dm 0 {dcm}
vdd1 dd 0 pwl(0 20m 2.9n 20m 3n -20m 5.4n -20m 5.5n 20m 7.9n 20m 8n -20m 10.4n -20m
+ 10.5n -6m 55.5n 6m 100.5n -6m)
edp  dp dm dd 0 0.5
edn  dn dm dd 0 -0.5

* ----------------------------------------------------------------------------
* Latch and its next stage
* ----------------------------------------------------------------------------
xlat dp dn clkp clkn qp qn ib7 pd vdda 0 cml_latch
xconv qp qn lead ib8 pd vdda 0 cml2cmos
clead lead 0 5f

.tran 1p 101n 0 5p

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

* offset, taken as the input at the flip points of the up and down ramps
meas tran tup when vq=0 rise=1 from=11n
meas tran tdown when vq=0 fall=1 from=56n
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
.endc

.end
