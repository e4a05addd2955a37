measureskew block_tvc_amp: tvc_amp gain, output level, delay and offset
* ----------------------------------------------------------------------------
* block_tvc_amp.sp    tvc_amp gain, output level, delay and offset
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
.param tr  = 170p
.param cm  = {vdd-0.25}

vdd  vdda 0 {vdd}
vamp vamp 0 {vdd}
vpd  pd   0 0
iib4 vamp ib4 40u
iib7 vdda ib7 40u

* a pair: +-5 mV steps about the crossing level for the gain, 1 ns to 3 ns
vap ap 0 pwl(0 {cm} 1n {cm} 1.01n {cm+2.5m} 2n {cm+2.5m} 2.01n {cm-2.5m} 3n {cm-2.5m} 3.01n {cm})
van an 0 pwl(0 {cm} 1n {cm} 1.01n {cm-2.5m} 2n {cm-2.5m} 2.01n {cm+2.5m} 3n {cm+2.5m} 3.01n {cm})

* b pair: balanced, then at its low state from 3.5 ns, then a full CML edge at 4 ns
vbp bp 0 pwl(0 {cm} 3.4n {cm} 3.5n {cm-0.15} 4n {cm-0.15} {4n+tr} {cm+0.15})
vbn bn 0 pwl(0 {cm} 3.4n {cm} 3.5n {cm+0.15} 4n {cm+0.15} {4n+tr} {cm-0.15})

* latch held tracking, as it is before the strobe
vckp clkp 0 {vdd-0.85}
vckn clkn 0 {vdd-0.45}

* ----------------------------------------------------------------------------
* Amplifier with the latch input as its load
* ----------------------------------------------------------------------------
xdut ap an bp bn outp outn ib4 pd vamp 0 tvc_amp
xlat outp outn clkp clkn qp qn ib7 pd vdda 0 cml_latch
cw_outp outp 0 8f
cw_outn outn 0 8f

.tran 1p 5n 0 2p

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save v(ap) v(an) v(bp) v(bn) v(outp) v(outn) i(vamp)
run

let vo = v(outp) - v(outn)
let vb = v(bp) - v(bn)

* offset and gain with the b pair balanced
meas tran vrest find vo at=0.95n
meas tran vplus find vo at=1.95n
meas tran vminus find vo at=2.95n
meas tran vcm avg v(outp) from=0.5n to=0.95n

* b edge delay, b crossing to output crossing
meas tran tb when vb=0 rise=1 from=3.9n
meas tran to when vo=0 fall=1 from=3.9n
meas tran trf when vo=-0.3 fall=1 from=3.9n
meas tran iamp avg i(vamp) from=0.5n to=0.95n

let tvc_gain       = (vplus - vminus) / 10m
let tvc_offset_mv  = vrest * 1e3
let tvc_out_cm_v   = vcm
let tvc_delay_ps   = (to - tb) * 1e12
let tvc_ma         = -iamp * 1e3
echo tvc_gain = $&tvc_gain
echo tvc_offset_mv = $&tvc_offset_mv
echo tvc_out_cm_v = $&tvc_out_cm_v
echo tvc_delay_ps = $&tvc_delay_ps
echo tvc_ma = $&tvc_ma
.endc

.end
