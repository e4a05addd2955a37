bias_loop: beta-multiplier loop gain at its operating point
* ----------------------------------------------------------------------------
* bias_loop.sp    beta-multiplier loop gain, broken at a gate
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Loads, as in block_bias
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

* ----------------------------------------------------------------------------
* Bias cell, running
* ----------------------------------------------------------------------------
vdda    vdda   0      {vdd}
vssa    vssa   0      0
vpd     pd     0      0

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

* ----------------------------------------------------------------------------
* Loop break at the gate of xmp1
* ----------------------------------------------------------------------------
* The cell cannot be rewired from here, so its own xmp1 is scaled to nothing
* in .control and xopen, a copy with the same drawn sizes, takes its place
* with its gate on the broken node. The inductor closes the loop at DC and
* the capacitor drives the gate with the test signal above a few uHz.
xopen   xdut.ng gate  vdda   vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
lbreak  xdut.pg gate  1g
cbreak  gate   inject 1
vinject inject 0      dc 0 ac 1

* gate capacitance that the break takes off pg, drain and source at vdda
xgload  vdda   xdut.pg vdda  vdda  sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16

.control
set num_threads=1

* every result is made before the first analysis so that it outlives each plot
let ng_cell = 0
let pg_cell = 0
let ng_open = 0
let pg_open = 0
let ib_ua = 0
let shifts = vector(2)
let replica_shift_mv = 0
let loop_gain = 0
let loop_phase_deg = 0
let loop_gain_peak = 0
let peak_hz = 0
let unity_crossings = 0
let unity_hz = 0
let unity_phase_deg = 0
let k = 0
let n = 0
let above = 0
let found = 0
let share = 0
let bad = 0

* ----------------------------------------------------------------------------
* Closed loop with the cell's own xmp1
* ----------------------------------------------------------------------------
alter @m.xopen.msky130_fd_pr__pfet_01v8[m] = 1e-9
op
let ng_cell = v(xdut.ng)
let pg_cell = v(xdut.pg)

* ----------------------------------------------------------------------------
* Closed loop through the copy, then the loop-gain sweep
* ----------------------------------------------------------------------------
alter @m.xopen.msky130_fd_pr__pfet_01v8[m] = 1
alter @m.xdut.xmp1.msky130_fd_pr__pfet_01v8[m] = 1e-9
op
let ng_open = v(xdut.ng)
let pg_open = v(xdut.pg)
let ib_ua = i(v.xl2.vam) * 1e6
let shifts[0] = abs(ng_open - ng_cell) * 1e3
let shifts[1] = abs(pg_open - pg_cell) * 1e3
let replica_shift_mv = vecmax(shifts)

ac dec 20 1 100g
let t = v(xdut.pg) / v(gate)
let tmag = mag(t)
let n = length(frequency)
let loop_gain = real(t[0])
let loop_phase_deg = 180 / pi * cph(t)[0]
let loop_gain_peak = vecmax(tmag)

let k = 0
while k < n
  if tmag[k] = loop_gain_peak
    let peak_hz = real(frequency[k])
  end
  let k = k + 1
end

* first crossing of unity, interpolated in log frequency
let above = tmag[0] ge 1
let k = 1
while k < n
  if (tmag[k] ge 1) ne above
    let unity_crossings = unity_crossings + 1
    if found = 0
      let share = (log10(tmag[k-1])) / (log10(tmag[k-1]) - log10(tmag[k]))
      let unity_hz = 10^(log10(real(frequency[k-1])) + share * (log10(real(frequency[k])) - log10(real(frequency[k-1]))))
      let unity_phase_deg = 180 / pi * (cph(t)[k-1] + share * (cph(t)[k] - cph(t)[k-1]))
      let found = 1
    end
    let above = tmag[k] ge 1
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Checks and figures
* ----------------------------------------------------------------------------
* A line current far below the 31 uA of the slow corner means the op found
* the zero-current state, whose loop gain is meaningless.
let bad = 0
if ib_ua < 10
  echo "error: bias_loop: the operating point carries $&ib_ua uA per line, not a running bias"
  let bad = 1
end
if replica_shift_mv > 1
  echo "error: bias_loop: xopen moves the operating point by $&replica_shift_mv mV, so it no longer copies xmp1"
  let bad = 1
end
if bad = 0
  print ib_ua replica_shift_mv
  print loop_gain loop_phase_deg loop_gain_peak peak_hz unity_crossings
  if found
    print unity_hz unity_phase_deg
  end
end
.endc

.end
