block_strobe clock gate release at eight dqs phases, pd current
* ----------------------------------------------------------------------------
* block_strobe.sp    clock gate release and power-down current
* ----------------------------------------------------------------------------
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------
* 400 MHz, 300 ps 10-90% edges (375 ps full ramp), first rise at 1 ns
.param period = 2.5n
.param ramp   = 375p
vdqs    dqs_src  0   pulse(0 {vdd} 1n {ramp} {ramp} {period/2 - ramp} {period})

* ----------------------------------------------------------------------------
* Release at eight phases of dqs
* ----------------------------------------------------------------------------
.subckt phase_bench src pd strobe vdda vssa
rs      src    pin    50
xdut    pin    pd     strobe vdda   vssa   strobe
xff     strobe vssa   vssa   vssa   vdda   vdda   q   sky130_fd_sc_hd__dfxtp_1
cw_q    q      vssa   2f
.ends phase_bench

vact    sact   0      {vdd}
vpd0    pd0    0      pwl(0 {vdd} {10n + 0 * period / 8} {vdd} {10.1n + 0 * period / 8} 0)
vpd1    pd1    0      pwl(0 {vdd} {10n + 1 * period / 8} {vdd} {10.1n + 1 * period / 8} 0)
vpd2    pd2    0      pwl(0 {vdd} {10n + 2 * period / 8} {vdd} {10.1n + 2 * period / 8} 0)
vpd3    pd3    0      pwl(0 {vdd} {10n + 3 * period / 8} {vdd} {10.1n + 3 * period / 8} 0)
vpd4    pd4    0      pwl(0 {vdd} {10n + 4 * period / 8} {vdd} {10.1n + 4 * period / 8} 0)
vpd5    pd5    0      pwl(0 {vdd} {10n + 5 * period / 8} {vdd} {10.1n + 5 * period / 8} 0)
vpd6    pd6    0      pwl(0 {vdd} {10n + 6 * period / 8} {vdd} {10.1n + 6 * period / 8} 0)
vpd7    pd7    0      pwl(0 {vdd} {10n + 7 * period / 8} {vdd} {10.1n + 7 * period / 8} 0)
xp0     dqs_src pd0   st0    sact   0   phase_bench
xp1     dqs_src pd1   st1    sact   0   phase_bench
xp2     dqs_src pd2   st2    sact   0   phase_bench
xp3     dqs_src pd3   st3    sact   0   phase_bench
xp4     dqs_src pd4   st4    sact   0   phase_bench
xp5     dqs_src pd5   st5    sact   0   phase_bench
xp6     dqs_src pd6   st6    sact   0   phase_bench
xp7     dqs_src pd7   st7    sact   0   phase_bench

* ----------------------------------------------------------------------------
* Power-down current, dqs and eight dq twins toggling
* ----------------------------------------------------------------------------
vsleep  ssl    0      {vdd}
vpdh    pdh    0      {vdd}
xsl     dqs_src pdh   stsl   ssl    0   phase_bench
rt0     dqs_src t0    50
rt1     dqs_src t1    50
rt2     dqs_src t2    50
rt3     dqs_src t3    50
rt4     dqs_src t4    50
rt5     dqs_src t5    50
rt6     dqs_src t6    50
rt7     dqs_src t7    50
xtw0    t0     pdh    tw0    ssl    0   pin_stage
xtw1    t1     pdh    tw1    ssl    0   pin_stage
xtw2    t2     pdh    tw2    ssl    0   pin_stage
xtw3    t3     pdh    tw3    ssl    0   pin_stage
xtw4    t4     pdh    tw4    ssl    0   pin_stage
xtw5    t5     pdh    tw5    ssl    0   pin_stage
xtw6    t6     pdh    tw6    ssl    0   pin_stage
xtw7    t7     pdh    tw7    ssl    0   pin_stage

.tran 1p 40n

.control
set num_threads=1
save sact st0 st1 st2 st3 st4 st5 st6 st7 stsl i(vact) i(vsleep)
+ xp0.xdut.en xp1.xdut.en xp2.xdut.en xp3.xdut.en
+ xp4.xdut.en xp5.xdut.en xp6.xdut.en xp7.xdut.en
tran 2p 40n 0 10p

* ----------------------------------------------------------------------------
* Pulse widths and enable delay
* ----------------------------------------------------------------------------
let mid = 0.5 * sact[0]
let tdqs = 2.5n
let n = length(time)
let widths = vector(8)
let delays = vector(8)
let counts = vector(8)
let j = 0
while j < 8
  if j = 0
    let s = st0
    let e = xp0.xdut.en
  end
  if j = 1
    let s = st1
    let e = xp1.xdut.en
  end
  if j = 2
    let s = st2
    let e = xp2.xdut.en
  end
  if j = 3
    let s = st3
    let e = xp3.xdut.en
  end
  if j = 4
    let s = st4
    let e = xp4.xdut.en
  end
  if j = 5
    let s = st5
    let e = xp5.xdut.en
  end
  if j = 6
    let s = st6
    let e = xp6.xdut.en
  end
  if j = 7
    let s = st7
    let e = xp7.xdut.en
  end
  let trel = 10.05n + j * tdqs / 8
  let wmin = 1
  let cnt = 0
  let ten = 1
  let trise = -1
  let k = 1
  while k < n
    if s[k - 1] < mid
      if s[k] >= mid
        let trise = time[k - 1] + (mid - s[k - 1]) * (time[k] - time[k - 1]) / (s[k] - s[k - 1])
      end
    end
    if s[k - 1] >= mid
      if s[k] < mid
        let tfall = time[k - 1] + (s[k - 1] - mid) * (time[k] - time[k - 1]) / (s[k - 1] - s[k])
        if trise > 0
          let w = tfall - trise
          if w < wmin
            let wmin = w
          end
          let cnt = cnt + 1
        end
      end
    end
    if e[k - 1] < mid
      if e[k] >= mid
        if ten = 1
          let ten = time[k] - trel
        end
      end
    end
    let k = k + 1
  end
  let widths[j] = wmin
  let delays[j] = ten / tdqs
  let counts[j] = cnt
  let j = j + 1
end
let strobe_min_pulse_ps = vecmin(widths) * 1e12
let enable_min_periods = vecmin(delays)
let enable_max_periods = vecmax(delays)
let strobe_pulses_min = vecmin(counts)
let strobe_pulses_max = vecmax(counts)
meas tran m_sleep  max stsl from=5n to=40n
let strobe_pd_high_v = m_sleep

* ----------------------------------------------------------------------------
* Currents over whole periods
* ----------------------------------------------------------------------------
meas tran m_ipd   avg i(vsleep) from=20n to=40n
meas tran m_iact  avg i(vact)   from=20n to=40n
let strobe_pd_ua = -m_ipd * 1e6
let strobe_active_ua = -m_iact * 1e6 / 8

print strobe_min_pulse_ps enable_min_periods enable_max_periods
print strobe_pulses_min strobe_pulses_max strobe_pd_high_v
print strobe_pd_ua strobe_active_ua
.endc

.end
