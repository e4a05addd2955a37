block_bias bias start-up, currents, vref and ripple
* ----------------------------------------------------------------------------
* block_bias.sp    bias start-up, currents, vref and ripple
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* ib line into a block diode, with an ammeter
.subckt line_load ib vssa
vam     ib     d      0
xmd     d      d      vssa   vssa  sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cw_ib   ib     vssa   20f
.ends line_load

* four lvc pmos gates on vref
.subckt vref_load vref vsrc vdda vssa
xmg1    vssa   vref   vsrc   vdda  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmg2    vssa   vref   vsrc   vdda  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmg3    vssa   vref   vsrc   vdda  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmg4    vssa   vref   vsrc   vdda  sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
cw_vref vref   vssa   50f
.ends vref_load

* bias with its nine loads
.subckt bias_bench pd vref bias_ok vdda vssa
xdut    pd i0 i1 i2 i3 i4 i5 i6 i7 i8 vref bias_ok vdda vssa bias
xl0     i0     vssa   line_load
xl1     i1     vssa   line_load
xl2     i2     vssa   line_load
xl3     i3     vssa   line_load
xl4     i4     vssa   line_load
xl5     i5     vssa   line_load
xl6     i6     vssa   line_load
xl7     i7     vssa   line_load
xl8     i8     vssa   line_load
vsrc    vsrc   vssa   1.3
xlv     vref   vsrc   vdda   vssa  vref_load
.ends bias_bench

* ----------------------------------------------------------------------------
* Instances
* ----------------------------------------------------------------------------
* pd release at 10 us
vrel    srel   0      {vdd}
vpdrel  pdrel  0      pwl(0 {vdd} 10u {vdd} 10.0001u 0)
xrel    pdrel  vrrel  okrel  srel   0  bias_bench

* 10 us supply ramp, pd low
vslow   sslow  0      pwl(0 0 10u {vdd})
xslow   0      vrslow okslow sslow  0  bias_bench

* 100 ns supply ramp, pd low
vfast   sfast  0      pwl(0 0 9.9u 0 10u {vdd})
xfast   0      vrfast okfast sfast  0  bias_bench

* 10 us supply ramp, pd tied high
vhold   shold  0      pwl(0 0 10u {vdd})
xhold   shold  vrhold okhold shold  0  bias_bench

* 50 mVpp, 100 MHz on vdda, switched on for the second run
vrip    srip   rip    {vdd}
vsine   rip    0      sin(0 0 100meg 0)
xrip    0      vrrip  okrip  srip   0  bias_bench

.options method=gear
.tran 0.1n 10.8u

.control
set num_threads=1
save vrrel vrslow vrfast vrrip srel sslow sfast srip v(okrel) v(okhold)
+ i(vrel) i(vhold) i(vrip)
+ i(v.xrel.xl0.vam) i(v.xrel.xl1.vam) i(v.xrel.xl2.vam) i(v.xrel.xl3.vam)
+ i(v.xrel.xl4.vam) i(v.xrel.xl5.vam) i(v.xrel.xl6.vam) i(v.xrel.xl7.vam)
+ i(v.xrel.xl8.vam) i(v.xslow.xl0.vam) i(v.xfast.xl0.vam) i(v.xhold.xl0.vam)
tran 0.1n 10.8u 0 5n

* ----------------------------------------------------------------------------
* Steady state after release
* ----------------------------------------------------------------------------
meas tran m_isup      avg i(vrel) from=10.6u to=10.8u
let bias_total_ma = -m_isup * 1e3
let ilines = vector(9)
meas tran m_il0 avg i(v.xrel.xl0.vam) from=10.6u to=10.8u
meas tran m_il1 avg i(v.xrel.xl1.vam) from=10.6u to=10.8u
meas tran m_il2 avg i(v.xrel.xl2.vam) from=10.6u to=10.8u
meas tran m_il3 avg i(v.xrel.xl3.vam) from=10.6u to=10.8u
meas tran m_il4 avg i(v.xrel.xl4.vam) from=10.6u to=10.8u
meas tran m_il5 avg i(v.xrel.xl5.vam) from=10.6u to=10.8u
meas tran m_il6 avg i(v.xrel.xl6.vam) from=10.6u to=10.8u
meas tran m_il7 avg i(v.xrel.xl7.vam) from=10.6u to=10.8u
meas tran m_il8 avg i(v.xrel.xl8.vam) from=10.6u to=10.8u
let ilines[0] = m_il0
let ilines[1] = m_il1
let ilines[2] = m_il2
let ilines[3] = m_il3
let ilines[4] = m_il4
let ilines[5] = m_il5
let ilines[6] = m_il6
let ilines[7] = m_il7
let ilines[8] = m_il8
let bias_ma = (-m_isup - 9 * mean(ilines)) * 1e3
let ib_ua = m_il0 * 1e6
let ib_min_ua = vecmin(ilines) * 1e6
let ib_max_ua = vecmax(ilines) * 1e6
meas tran m_vref    avg vrrel from=10.6u to=10.8u
meas tran m_vsup    avg srel  from=10.6u to=10.8u
let vref_v = m_vref
let vref_error_mv = (m_vref - 0.175 * m_vsup) * 1e3
meas tran m_ipd     avg i(vrel) from=9u to=9.9u
let bias_pd_ua = -m_ipd * 1e6
meas tran m_ihold   max i(v.xhold.xl0.vam) from=9.5u to=10.8u
let hold_ua = m_ihold * 1e6
meas tran m_tok     when v(okrel)=0.8 rise=1
let ok_ns = m_tok * 1e9 - 10e3

* ----------------------------------------------------------------------------
* Settling: last time outside 5% (current) or 1 mV (vref)
* ----------------------------------------------------------------------------
let tsettle = vector(6)
let n = length(time)
let ifin = i(v.xrel.xl0.vam)[n - 1]
let dev = abs(i(v.xrel.xl0.vam) - ifin) / abs(ifin)
let tol = 0.05
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[0] = time[k]
let vfin = vrrel[n - 1]
let dev = abs(vrrel - vfin)
let tol = 1e-3
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[1] = time[k]
let ifin = i(v.xslow.xl0.vam)[n - 1]
let dev = abs(i(v.xslow.xl0.vam) - ifin) / abs(ifin)
let tol = 0.05
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[2] = time[k]
let vfin = vrslow[n - 1]
let dev = abs(vrslow - vfin)
let tol = 1e-3
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[3] = time[k]
let ifin = i(v.xfast.xl0.vam)[n - 1]
let dev = abs(i(v.xfast.xl0.vam) - ifin) / abs(ifin)
let tol = 0.05
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[4] = time[k]
let vfin = vrfast[n - 1]
let dev = abs(vrfast - vfin)
let tol = 1e-3
let k = n - 1
while k > 0
  if dev[k] > tol
    break
  end
  let k = k - 1
end
let tsettle[5] = time[k]
let tsettle = (tsettle - 10u) * 1e9
let bias_release_ns = vecmax(tsettle[0,1])
let bias_ramp10u_ns = vecmax(tsettle[2,3])
let bias_ramp100n_ns = vecmax(tsettle[4,5])
let bias_ns = vecmax(tsettle)

print ib_ua ib_min_ua ib_max_ua bias_ma bias_total_ma vref_v vref_error_mv
print bias_release_ns bias_ramp10u_ns bias_ramp100n_ns bias_ns ok_ns
print bias_pd_ua hold_ua

* ----------------------------------------------------------------------------
* Ripple run
* ----------------------------------------------------------------------------
alter @vsine[sin] = [ 0 25m 100meg 0 ]
tran 0.05n 300n 0 0.05n
meas tran m_vrmax max vrrip from=200n to=300n
meas tran m_vrmin min vrrip from=200n to=300n
let vref_ripple_mvpp = (m_vrmax - m_vrmin) * 1e3
meas tran m_srmax max srip from=200n to=300n
meas tran m_srmin min srip from=200n to=300n
let vdd_ripple_mvpp = (m_srmax - m_srmin) * 1e3

print vref_ripple_mvpp vdd_ripple_mvpp
.endc

.end
