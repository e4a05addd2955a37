# measureskew design notes

These notes record what the block benches print at the three corners, for the designer. They gate nothing. The
tables of sections 1 to 3 come from `make blocks` (`signoff sim` on each `block_*` bench at typical, slow and fast)
run on 2026-12-19 on the circuits of an earlier landing. Section 12.4 gives the same tables run again on the circuits
now in `cells/`, with the extracted core, and replaces them; sections 5 to 7 give the figures of the blocks as they
changed, each with its bench and date. Block benches drive their blocks from
ideal sources where the neighbouring block is not present (40 uA on each `ib`, an ideal vref).

## 1 Front end

The front end must delay a rising and a falling edge alike, because out-of-phase mode compares a falling DQ edge
with a rising DQS edge. The next table lists what `block_mux` and `block_lvc` print. Rise against fall is the
delay of a falling pin edge less that of a rising one, to the 50% point of the multiplexer output or the zero
crossing of the converter output.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Multiplexer on-resistance at the crossing (ohm) | 159 | 176 | 163 |
| Multiplexer path time constant (ps) | 15.2 | 17.9 | 14.6 |
| Multiplexer rise against fall, pin to output (ps) | -1.20 | 0.15 | -1.95 |
| Front end rise against fall, pin to converter output (ps) | -1.25 | -0.27 | -2.00 |
| Front end delay, rising (ps) | 113.1 | 112.0 | 111.0 |
| DQ lane 7 against DQS lane 0, rising (ps) | -0.011 | -0.013 | -0.010 |
| Converter output slope at the crossing, rising (mV/ps) | 1.20 | 1.27 | 1.08 |
| Converter pair current at the crossing, rising and falling input (uA) | 141, 152 | 121, 134 | 159, 166 |
| Converter supply current, bias line excluded (mA) | 0.50 | 0.50 | 0.50 |

The zero-crossing difference is not the detector's offset. The two converter pairs give the rising and falling
outputs slightly different shapes, and the conversion amplifier samples near the peak of the difference, not at
the zero crossing. The whole-detector `offset` bench is the figure that counts.

## 2 Core

The next table lists what `block_polarity`, `block_tvc_amp`, `block_latch` and `block_core` print. The core bench
drives `skew_core` and `cml2cmos` with CML edges at +5 and -5 ps in both modes.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Polarity delay, either mode (ps) | 44.0 | 46.7 | 39.7 |
| Polarity delay, in-phase against out-of-phase (ps) | 0.027 | 0.035 | 0.020 |
| Polarity output slope (mV/ps) | 4.43 | 4.74 | 4.08 |
| Conversion amplifier gain | 2.28 | 2.86 | 1.68 |
| Conversion amplifier output common mode (V) | 1.34 | 1.13 | 1.56 |
| Latch clock devices, drain to source (V) | 0.58 | 0.54 | 0.62 |
| Latch clock to q (ps) | 113 | 110 | 114 |
| Latch clock to `lead` (ps) | 398 | 424 | 382 |
| Latch hysteresis (mV) | 5.8 | 5.8 | 5.8 |
| Clock to conversion peak, mean and worst (ps) | 6.0, 8.8 | 7.8, 10.1 | 5.1, 7.5 |
| Conversion slope at the clock edge (mV per ps of skew) | 6.58 | 7.40 | 5.16 |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | 0 |
| Core and `cml2cmos` current, bias lines included (mA) | 2.74 | 2.62 | 2.83 |

The conversion amplifier's DC gain is below the 3 that the plan asks for. Its output while the edges overlap is set
by tail current over the output node capacitance, and the conversion slope at the clock edge (5.2 to 7.4 mV/ps)
is the figure that sets the offset budget. The slow-corner slope is short of the planned 10 mV/ps.

## 3 Bias and strobe

The next table lists what `block_bias` and `block_strobe` print.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Current of each bias line (uA) | 48.2 | 31.2 | 71.0 |
| Bias supply current, lines excluded (mA) | 0.288 | 0.219 | 0.379 |
| vref error against 0.175 vdda (mV) | -0.08 | -0.30 | 0.21 |
| vref ripple, 50 mV peak-to-peak at 100 MHz on vdda (mV peak-to-peak) | 0.18 | 0.10 | 0.31 |
| Settling after power-down release (ns) | 8.0 | 13.3 | 22.1 |
| Settling after a 100 ns supply ramp (ns) | 103.9 | 136.0 | 76.6 |
| Bias current in power-down (uA) | 0.74 | 0.62 | 0.91 |
| Shortest strobe pulse over eight release phases (ps) | 1351 | 1419 | 1318 |
| Strobe enable after release, fewest and most DQS periods | 1.37, 2.24 | 1.46, 2.34 | 1.19, 2.06 |

The beta multiplier's current spans 31 to 71 uA over the corners, more than the 30 to 55 uA that the blocks were
sized for, and its own current is 0.38 mA at the fast corner against a 0.35 mA budget. The strobe enable can land
just past two DQS periods after release, because the pin stage and the gate add a quarter period to the second
falling edge on which the enable is loaded. The strobe still starts on a whole pulse at every release phase.

## 4 Run times

The next table gives the wall time of each bench at each corner in three clean-clone runs of `.ci/run` on
2026-12-20, taken from their run folders. Each ngspice run used one thread, and eight runs shared the eight cores.
The first run is that of the last landing (65 minutes, 488 CPU minutes), with one transient for each step of a
binary search. The second is the first run of the integrated design, with the searches of section 8 (47 minutes,
344 CPU minutes, commit `20d0adc`). That was over the 45 minutes allowed, so the warm-ups were shortened (16 strobes
for `offset`, 6 for a mismatch sample and for `ripple`), a mismatch sample now ends on a bracket of 2.1 ps, and the
ripple searches close to 0.2 ps. `polarity` then moved to a longer transient that starts from the pins' low level
(design failures, entry 33). The third run, of commit `8b52e7c`, took 35.6 minutes and 265 CPU minutes.

| Bench | Runs at each corner | Seconds, last landing (typical, slow, fast) | Seconds, `20d0adc` | Seconds, `8b52e7c` |
|---|---|---|---|---|
| function | 1 | 1192, 1217, 1212 | 385, 367, 408 (lanes 0 and 7) | 323, 319, 341 |
| polarity | 4 | 299, 240, 209 | 175, 321, 182 | 314, 370, 287 |
| offset | 2 | 462, 529, 353 | 681, 699, 847 | 600, 669, 789 |
| offset, 30 samples of each mode at typical | 60 | 12138 in all | 9115 in all | 5827 in all |
| ripple | 2 | 2793, 2891, 2247 | 1154, 1626, 1226 | 924, 994, 762 |
| wakeup | 2 | 858, 785, 805 | 741, 684, 699 | 544, 594, 631 |
| startup | 1 | 166, 174, 172 | 196, 213, 198 | 198, 203, 166 |
| current | 1 at its corner | 249 (typical), 240 (fast) | 126, 111 | 110, 103 |
| noise | 1 | 20, 21, 19 | 21, 35, 22 | 26, 33, 26 |

The first clean-clone run with the extracted core, of commit `41bdb3c` on 2026-12-20, took 32.5 minutes and about
223 CPU minutes, with both configurations, the core's DRC, LVS and extraction and both planted faults. Its seconds
at each corner (typical, slow, fast) were: `function` 303, 309, 335; `polarity` 341, 321, 318; `offset` 511, 954,
552, and 4662 for the 60 samples (3-strobe warm-ups); `ripple` 676, 862, 994; `wakeup` 469, 462, 519; `startup`
153, 178, 179; `current` 91 (typical) and 93 (fast); `noise` 21, 26, 17. The core configuration took under a minute.
The planted fault re-ran `polarity` at the three corners in 156 s of wall time in the third run. CI is still over
the 30 minutes aimed at; the mismatch samples are the largest share (97 CPU minutes), and each of them is bound by
its warm-up, which the attenuator's 10 ns tail sets.

The clean-clone run of commit `940beb1` (2026-12-20, the circuits of `41bdb3c`, the system python) took 31.6 minutes
and about 225 CPU minutes, with `make crossed` running beside it as two processes at the lowest priority. Its
seconds at each corner (typical, slow, fast), from the first and last file times of each run folder, were:
`function` 349, 349, 369; `polarity` 344, 295, 307; `offset` 635, 1061, 643, and 4370 for the 60 samples; `ripple`
607, 675, 900; `wakeup` 447, 487, 526; `startup` 137, 135, 146; `current` 82 (typical) and 81 (fast); `noise` 13,
15, 13. The clean-clone run of commit `90c1443`, with the converter of section 11, took 27.6 minutes and failed on
the rows of section 11.4.

The clean-clone run of commit `a5b36bd` (2026-12-21), the first with the model, the sequencer and the paired sample
search, took 48.1 minutes and 324 CPU minutes, over the 45 minutes allowed: the planted converter fault re-ran 12
`polarity` transients at the end, about two at a time (design failures, entry 53), and four out-of-phase samples
gave no figure (entry 52). The clean-clone run of commit `d2c737c` took 42.4 minutes and 313 CPU minutes, with both
configurations at once. The README gives its time for each bench. The mismatch samples (98 CPU minutes), the
function bench with the sequencer (49), the nominal offset searches (31), ripple (37) and wakeup (30) take the
most, so CI is still over the 30 minutes aimed at and over the 200 CPU minutes that would let it finish on 2 cores.

### 4.1 Solver and sequencer

Every simulation now runs on KLU (`klu` in the `[spice]` options of both configurations). One search transient of a
mismatch sample at typical took 27.5 s on KLU against 44 s on the default sparse solver, run side by side on the
same deck, and gave the same latch figures to every printed digit (run folders `tk_klu` and `tk_sparse`,
2026-12-21). Whole benches on KLU gave the figures of the clean-clone run of `940beb1` again: `offset` at slow 1.466
and 1.550 ps (in-phase and out-of-phase, against 1.47 and 1.54), `wakeup` at slow, -5 ps, 108.95 ns, `startup` at
slow 115.38 ns, `current` 5.933 mA active at typical and 1.040 uA in power-down at fast, and `ripple` at fast,
out-of-phase, 1.068 ps (run folders `k_offset`, `k_wakeup`, `k_startup`, `k_current` and `k_ripple`). `polarity` at
slow, out-of-phase, -5 ps made the same decisions in 91 s against 140 s. ngspice runs no `.noise` under KLU and says
so, so the two noise decks (`noise.sp` and the model bench's) ask for the sparse solver themselves.

The function bench now runs the synthesised sequencer through `d_cosim`, and ngspice then holds the transient's
truncation-error tolerance (`trtol`) at 1 instead of 7 while event-driven devices are present. That made the bench
about 60% slower per ns at typical (1395 s for 304 ns against 861 s for the same schedule without the sequencer, on
the sparse solver, run folders `sim_function_h2` and `sim_function_base`). `set xtrtol=7` and `set xtrtol=2` stopped
the run with "time reversal in Icarus Shim VPI" (run folders `sim_function_x` and `run2`); `xtrtol=3` ran through in
1130 s with the same decisions (`run3`), which is too small a margin from a failure to rely on, so the default is
kept. On KLU the bench took 878 s of CPU at typical with `errors` = 0 (`k_func`).

## 5 Decision latch

The master input pair of `cml_latch` has its own tail and no clock device, so it works at the 1.13 V output common
mode of `tvc_amp` at the slow corner. It is never switched off, so the master must hold its decision against a
full-scale conversion pulse of either sign (about 550 mV) while the clock is high, which is when the pulse of the
other pair of edges arrives if the DQ duty cycle differs from that of DQS. The regeneration tail is therefore
320 uA, four times the input tail. At 200 uA, decisions were lost at the fast corner. The slave clock pair is
unequal (4 um on `clkp`, 10 um on `clkn`), so the slave opens after the master has begun to regenerate and closes
before the master lets go on the falling clock. A 6 um gate load on `clkp` balances the two clock lines.

The latch's memory of the previous decision came from the slave input pair. When the slave follows a new decision,
its 0.4 V output swing couples back through the gate-drain overlap of its input pair and pulls the master towards
the old decision while the master is still deciding. With the slave driven from ideal buffers, the hysteresis
fell from 5.6 mV to 0.2 mV. Two off devices of half the slave input width, with source and drain joined to the
opposite slave output, now cancel the overlap coupling. The cancellation uses only overlap capacitance, so it tracks over the corners.

The next table lists what `block_latch` and `block_core` print. `block_latch` drives the clock at 0.22 V per side
and 3.6 mV/ps at the crossing, as the clock driver does, and ramps the input in 0.17 mV steps. Its hold test
places a 400 ps full-scale pulse of the opposite sign at eleven positions from 700 ps before to 300 ps after the
falling clock crossing, and counts the decisions lost over four strobes at each (88 in all). `block_core` finds the
flip point after a +20 ps strobe and after a -20 ps strobe by binary search to 0.05 ps, and gives their difference
as the hysteresis.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Latch hysteresis, `block_latch` (mV) | 0.11 | 0.11 | 0.11 |
| Decisions lost to full-scale pulses, `block_latch` (of 88) | 0 | 0 | 0 |
| Latch clock to q (ps) | 124 | 126 | 125 |
| Latch clock to `lead` (ps) | 406 | 441 | 381 |
| Regeneration tail node with the clock low (V) | 0.40 | 0.19 | 0.62 |
| Latch and `cml2cmos` current, bias lines included (mA) | 0.72 | 0.66 | 0.75 |
| Hysteresis in skew, `block_core` (ps) | -0.05 | 0.00 | -0.09 |
| Hysteresis at the latch input, `block_core` (mV) | -0.31 | 0.00 | -0.48 |
| Clock to conversion peak, mean and worst (ps) | 7.1, 9.9 | 9.1, 11.4 | 6.3, 8.7 |
| Conversion slope at the clock edge (mV per ps of skew) | 6.57 | 7.37 | 5.15 |
| Core latency, DQS-path crossing to 90 % of q and to `lead` (ps) | 354, 509 | 398, 604 | 369, 467 |
| Core and `cml2cmos` current, bias lines included (mA) | 2.88 | 2.73 | 2.98 |

The hysteresis figures are within one step of the ramp or of the search, and a negative figure only means that the
last step fell the other way. The latch as it was before these changes showed 5.1 mV in the new `block_latch` at
typical, lost 44 of the 88 decisions in its hold test, and showed 1.97 ps (13.0 mV) in `block_core` at typical. A
copy of `block_latch` with mismatch switched on and only the rising ramp (24 seeds at typical, the same seeds for
both latches) gives an input-referred offset sigma of 8.6 mV against 9.1 mV before. The input pair is unchanged and
the wider regeneration pair contributes less.

With this latch and the circuits of the last landing the whole detector drew 5.18 mA active and 0.77 uA in
power-down (`current`, typical), and `polarity` made no wrong decision at +5 and -5 ps in either mode at the three
corners. The band of the flip point between a leading and a lagging previous strobe is printed by `offset` as
`hysteresis_ps` at every corner; in the first clean-clone run of the integrated design it was -0.05 to -0.29 ps,
largest at the fast corner (commit `20d0adc`). The remaining band does not come from the latch. The earlier edges
of the lane move the compared edge at the converter outputs the other way, as the duty-cycle figures below show,
and most at the fast corner.

The `duty` bench runs the whole detector on lane 7 and moves the DQ edge that is not compared (falling in phase,
rising out of phase) by `duty_ps` from its place at 50 % duty cycle, positive meaning earlier. It counts wrong
decisions over four strobes read from the capture flop, and prints the skew between the two converter outputs
(`core_skew_ps`) and the latch input at the rising clock edge (`latch_input_mv`) on the last strobe. The next table
lists the wrong decisions at each corner.

| Corner, mode, skew | -400 ps | -200 ps | -90 ps | +90 ps | +200 ps | +400 ps |
|---|---|---|---|---|---|---|
| Typical, in phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 2 |
| Typical, in phase, +5 ps | 3 | 0 | 0 | 0 | 0 | 0 |
| Typical, out of phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 3 |
| Typical, out of phase, +5 ps | 2 | 0 | 0 | 0 | 0 | 0 |
| Slow, in phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| Slow, in phase, +5 ps | 1 | 0 | 0 | 0 | 0 | 0 |
| Slow, out of phase, -5 ps | 0 | 0 | 0 | 0 | 2 | 3 |
| Slow, out of phase, +5 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| Fast, in phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 4 |
| Fast, in phase, +5 ps | 4 | 0 | 0 | 0 | 0 | 0 |
| Fast, out of phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 3 |
| Fast, out of phase, +5 ps | 4 | 0 | 0 | 0 | 0 | 0 |

Every run with wrong decisions has a latch input of the wrong sign at the clock edge of the last strobe, or one
within 0.2 mV of zero (slow, in phase, +5 ps, -400 ps). The latch holds what it decides, and the errors come from
the front end. It moves the compared edge at the converter outputs later by about 1.2 ps (slow), 1.6 ps (typical)
and 2.2 ps (fast) for every 100 ps that the other DQ edge moves earlier, and earlier for a later edge. Out of phase
at the slow corner the margin is small even at 50 % duty cycle, because the converter outputs sit about 3.9 ps from
the pin skew there (midway between the -90 ps and +90 ps runs). The latch input at -5 ps is 8.4 mV at -90 ps and
1.0 mV at +90 ps. A DQ duty cycle within 90 ps (3.6 % at 400 MHz) of that of DQS is met at every corner, and 200 ps
at all but that one.
## 6 Lane change

When `sel` moves, the multiplexer opens every lane gate, sets its inner nodes to 0.175 vdda from a divider that is
switched on only for that time, and then closes the new lane. An idle attenuator output is centred on the same
level, so to first order the new lane starts on its settled level and nothing is left to decay with the
attenuator time constant (about 10 ns at typical). Before this change the new lane shared charge with nodes that
still held the old lane's level. The sequence is timed from the `sel` inputs alone: each bit reaches the decoder
through an RC delay of about 1 ns, a difference across that delay starts the precharge pulse, and the pulse ends
about 1.4 ns after the decoder has moved. The new lane closes about 2.5 ns after `sel` moves, so the first strobe
after a change carries no valid DQ edge. The divider and the sequence draw current only while `sel` moves.

Two smaller effects are compensated. Closing the 12 um lane gate takes its channel charge from the attenuator. A
dummy gate on the multiplexer output, on during the precharge, opens just before the lane closes and returns most
of it. The new lane gate and the group drivers also take about 100 fC from the filtered gate rail `vquiet`, which
left it 40 mV low for the 100 ns of its filter and the new lane a few ps slow, so a PMOS ties `vquiet` to vdda from
the start of the sequence until about 1 ns after the lane closes. The timing logic itself runs from vdda.

What is left depends on the level of the new lane at the moment it closes, and is larger when the group changes
too. Its cause has not been traced. A variant that closed the lane 0.6 ns after the precharge, behind a slowly
opened precharge switch, doubled it. The dummy is sized to centre it about zero. In development runs of
an earlier variant the lane that was left was disturbed by about 40 mV and recovered with the idle attenuator time
constant (about 7 ns at typical), so a lane should not be selected again within about 30 ns of leaving it. That has
not been measured on the final circuit.

The next table lists what `lane_change` prints, run on 2026-12-20 with `sel` moving a quarter period before a
rising DQS edge (`sel_at` = -625 ps). The settle figure is the last strobe after the change whose DQ delay is more
than 1 ps from that of a run with `sel` on the new lane throughout. The first valid strobe is the third at every
corner, and the second at typical and fast for some cases. Before this change the typical run gave -129 ps on the
first strobe after lane 6 to 7 and still -7.9 ps on the twelfth.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Last strobe outside 1 ps, lane 6 to 7, in-phase and out-of-phase | 7, 5 | 3, 2 | 5, 6 |
| Last strobe outside 1 ps, lane 7 to 3, in-phase and out-of-phase | 6, 6 | 5, 7 | 6, 5 |
| Largest error from the third strobe on (ps) | 2.73 | 2.33 | 3.17 |
| Drift of the settled run over 12 strobes (ps) | 2.57 | 2.74 | 2.60 |

The settled run starts with the new lane already selected and itself drifts by up to 2.7 ps over the window, most
of it in the first strobes, because the selected attenuator does not start exactly on its periodic steady state.
The error figures carry part of that drift. With `sel_at` = +625 ps the new lane closes at the other data level,
and development runs at typical, in-phase, gave 0.7 ps (lane 6 to 7) and 0.9 ps (lane 7 to 3) on the third strobe.
The precharge costs the multiplexer path about 1.5 ps of time constant (16.4, 19.3 and 16.2 ps on `block_mux`
against 15.2, 17.9 and 14.6 ps before) and changes front-end rise against fall on `block_lvc` by at most 0.1 ps.

## 7 Mismatch budget

The offset sigma is budgeted group by group. A group is a set of devices that the layout matches, such as the two
devices of a pair. Each group's share of the skew offset sigma is its sensitivity (ps of flip point per mV of gate
offset, or per percent of resistance) times the device sigma of the PDK, times the square root of the number of
devices in the detector that carry that sensitivity. The shares add as a root sum of squares. `make budget` runs
every step at typical in about an hour on two processes, and is not part of CI.

### 7.1 Method

Sensitivities come from `benches/budget/sensitivity.py`. It builds a probe copy of the detector netlist in which one
device of lvc A, polarity A, tvc_amp, the latch, attenuator 7, multiplexer A or the bias has a DC source in series
with its gate (1 mV) or a resistor 0.5% longer, and runs the `offset` deck cut to the read strobe. The strobe before
it is always taken at -30 ps, so the previous decision is fixed (the flip point moves by up to 0.9 ps with it). The
master latch difference 50 to 110 ps after its clock edge grows from the sampled input and is linear in small
offsets. Its change, divided by its change for 1 ps of skew, gives the sensitivity. Both signs are run and averaged.
For the lvc sinks this gives 4.0 ps/mV in-phase, against 4.2 ps/mV in an earlier partial budget. For tails the
reading depends on the read time (a tail moves the common mode and so the regeneration time), and the middle read
time is used. Devices of lvc B and polarity B are taken to have the sensitivity of their twins in A.

Device sigmas come from `benches/budget/sigma.py`, which places 200 copies of each device as a diode at its working
current with the PDK mismatch switched on as the sample header of `signoff sim --samples` does (`MC_MM_SWITCH=1`),
seed 11, and solves one operating point. The spread of the gate voltage, or of a resistor's value, is the device
sigma. With 200 copies each sigma is known to about 5%. Note that the PDK gives nfet_01v8 far less mismatch at
L = 0.3 um than area scaling from L = 0.15 um predicts (24/0.3 um gives 1.36 mV, 12/0.15 um gives 3.41 mV), while
pfet_01v8 follows area scaling.

The attenuator row counts its three resistors (R1 is two units in series) and the vref row one unit of 40. The
budget leaves out the clock driver and its twin, `cml2cmos`, the strobe and every capacitor.

### 7.2 Budget of the first design

The next table gives the budget of the design as it stood before this section, at typical on 2026-12-20. Its root
sum of squares, 10.6 ps in both modes, is within 20% of the 30-sample figures of 11.6 ps in-phase and 12.3 ps
out-of-phase (`offset` at typical, samples 1 to 30). The latch master loads failed to reach an operating point
in-phase and are not listed (0.2 ps out-of-phase).

| Group | Devices | Device sigma | Sensitivity, in-phase | Sensitivity, out-of-phase | Share, in-phase (ps) | Share, out-of-phase (ps) |
|---|---|---|---|---|---|---|
| Attenuator ratio, per % | 2 | 0.293 % | 1.249 ps/% | 1.540 ps/% | 0.63 | 0.78 |
| Multiplexer lane device | 2 | 3.356 mV | 0.008 ps/mV | 0.007 ps/mV | 0.04 | 0.03 |
| Multiplexer group device | 2 | 3.356 mV | 0.004 ps/mV | 0.005 ps/mV | 0.02 | 0.02 |
| lvc shared-source pair | 4 | 4.631 mV | 0.354 ps/mV | 0.292 ps/mV | 3.28 | 2.70 |
| lvc degenerated pair | 4 | 3.106 mV | 0.352 ps/mV | 0.390 ps/mV | 2.19 | 2.42 |
| lvc shared tail | 2 | 2.014 mV | 0.031 ps/mV | 0.056 ps/mV | 0.09 | 0.16 |
| lvc split tails | 4 | 2.014 mV | 0.283 ps/mV | 0.347 ps/mV | 1.14 | 1.40 |
| lvc sinks | 4 | 0.690 mV | 4.006 ps/mV | 4.290 ps/mV | 5.53 | 5.92 |
| lvc cascodes | 4 | 2.779 mV | 0.135 ps/mV | 0.143 ps/mV | 0.75 | 0.79 |
| lvc loads, per % | 4 | 0.950 % | 2.248 ps/% | 1.928 ps/% | 4.27 | 3.66 |
| lvc degeneration resistor, per % | 2 | 0.577 % | 0.001 ps/% | 0.009 ps/% | 0.00 | 0.01 |
| vref divider unit, per % | 1 | 0.764 % | 0.001 ps/% | 0.075 ps/% | 0.00 | 0.15 |
| polarity quads | 4 | 3.414 mV | 0.785 ps/mV | 0.804 ps/mV | 5.36 | 5.49 |
| polarity mode switches | 2 | 2.727 mV | 0.001 ps/mV | 0.000 ps/mV | 0.00 | 0.00 |
| polarity tails | 2 | 1.252 mV | 0.138 ps/mV | 0.134 ps/mV | 0.24 | 0.24 |
| polarity loads, per % | 4 | 1.132 % | 0.620 ps/% | 0.632 ps/% | 1.40 | 1.43 |
| tvc_amp a pair | 2 | 3.665 mV | 0.407 ps/mV | 0.417 ps/mV | 2.11 | 2.16 |
| tvc_amp b pair | 2 | 3.665 mV | 0.408 ps/mV | 0.411 ps/mV | 2.11 | 2.13 |
| tvc_amp tails | 2 | 1.370 mV | 0.120 ps/mV | 0.119 ps/mV | 0.23 | 0.23 |
| tvc_amp loads, per % | 2 | 0.866 % | 1.014 ps/% | 1.022 ps/% | 1.24 | 1.25 |
| latch input pair | 2 | 4.796 mV | 0.277 ps/mV | 0.279 ps/mV | 1.88 | 1.89 |
| latch regeneration pair | 2 | 3.615 mV | 0.122 ps/mV | 0.122 ps/mV | 0.62 | 0.62 |
| Root sum of squares | | | | | 10.57 | 10.58 |

The converter was the largest contributor. Its sinks ran 250 uA against the 190 uA signal current with 0.1 V of
overdrive, so 1 mV on a sink gate was 4 ps. Its loads carried 155 uA at the crossing, so 1% between them was 2.2 ps.
The converter has a gain of about 0.9 from its input to its output (DC transfer at typical), so every stage after it
sees the same 1.2 to 1.3 mV/ps that the attenuator gives, and the polarity quads at 12/0.15 um weigh as much as the
converter pairs.

### 7.3 Budget after the redesign

The converter now runs its pairs at twice the width and current, its sinks at 400 uA with L = 1 um and 0.15 V of
source degeneration (the bias diode and tail reference take the same degeneration), and loads of 1 kohm at four
times the minimum width. The shared-source pair carries about one fifth of the pair current instead of one third,
which sets the out-of-phase balance again. The polarity quads are 24/0.3 um, the polarity and tvc_amp loads twice
the minimum width, and the tvc_amp pairs 10/0.3 um. The next table gives the budget of this design at typical on
2026-12-20.

| Group | Devices | Device sigma | Sensitivity, in-phase | Sensitivity, out-of-phase | Share, in-phase (ps) | Share, out-of-phase (ps) |
|---|---|---|---|---|---|---|
| Attenuator ratio, per % | 2 | 0.300 % | 1.320 ps/% | 1.612 ps/% | 0.69 | 0.84 |
| lvc shared-source pair | 4 | 4.178 mV | 0.274 ps/mV | 0.214 ps/mV | 2.29 | 1.79 |
| lvc degenerated pair | 4 | 2.196 mV | 0.470 ps/mV | 0.501 ps/mV | 2.06 | 2.20 |
| lvc split tails | 4 | 1.307 mV | 0.490 ps/mV | 0.503 ps/mV | 1.28 | 1.31 |
| lvc sinks | 4 | 0.366 mV | 0.972 ps/mV | 1.006 ps/mV | 0.71 | 0.74 |
| lvc sink resistor units, per % | 40 | 0.522 % | 0.202 ps/% | 0.222 ps/% | 0.67 | 0.73 |
| lvc cascodes | 4 | 2.093 mV | 0.071 ps/mV | 0.134 ps/mV | 0.30 | 0.56 |
| lvc loads, per % | 4 | 0.246 % | 2.228 ps/% | 1.527 ps/% | 1.10 | 0.75 |
| polarity quads | 4 | 1.360 mV | 0.758 ps/mV | 0.778 ps/mV | 2.06 | 2.12 |
| polarity tails | 2 | 1.317 mV | 0.149 ps/mV | 0.155 ps/mV | 0.28 | 0.29 |
| polarity loads, per % | 4 | 0.527 % | 0.876 ps/% | 0.890 ps/% | 0.92 | 0.94 |
| tvc_amp a pair | 2 | 2.310 mV | 0.366 ps/mV | 0.371 ps/mV | 1.20 | 1.21 |
| tvc_amp b pair | 2 | 2.310 mV | 0.364 ps/mV | 0.368 ps/mV | 1.19 | 1.20 |
| tvc_amp tails | 2 | 1.440 mV | 0.714 ps/mV | 0.722 ps/mV | 1.45 | 1.47 |
| tvc_amp loads, per % | 2 | 0.343 % | 1.237 ps/% | 1.250 ps/% | 0.60 | 0.61 |
| latch input pair | 2 | 5.118 mV | 0.269 ps/mV | 0.272 ps/mV | 1.95 | 1.97 |
| latch regeneration pair | 2 | 3.750 mV | 0.004 ps/mV | 0.004 ps/mV | 0.02 | 0.02 |
| latch master loads, per % | 2 | 0.840 % | 0.164 ps/% | 0.166 ps/% | 0.19 | 0.20 |
| Root sum of squares | | | | | 5.31 | 5.22 |

The converter's input capacitance at the crossing (AC at 1 GHz, `benches/budget/lvc_dc.sp`) went from 22.7 fF to
31.6 fF. The remaining budget is spread over many groups. The converter pairs (2.9 ps together) can only shrink with
more input capacitance or a steeper input, and the latch input pair (2.0 ps) is outside these blocks. Reaching
3.5 ps needs the converter to have gain, so that the stages after it are divided by more than 1.3 mV/ps.

### 7.4 Measured against the budget

The 30-sample run of `offset` at typical, in-phase, gave a sigma of 6.73 ps after the redesign (samples -12.3 to
+14.6 ps, mean +1.1 ps), against 11.6 ps before. The groups of the tables above give 5.31 ps. The bias lines and
the block bias diodes, added to the budget after that run, give the next table (in-phase, typical, 2026-12-20). The
eight bias outputs are 8/0.25 um PMOS devices with 4.2 mV of sigma, so each line's current is off by several
percent, and the lines of lvc A and B set their delays.

| Group | Devices | Device sigma | Sensitivity, in-phase | Share, in-phase (ps) |
|---|---|---|---|---|
| Bias output to lvc (ib0, ib1) | 2 | 4.209 mV | 0.260 ps/mV | 1.55 |
| Bias output to polarity (ib2, ib3) | 2 | 4.209 mV | 0.113 ps/mV | 0.67 |
| Bias output to tvc_amp, clock driver, latch | 3 | 4.209 mV | 0.004 to 0.061 ps/mV | 0.27 |
| Polarity bias diodes | 2 | 3.742 mV | 0.145 ps/mV | 0.77 |
| lvc bias diodes | 2 | 1.273 mV | 0.090 ps/mV | 0.16 |
| Clock driver pair | 2 | 3.530 mV | 0.012 ps/mV | 0.06 |

With them the budget comes to 5.63 ps in-phase, 16% under the 6.73 ps measured. The out-of-phase 30-sample run
was not made after the redesign, and the added groups were run in-phase only.

The systematic flip point on `offset` after the redesign is given in the next table (2026-12-20).

| Mode | Typical | Slow | Fast |
|---|---|---|---|
| In-phase (ps) | -0.76 | +0.95 | +0.51 |
| Out-of-phase (ps) | -0.76 | -0.32 | -2.08 |

The detector draws 5.68 mA active at typical (`current`, against 5.01 mA before). The converter draws 0.83 mA with
its bias line at 40 uA (`block_lvc`, every corner). At the slow corner with 40 uA on its bias line, its sinks keep
0.26 V across their channel and its tails 0.31 V (`benches/budget/lvc_dc.sp`).

`block_lvc` now loads each converter output with two quads of the new size. The converter output slope is 1.16,
1.26 and 1.03 mV/ps (typical, slow, fast), the delay from multiplexer to converter output about 160 ps, and the front
end rise against fall -1.77, -2.93 and -1.70 ps. Both quads of each input are biased on in that estimate, which
overstates the load of the real polarity cell, where one of the two has its tail switched off.
### 7.5 Third attempt

The clean-clone run of commit `8b52e7c` gave 7.95 ps in-phase and 7.20 ps out-of-phase (datasheet, section 4). The
core cells (`polarity`, `tvc_amp`, `clock_driver`, `cml_latch`, `skew_core`) were being drawn, so this attempt was
limited to the converter, the bias, the attenuator and the multiplexer (left as it was), and kept every topology.
Each sigma below is the sample standard deviation of the 30 seeded samples that `signoff sim` prints (`offset` at
typical, `--samples 30`), checked against the samples' own figures. Where a sample gave no figure, `signoff sim`
prints no sigma, and the figure is computed from the samples that gave one. Run folders are under `build/runs`.

The first step raised the converter loads from 1 to 2 kohm, which doubles the converter's DC gain (0.99 to 1.92 at
typical, in a hand DC sweep of the converter alone loaded by two polarity quads), so that every stage after it would
be referred through a steeper edge. The output pole moved only from 1.0 to 0.7 GHz, because the folding node shares
it. The same step made the bias outputs of the two converter lines (`ib0`, `ib1`) 41/0.5 um instead of 8/0.25 um,
ten times the area, with W set for the unit's current at typical (+11% at slow, -11% at fast). The next table gives
its figures, commit `645fd7b`.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| Converter output slope, rising (mV/ps), 1 kohm loads | 1.14 | 1.24 | 1.02 | `block_lvc`, `sigma_lvc0` |
| Converter output slope, rising (mV/ps), 2 kohm loads | 1.93 | 2.18 | 1.68 | `block_lvc`, `sigma_lvc1` |
| Front end rise against fall, 2 kohm loads (ps) | -6.30 | -8.19 | -5.53 | `block_lvc`, `sigma_lvc1` |
| `offset`, in-phase (ps) | 0.33 | 0.28 | 0.40 | `sigma_sys1` |
| `offset`, out-of-phase (ps) | 1.03 | 2.48 | -2.13 | `sigma_sys1` |
| Offset sigma, in-phase, 29 of 30 samples (ps) | 7.99 | | | `sigma_step1_f0` |

The in-phase sigma did not move, and sample 10 gave no figure, because at -5.88 ps the search read lead after the
lagging history strobe and lag on the next strobe at the same skew. The out-of-phase samples were not run on this
step.

To find where the spread comes from, the offset search of samples 1, 2 and 27 of that run was repeated with the PDK
mismatch switched off (`.param mismatch_factor=0`) inside every cell but the ones named. The other draws stay as
they were, because the mismatch terms are still evaluated, and each rerun with all cells on gave the sample's own
figure again (19.08 ps for sample 27). The next table gives the flip points (in-phase, typical, commit `645fd7b`,
hand runs of `benches/skew_search.py offset` on the sample headers). The nominal flip point is +0.33 ps and is part
of every figure.

| Mismatch on in | Sample 1 (ps) | Sample 2 (ps) | Sample 27 (ps) |
|---|---|---|---|
| Every cell | 10.81 | -13.46 | 19.08 |
| Front end and bias (core off) | 1.08 | -7.71 | 12.76 |
| Core only | 8.29 | -5.65 | 5.65 |
| `lvc` only | 1.51 | -5.66 | 10.01 |
| `bias` only | -0.86 | -0.35 | 2.80 |
| `attn` only | 0.33 | -0.39 | 0.35 |
| `tg_mux8` only | 0.20 | 0.05 | 0.11 |
| `polarity` only | -0.08 | -2.03 | 0.77 |
| `tvc_amp` only | 1.30 | -0.80 | 3.97 |
| `clock_driver` only | 0.08 | -0.48 | 0.19 |
| `cml_latch` only | 7.53 | -0.65 | 0.99 |

The front end and the core add almost linearly. The converter is the largest single cell, and the core gives several
ps in every one of the three samples. The latch alone gives 7.2 ps in sample 1, which the sensitivity of its input
pair (0.27 ps/mV, section 7.3) would explain only with 27 mV, over five times that pair's sigma, so it is not an
offset at the latch input that a steeper converter edge would divide. The core's slopes are set by its own tail
currents and node capacitances, and the higher converter gain left its share as it was.

The second step therefore put the loads back at 1 kohm, kept the bias outputs of the first step, and made both
converter pairs twice as wide at the same currents (20/0.15 um and 64/0.15 um), which cuts their offset by
1/sqrt(2). The converter input capacitance at the crossing went from 27.4 to 51.0 fF with a 32 fF balance capacitor
(`benches/budget/lvc_dc.sp`, typical), and the attenuator's C2 was made smaller by the difference (8.6 to 7.9 um
square). With the final 17 fF capacitor the input is 43.6 fF, so C2 now sits about 7 fF (3%) under compensation. The
warm-up settling of `offset` stayed within -0.10 ps at every corner with it (`settle_ps`, `sigma_sys4`), and C2 of
8.1 um square would restore the compensation (not run). The out-of-phase balance was then set again with the
capacitor from the input to the shared source, as the next table shows (`offset`, out-of-phase).

| Balance capacitor | Typical (ps) | Slow (ps) | Fast (ps) | Run |
|---|---|---|---|---|
| 32 fF | -5.64 | -9.34 | -2.11 | `sigma_sys2_f1` |
| 13 fF | +1.30 | +3.18 | +1.35 | `sigma_sys3_f1` |
| 17 fF | -0.30 | +0.51 | +0.68 | `sigma_sys4` |

The design now in `cells/` is that of the second step with 17 fF, commit `17bdef7`. The next table gives its
figures.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| `offset`, in-phase (ps) | 0.22 | 0.17 | 0.34 | `sigma_sys4` |
| `offset`, out-of-phase (ps) | -0.30 | 0.51 | 0.68 | `sigma_sys4` |
| Offset sigma, in-phase, 30 samples (ps) | 6.50 | | | `sigma_step2_f0` |
| Offset sigma, out-of-phase, 30 samples (ps) | 6.06 | | | `sigma_step2_f1` |

The other rows were run again on commit `17bdef7`, at the corners that the next table names, against the clean-clone
run of commit `8b52e7c`. Every one still meets its limit. The wake-up after a -5 ps strobe is 2 to 7.5 ns later and
the active current 0.09 mA higher. Rows and corners that the table does not name were not run, among them timing
noise, `function`, `duty`, the lane change and the power-down current at the fast corner.

| Row | Limit | `8b52e7c` | Now | Corners run | Run |
|---|---|---|---|---|---|
| Systematic skew offset, worst | 3 ps | 0.46 ps | 0.68 ps (fast, out-of-phase) | all three, both modes | `sigma_sys4` |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | 0 | all three | `sigma_polarity` |
| Offset shift under ripple, in-phase | 1 ps | 0.22 ps | 0.18 ps | slow | `sigma_ripple_f0` |
| Offset shift under ripple, out-of-phase | 1 ps | 0.90 ps | 0.91 ps | slow | `sigma_ripple_f1` |
| Power-down release to only correct decisions, +5 and -5 ps | 150 ns | 11.5, 101.5 ns | 13.95, 108.95 ns | slow | `sigma_wakeup` |
| Power-down release, typical and fast, +5 and -5 ps | 150 ns | 6.5, 79.0 ns and 1.5, 61.5 ns | 6.45, 83.95 ns and 1.45, 63.95 ns | typical, fast | `sigma_wakeup_tf` |
| Bias start-up | 150 ns | 122.1 ns | 115.4 ns | slow | `sigma_startup` |
| Active supply current | 6 mA | 5.85 mA | 5.94 mA | typical | `sigma_current` |

The in-phase samples of the two steps share their draws (a correlation of 0.96 over the 29 samples that both gave),
and over those 29 the sigma went from 7.99 to 6.57 ps. The row is still missed: 6.50 ps in-phase and 6.06 ps
out-of-phase against 4 ps, from 7.95 and 7.20 ps at the start of this attempt.

The decomposition shows what is left. In the three samples the core alone gives 8.3, -5.7 and 5.7 ps, the core cells
cannot change while they are drawn, and no change outside the core has moved the core's share. Meeting 4 ps
therefore needs the matching of the latch and of the conversion amplifier improved in the core itself, and a
30-sample run with mismatch only in the core (not run in this attempt) to set how far. On the front end, the
converter pairs can shrink again only at the cost of input capacitance, which the attenuator's C2 can absorb until
it reaches zero, about 130 fF more.

## 8 Flip-point searches

The `offset` and `ripple` benches are command benches (`benches/skew_search.py`) that run their own ngspice
transients on the netlist that signoff hands them. Each search transient starts from the state that a warm-up
transient writes with `wrnodev`: 16 strobes for `offset`, 3 for a mismatch sample and 6 for `ripple`, whose quiet and
rippled searches warm up alike. The warm-up starts from an operating point with every pin at its low level and the
latch outputs pointed at one decision, because an operating point with the pins at vdd/2 failed in gmin and
source stepping on some converter sizes. A search transient then holds a history strobe at +60 or -60 ps ahead of
each test strobe, and reads two figures of each test strobe: the latch master difference once the latch clock has
reached 95% of its high level, which is continuous and carries the sign of the decision, and the slave output
0.5 ns after the clock crossing, which is the decision. A secant step finds a bracket and regula falsi (Illinois
variant) closes it to 0.05 ps. Where the figure disagrees with the decision (within about 0.05 ps of the flip point
at the slow corner, where the regeneration is slow), the search steps across that strip and then halves the
bracket. On the extracted core at the slow corner that strip is up to 0.6 ps wide, so once two runs of a search
have disagreed, the bracket is halved on the decisions alone; a search may take 16 transients.

A mismatch sample searches its flip points after a lag and after a lead as the nominal search does, each test strobe
behind a history strobe of its own, but ends on a bracket of 2.1 ps, inside which the zero of the figure is
interpolated. Its first transient runs three warm-up strobes and goes on to a coarse row of four skews 12 ps apart
(-18, -6, +6 and +18 ps), one strobe after another behind one history strobe, and writes its state at its end, 20 ns
after the operating point. Far from the flip point a decision does not depend on the one before it, so this row
only places the next one and brackets no search. Each later transient starts from the state and holds two history
and test pairs of each open search, 2 ps apart about the expected zero, never on a skew already tried (design
failures, entry 52). Most samples close in two transients of 8 strobes each. Before this, a sample tried four
skews one strobe after another behind a single history strobe, so its figure was the flip point after a lag alone,
and one sample read lead and lag at one skew (design failures, entry 49).

The interpolation inside the 2.1 ps bracket was checked against a full search of the same samples to 0.05 ps
(`SKEW_SEARCH_SAMPLE_FULL=1`, the nominal search from the same 3-strobe warm-up), samples 1 to 3 of each mode at
typical on the extracted core (run folders `s_d` and `s_full`, 2026-12-20, `signoff sim` with the search of this
section). The next table gives the offset figure of each sample both ways.

| Sample | In-phase, bracket (ps) | In-phase, full search (ps) | Out-of-phase, bracket (ps) | Out-of-phase, full search (ps) |
|---|---|---|---|---|
| 1 | 5.28 | 5.08 | -1.83 | -2.25 |
| 2 | 6.15 | 6.63 | 6.23 | 6.58 |
| 3 | -7.06 | -6.94 | -3.16 | -3.09 |

The two differ by -0.48 to +0.42 ps, 0.31 ps rms, because the zero of the latch figure lies up to about 0.5 ps from
the flip point of the decisions (the strip where the figure and the decision disagree), and the interpolation
reads the figure. In
quadrature with a sigma of about 7 ps that adds under 0.01 ps, so the 2.1 ps bracket stays. The flip points after
a lead and after a lag of the full searches differ by -0.49 to +0.10 ps (`hysteresis_ps`).

A search transient starts from the warm-up's state with `uic`, because the state holds every node voltage. Without
`uic` ngspice solved an operating point with those voltages as initial conditions, which took about a fifth of a
run. One search transient at typical run both ways gave latch figures within 0.11 mV of each other near the flip
point (about 0.005 ps of skew) and within 0.22 mV far from it, and the nominal in-phase flip point at typical moved from 0.8729 to 0.8724 ps (run folders `s_base` and
`s_new`, 2026-12-20).

A mismatch sample's warm-up was cut from 6 to 3 strobes, because what a short warm-up leaves unsettled is the
attenuators' common tail, which moves every sample alike and so the mean and not the spread. Samples 1 to 4 at
typical, out-of-phase, on the extracted core moved by -0.13, +0.02, -0.02 and -0.19 ps against 6 strobes (sigma of
the four 3.34 against 3.43 ps; run folders `w3` and `w6`, 2026-12-20), and each sample took about half the time.

On the extracted core at the slow corner, out-of-phase, the warm-up transient's own operating point failed in gmin
and source stepping, while a plain `.op` of the same deck converged in source stepping. A warm-up whose operating
point fails is therefore run again from the node voltages of a separate `.op` (written with `wrnodev` and read as
`.ic`); if that `.op` fails too, the search fails.

The warm-up matters out-of-phase. The attenuator answers a downward first step from the operating point with a tail
of about 4 mV that decays over about 10 ns, and an upward step hardly at all (a front-end transient of attenuators,
multiplexers and converters at the slow corner). In-phase both pins step down and the tails cancel; out-of-phase
they do not, so a strobe read 5 ns after the operating point sees the DQS crossing late by up to 2.7 ps. After the
warm-up, `offset` prints `settle_ps`, the move of the flip point over the next 25 ns, which was -0.01 to -0.09 ps in
every run reported here.

The ripple bench finds the quiet flip point to 0.2 ps, then runs four test strobes one after another, 90 degrees
apart on the 100 MHz ripple and 0.5 ps past the quiet flip point so that every decision is lag, after a rippled
warm-up at 0 and at 45 degrees. The move of the latch figure of each strobe against the same strobe without
ripple, over the quiet slope, estimates the shift at that phase. The phases whose estimate passes 0.4 ps and comes
within 70% of the largest are searched in full. At the slow corner, out-of-phase, the estimate at 45 degrees was
-1.03 ps and the full search gave -0.57 ps, so the estimate ranks the phases and the row's figure comes from a
search wherever it matters.

The step cap of the search transients is 25 ps. One search transient at typical, re-run by hand with caps of 2, 10,
25 and 50 ps, moved the figure by less than 0.01 ps of skew (the circuits of the last landing, 2026-12-20). The check
of each search with a 2 ps cap and reltol 1e-5 (`make accuracy`) has not been run.

## 9 Crossed corners
The locked corners pair slow process with low supply, cold and high RC, and fast process with high supply, hot and
low RC. The supply and temperature ranges of the specification also allow the four crossings of the next table. They
were run once, outside CI, on 2026-12-20 on the circuits of commit `3f1da3c` (the cells of the clean-clone run of
`8b52e7c`), from `benches/crossed.toml` with the two commands of `make crossed`, and then with `offset` (both
modes), `startup` and, at `ff_hot_high` alone, `wakeup` from the same configuration, two ngspice processes at a
time.

| Corner | Process | vdd | Temperature | res and cap |
|---|---|---|---|---|
| `ss_cold_rlow` | ss | 1.62 V | -40 C | low |
| `ff_hot_low` | ff | 1.62 V | 85 C | typical |
| `ff_hot_high` | ff | 1.98 V | 85 C | high |
| `tt_cold_high` | tt | 1.98 V | -40 C | typical |

### 9.1 Whole detector

The next table gives the whole-detector figures. The locked columns come from the clean-clone run of `8b52e7c`
(measureskew datasheet, section 4), whose cells are those run here. The crossed columns come from `signoff sim
benches/crossed.toml polarity --at skew_ps=5,-5 --at flip=0,1` (run folder `build/crossed/polarity`), `offset --at
flip=0,1` (`build/crossed/offset`), `startup` (`build/crossed/startup`) and `wakeup --at skew_ps=5,-5`
(`build/crossed/wakeup`). No run had a failed operating point (`check_op.py` and each log).

| Figure | Bench | Typical | Slow | Fast | ss_cold_rlow | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|---|---|---|
| Wrong decisions at +5 and -5 ps, both modes | polarity | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Flip point, in-phase (ps) | offset | 0.24 | 0.18 | 0.34 | 0.38 | 0.23 | 0.18 | 0.23 |
| Flip point, out-of-phase (ps) | offset | 0.23 | 0.23 | -0.46 | 0.17 | -0.71 | **-3.46** | -0.55 |
| Bias start-up (ns) | startup | 88.1 | 122.1 | 73.8 | 92.8 | 93.3 | 145.9 | 93.4 |
| Release to only correct decisions, +5 and -5 ps (ns) | wakeup | 6.5, 79.0 | 11.5, 101.5 | 1.5, 61.5 | not run | not run | 1.5, 99.0 | not run |

`polarity` made no wrong decision at any crossed corner. The out-of-phase flip point at `ff_hot_high` is -3.46 ps,
beyond the specification's 3 ps systematic offset, so the detector fails that row at a corner that the
specification's ranges allow (design failures, entry 36). It still decides +5 and -5 ps correctly there. The flip
points after a leading and after a lagging strobe differ by 0.12 to 0.30 ps at the crossed corners, against 0.05 to
0.30 ps at the locked ones, so the latch keeps no memory of its last decision at these corners either.

### 9.1.1 With the converter of section 11, since withdrawn

The converter of section 11 was run at the crossed corners on commit `6d2a743`: `polarity` with `make
crossed` (`build/crossed/polarity`), `offset` in-phase with `signoff sim benches/crossed.toml offset --at flip=0`
(`build/crossed/offset0`) and out-of-phase at each crossed corner (run folders `v3x_off_*`), 2026-12-20. The locked
columns come from the `offset` runs of section 11.2. `startup` and `wakeup` were not run again, because the bias
and strobe cells did not change. Flip points are given after a lagging and after a leading strobe.

| Figure | Typical | Slow | Fast | ss_cold_rlow | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|---|---|
| Wrong decisions at +5 and -5 ps, both modes | see the datasheet | | | 0 | 0 | **4** | 0 |
| Flip point, in-phase (ps) | 0.84, 0.68 | 0.42, 1.49 | 0.93, 0.29 | 1.23, 0.59 | 1.15, 0.15 | 0.32, 0.91 | 0.78, 0.58 |
| Flip point, out-of-phase (ps) | -1.99, -2.17 | -0.88, 0.02 | -1.15, -1.83 | -0.57, -1.26 | **-2.48, -3.49** | **-5.31, -4.75** | **-3.69, -3.99** |

Out-of-phase, three crossed corners missed the specification's 3 ps, where with the converter kept only `ff_hot_high` does, and at
`ff_hot_high` all four decisions at -5 ps out-of-phase are wrong. Every miss lies on the negative side. The core
probe of section 11 puts the `ff_hot_high` share in the converter and core (+2.7 ps against fast, resistor and
capacitor corner), while at `tt_cold_high` the 50 ohm probe equals typical and the -1.9 ps comes from the front
end. With the two MIM capacitors replaced by fixed ones, the probe's locked corners spread over 5.2 ps instead of
2.0 ps, so the MIM corner that the kit pairs with each process corner now carries part of the balance (design
failures, entry 47). A pfet gate capacitor in place of `xcca`, tied like the input pair, spread the probe's corners
over 10 ps (16 um) and 12.9 ps (8 um). The converter was withdrawn for its mismatch and wake-up (section 11.4), so
these cases describe that attempt; the circuits now in `cells/` were run at the crossed corners again (section 9.1.2).

### 9.1.2 The circuits now in cells

The circuits of the clean-clone run of `940beb1` (those of `41bdb3c`, extracted core) were run at the crossed
corners on 2026-12-20: the eight block benches and `polarity` with `make crossed` (`build/crossed/blocks` and
`build/crossed/polarity`), and `offset` in both modes with `signoff sim benches/crossed.toml offset --at flip=0,1
--samples 0` (`build/crossed/offset_all`). `startup` and `wakeup` were not run again. No block run had a failed
operating point, every block bench ran, `block_core` made no wrong decision at any crossed corner, and `polarity`
made none either. The crossed columns give the flip points after a lagging and after a leading strobe. The locked
columns give the row's figure from the clean-clone run of `940beb1`, the flip point of larger magnitude.

| Figure | Typical | Slow | Fast | ss_cold_rlow | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|---|---|
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Flip point, in-phase (ps) | 0.87 | 1.47 | 0.99 | 1.26, 0.59 | 1.14, 0.17 | 0.34, 0.96 | 0.86, 0.59 |
| Flip point, out-of-phase (ps) | 0.39 | 1.54 | -1.13 | 0.05, -0.60 | -0.25, -1.21 | **-4.30, -3.68** | -0.84, -1.09 |

Only `ff_hot_high` misses the specification's 3 ps, out-of-phase, at -4.30 ps. The balance capacitor that follows
the MIM corner is the cause (section 9.3). At `ss_cold_rlow` out-of-phase, the settling figure printed `nan`: its
search ended without a measured slope from runs whose figures agree with their decisions. That figure is not a row.
The case stands on the list of open items.

### 9.2 Block benches

The next table lists the block figures. The locked columns come from `signoff sim signoff/measureskew.toml BLOCKS
--corner typical,slow,fast -j 2 --out build/blocks`, the crossed columns from `make crossed`
(`build/crossed/blocks`), both on 2026-12-20 on commit `3f1da3c`. The block benches feed 40 uA on each bias line and
an ideal vref, so only `block_bias` carries the bias current of each corner. No block run had a failed operating
point.

| Figure | Bench | Typical | Slow | Fast | ss_cold_rlow | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|---|---|---|
| Multiplexer on-resistance at the crossing (ohm) | block_mux | 161 | 179 | 169 | 179 | 211 | 169 | 112 |
| Multiplexer path time constant (ps) | block_mux | 17.2 | 20.2 | 17.2 | 19.6 | 22.1 | 17.7 | 11.8 |
| Multiplexer rise against fall (ps) | block_mux | -0.93 | 0.85 | -1.94 | -1.13 | -0.54 | -0.69 | -1.04 |
| Front end rise against fall, pin to converter output (ps) | block_lvc | -3.51 | -4.75 | -3.34 | -5.25 | -2.01 | -0.19 | -3.81 |
| Converter share of it (ps) | block_lvc | -2.62 | -5.69 | -1.47 | -4.24 | -1.53 | 0.43 | -2.81 |
| Front end delay, rising (ps) | block_lvc | 177.3 | 176.7 | 172.7 | 167.4 | 195.5 | 189.0 | 153.1 |
| DQ lane 7 against DQS lane 0, rising (ps) | block_lvc | -0.008 | -0.011 | -0.008 | -0.014 | -0.011 | -0.006 | -0.006 |
| Converter output slope, rising (mV/ps) | block_lvc | 1.14 | 1.24 | 1.02 | 0.99 | 0.92 | 1.27 | 1.39 |
| Converter pair current at the crossing, rising and falling input (uA) | block_lvc | 317, 351 | 302, 344 | 324, 350 | 306, 350 | 322, 344 | 326, 345 | 314, 349 |
| Converter supply current (mA) | block_lvc | 0.83 | 0.83 | 0.82 | 0.82 | 0.82 | 0.83 | 0.83 |
| Polarity delay (ps) | block_polarity | 63.7 | 67.0 | 58.8 | 55.0 | 66.8 | 72.9 | 59.6 |
| Polarity output slope (mV/ps) | block_polarity | 4.16 | 4.34 | 3.95 | 3.89 | 4.01 | 4.43 | 4.36 |
| Polarity output swing (V) | block_polarity | 0.330 | 0.355 | 0.296 | 0.267 | 0.327 | 0.394 | 0.330 |
| Conversion amplifier gain | block_tvc_amp | 2.34 | 2.83 | 1.98 | 2.19 | 2.18 | 2.52 | 2.68 |
| Conversion amplifier output common mode (V) | block_tvc_amp | 1.34 | 1.13 | 1.57 | 1.26 | 1.17 | 1.43 | 1.53 |
| Latch master clock devices, drain to source (V) | block_latch | 0.66 | 0.64 | 0.69 | 0.65 | 0.67 | 0.67 | 0.67 |
| Regeneration tail node with the clock low (V) | block_latch | 0.40 | 0.19 | 0.62 | 0.19 | 0.29 | 0.62 | 0.54 |
| Input tail node (V) | block_latch | 0.54 | 0.30 | 0.78 | 0.30 | 0.45 | 0.78 | 0.67 |
| Latch clock to q (ps) | block_latch | 124 | 127 | 125 | 117 | 139 | 135 | 109 |
| Latch clock to `lead` (ps) | block_latch | 406 | 441 | 381 | 432 | 406 | 393 | 384 |
| Latch hysteresis (mV) | block_latch | 0.11 | 0.11 | 0.11 | 0.11 | 0.12 | -0.21 | 0.11 |
| Decisions lost to full-scale pulses (of 88) | block_latch | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Wrong decisions at +5 and -5 ps, both modes | block_core | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| Clock to conversion peak, mean and worst (ps) | block_core | -0.1, -1.5 | 3.1, 5.4 | -5.7, -8.0 | -6.8, -9.2 | 0.2, 2.5 | 2.9, 5.3 | -1.7, -4.0 |
| Conversion slope at the clock edge (mV per ps of skew) | block_core | 6.40 | 6.94 | 5.60 | 5.73 | 5.92 | 6.89 | 7.07 |
| Core latency to 90 % of q and to `lead` (ps) | block_core | 374, 529 | 415, 624 | 383, 483 | 337, 610 | 432, 581 | 420, 509 | 337, 455 |
| Hysteresis in skew (ps) | block_core | -0.05 | -0.05 | -0.09 | 0.00 | -0.09 | -0.09 | -0.05 |
| Core and `cml2cmos` current (mA) | block_core | 2.88 | 2.73 | 2.97 | 2.80 | 2.78 | 2.93 | 2.94 |
| Current of each bias line (uA) | block_bias | 48.2 | 31.2 | 71.0 | 42.8 | 52.1 | 52.6 | 43.1 |
| Bias supply current, lines excluded (mA) | block_bias | 0.288 | 0.219 | 0.379 | 0.293 | 0.274 | 0.284 | 0.300 |
| vref error against 0.175 vdda (mV) | block_bias | -0.08 | -0.30 | 0.21 | -0.40 | 0.06 | 0.16 | -0.18 |
| vref ripple, 50 mV at 100 MHz on vdda (mV peak-to-peak) | block_bias | 0.18 | 0.10 | 0.31 | 0.37 | 0.16 | 0.08 | 0.19 |
| Settling after power-down release (ns) | block_bias | 8.0 | 13.4 | 22.1 | 17.6 | 25.7 | 41.1 | 8.8 |
| Settling after a 100 ns supply ramp (ns) | block_bias | 104.1 | 135.0 | 76.6 | 70.7 | 103.5 | 146.1 | 103.9 |
| Bias current in power-down (uA) | block_bias | 0.74 | 0.62 | 0.91 | 0.83 | 0.64 | 0.69 | 0.84 |
| Shortest strobe pulse over eight release phases (ps) | block_strobe | 1351 | 1419 | 1318 | 1419 | 1334 | 1318 | 1352 |
| Strobe enable after release, fewest and most DQS periods | block_strobe | 1.37, 2.24 | 1.46, 2.34 | 1.19, 2.06 | 1.46, 2.34 | 1.36, 2.23 | 1.19, 2.06 | 1.35, 2.22 |

Every block works at every crossed corner. The latch tail nodes are nowhere lower than at slow (0.19 V), the latch
regenerates and holds all 88 decisions, the bias starts, and the core decides +5 and -5 ps in both modes. The
figures outside the locked spread are these:
- At `ff_hot_low` the multiplexer on-resistance (211 ohm) and path time constant (22.1 ps) are the highest of all
  corners, the converter slope (0.92 mV/ps) the lowest, and the latch clock to q (139 ps) the longest, because the
  hot, low supply gives the least gate drive. The on-resistance is 18% above the locked spread, and the others are
  within 10% of it.
- At `ss_cold_rlow` the low load resistors give the polarity cell its smallest swing (0.267 V), and the clock lands
  9.2 ps ahead of the conversion peak at worst, within the 25 ps window of the measureskew architecture (section
  5.3). The front end rise against fall (-5.25 ps) is 0.5 ps past slow, yet the out-of-phase flip point there is
  0.17 ps. `block_strobe` holds no resistor or capacitor whose corner is crossed, so its figures repeat those of
  slow at `ss_cold_rlow` and those of fast at `ff_hot_high`.
- At `ff_hot_high` the front end rise against fall is -0.19 ps against -3.34 ps at fast, and the vref filter takes
  41.1 ns to settle after release and 146.1 ns after a 100 ns ramp. Both are explained below. The latch hysteresis
  of -0.21 mV is negative, which a latch cannot have as memory, and about one step of the ramp (0.17 mV), so it is
  the resolution of the bench. No decision is lost in the hold test there.

### 9.3 Out-of-phase offset at ff_hot_high

The out-of-phase flip point moves with the resistor and capacitor corner. `ff_hot_high` and fast differ only in it
(ff, 1.98 V, 85 C), and their flip points are -3.46 and -0.46 ps. The next table gives the same search at ff, 1.98
V, 85 C with the resistor and capacitor corners split, and with the MIM capacitors that set the front end balance
held at their cap-low values by ideal capacitors in a copy of the netlist (the converter's input to shared-source
capacitor `xcca`, 21.4 fF at cap high and 15.0 fF at cap low, and the attenuator's `xc1` and `xc2`, 159 and 174 fF
against 121 and 133 fF). These runs are `benches/skew_search.py offset` run by hand with flip 1 on edited copies of
the header and cells of the `ff_hot_high` run (folder `build/diag`, 2026-12-20).

| res | cap | Held at their cap-low values | Flip point, out-of-phase (ps) |
|---|---|---|---|
| low | low | | -0.46 (fast, clean-clone run of `8b52e7c`) |
| high | low | | -1.13 |
| low | high | | -1.69 |
| high | high | | -3.46 (`ff_hot_high`) |
| high | high | `xcca` | -1.86 |
| high | high | `xcca`, `xc1`, `xc2` | -1.23 |

`xcca` sets the balance between the converter's shared-source pair and its degenerated pair (design failures, entry
34), and it is a 2.85 um square MIM capacitor whose value moves by 42% between the cap corners, largely through its
edge. The capacitances that it balances are those of the pair devices and do not follow the MIM corner. Holding it
alone recovers 1.6 ps of the 3.0 ps. The attenuator holds the multiplexer and converter input in its lower leg, so
its compensation moves with the MIM corner too, and holding its two capacitors recovers another 0.6 ps. `block_lvc`
shows the same split with its ideal bias: its front end rise against fall at ff, 1.98 V, 85 C is -3.34 ps (res and
cap low), -3.43 ps (res high) and -0.39 ps (cap high), the last two from edited copies of its `ff_hot_high` deck.
The res-high share that `block_lvc` does not show (about 0.7 ps in the whole detector) comes through what that bench
holds ideal, most likely the bias current, which falls from 71.0 to 52.6 uA on `block_bias` from fast to
`ff_hot_high`.

The proposed fix is to make `xcca` follow the devices that it balances rather than the MIM corner. It can be built
from a pfet_01v8 gate of the input pair's own type with source and drain tied, or from two larger MIM capacitors in
series, whose edge term is a smaller share, so that only the 11% area term of the MIM corner is left (about 0.5 ps
at the measured 0.25 ps/fF). Either must be set again on `offset` out-of-phase at slow, fast and `ff_hot_high`. The
attenuator's share can be reduced by giving its upper capacitor the same share of non-MIM capacitance as its lower
leg holds, so that the compensation ratio no longer moves with the MIM corner.

### 9.4 vref settling at ff_hot_high

The bias current settles within 7 ns at `ff_hot_high` after release and within 2 ns after the 100 ns ramp, and it is
vref that sets the figures (copies of the `block_bias` decks of both runs with the settling of each signal printed
and more nodes saved, folder `build/diag`). Its two-section filter has both its resistors and its MIM capacitors at
the high corner there. The vref error fell from 23.7 to 4.7 mV between 50 and 100 ns after the ramp, a time constant
of about 31 ns against 19 ns at fast and 29 ns at slow. After release, vref starts 4.2 mV above its final value at
`ff_hot_high` (3.1 mV at fast, 0.3 mV at slow). In power-down the switched divider floats at the tap voltage, and
its 120 um PMOS switch (`xmvp`, L = 0.18 um) leaks into it with 1.6 V across it at 85 C, which lifts the tap of the
always-on 2.4 Mohm divider. In a copy of the netlist with that switch at L = 0.5 um, vref in power-down came within
1.1 mV of its final value and the release settling fell from 41.1 to 6.5 ns, while the ramp settling stayed at 149
ns. The whole-detector `startup` figure at `ff_hot_high` is 145.9 ns against the specification's 150 ns, which is
met with 4 ns to spare, and `wakeup` there gives its first of only correct decisions 99.0 ns after release at -5 ps
(out-of-phase), against the 150 ns limit.

Nothing fails here, but the start-up margin is the smallest of any corner. The proposed fix has two parts. The
power-down step goes away with a longer divider switch (L = 0.5 um, widened to keep its share of the divider ratio).
The ramp settling needs a shorter filter time constant during start-up only, for example a switch across the
filter's series resistor that is closed until some time after `bias_ok` rises, so that the ripple rejection of the
running filter is kept.

### 9.5 Run times

Each ngspice run used one thread, and two runs shared two cores. The next table gives the wall time of each bench at
each crossed corner, summed over its runs, from the run folders.

| Bench | Runs at each corner | ss_cold_rlow | ff_hot_low | ff_hot_high | tt_cold_high |
|---|---|---|---|---|---|
| Eight block benches | 8 | 215 | 228 | 207 | 222 |
| polarity | 4 | 157 | 173 | 238 | 276 |
| offset | 2 | 386 | 377 | 558 | 474 |
| startup | 1 | 158 | 171 | 158 | 151 |
| wakeup | 2, at ff_hot_high only | | | 477 | |

The eight block benches took 221, 215 and 221 s at typical, slow and fast. A `polarity` run took 34 to 76 s, and the
two commands of `make crossed` took 15 minutes with two processes.

## 10 Core layout

`skew_core` is drawn by one Magic script, `layout/skew_core.tcl`, from the PDK's own device generators (`make gds`
writes `build/gds/skew_core.gds` in a few seconds). Devices stand in rows, each net of a row has its own horizontal
track in metal2, and vertical trunks in metal3 join the rows. The A path is drawn on the left and the B path on the
right as its mirror image, so polarity A and B, and the clock driver and its twin, are mirrored about one axis, and
every net of the B path takes the track level of its A twin. Matched groups are split into equal units and placed
about a common centroid with dummies at the row ends: the polarity quads, the amplifier and clock driver pairs
(interleaved about a middle dummy, so that each output strip borders each tail equally often), their tails, and
the latch's input, regeneration, clock, slave and neutralising pairs. Load resistor pairs are interleaved with
dummy resistors at the ends. Every NMOS row has a substrate tap ring and the PMOS row an n-well ring, and every port
is labelled on metal3. Devices at L = 0.15 um are single-finger units, because the generator puts every other gate
contact of a multi-finger device on the far side, where the track scheme cannot reach it.

The core measures 12,097 um2 (`signoff run signoff/skew_core.toml`, 2026-12-20). Every row of the detector now
simulates its extracted netlist (capacitance only), and the core's wire estimates were removed from the cells.
The picture below is made by `layout/png.py`.

![skew_core layout](skew_core_layout.png)

Three rounds of routing were needed, because the extracted core showed couplings that the schematic estimates did
not have (design failures, entries 35, 37 and 39). The last round gave the latch inputs, the master nodes, the
slave outputs and each polarity cell's source nodes a band of tracks of their own, fenced by vssa tracks, so that
each of them couples alike to both halves of every differential net it passes (within 0.1 fF on the source nodes
and within 0.2 fF on the master nodes).

The wiring lowers the conversion slope at the latch input from 7.3 to 4.4 mV/ps at typical (`block_core`), because
the amplifier outputs carry 19 to 22 fF of wire. On the extracted core the latch's neutralising devices are 4 um
instead of 2 um, and the converter's balance capacitor was set to 22 fF instead of 19 fF on the extracted core
(design failures, entries 40 to 42); section 11 gives an attempt to replace that balance, withdrawn. The extracted core also moved the out-of-phase flip point by +1.3 ps at
typical, of which the balance of the polarity cells' source nodes explained 0.13 ps (entry 39); the rest was not
traced and is taken up by the balance capacitor.

## 11 Converter balance on the extracted core

The `core` bench drives the two level converters straight from 50 ohm, and with the converter of the clean-clone
run of `41bdb3c` it flipped at about +4 ps (slow) and -5 ps (fast) out-of-phase, so the `core_polarity` row was
missed (design failures, entries 43 and 44). This section records the attempt to mend that in the converter. It
met the row, but the narrow cascodes doubled the offset sigma and the cascode-gate bypass slowed wake-up, so the
converter of `41bdb3c` is back in `cells/` (section 11.4). A probe copy of the `core` deck prints, for one out-of-phase strobe at
skew 0, the difference between the A and B paths at each stage: source to converter input, converter, and converter
output to polarity output. Its sum (the "path difference" below) predicts the `core` flip point with the opposite
sign, to within about 2 ps. Each probe is one 13.6 ns transient on the extracted core, three corners in about a
minute (scratch decks under `build/scratch`, 2026-12-20, not committed).

### 11.1 Where the difference came from

| Check, converter of `41bdb3c` | Slow | Typical | Fast |
|---|---|---|---|
| Path difference, source to polarity outputs (ps) | -2.23 | -0.81 | +5.57 |
| of which converter (ps) | -1.19 | -0.60 | +1.42 |
| of which polarity, given its inputs (ps) | -2.03 | -0.91 | +3.97 |
| Polarity A against B with ideal mirror-symmetric CML inputs (ps) | +0.05 | -0.00 | -0.03 |
| The same with a static 30 mV common-mode difference (ps) | +0.09 | -0.00 | -0.02 |
| The same with the A edge 10 % slower (ps) | +1.45 | +1.48 | +1.20 |

The polarity stage is symmetric; it amplifies a difference of shape between the converter's output after a falling
input edge and after a rising one. At the fast corner the falling-edge output reached 118 mV 80 ps after its
crossing against 149 mV for the rising one. The balance capacitor (`xcca`) moves the converter term, about 0.6
ps/fF at the slow corner and 0.15 ps/fF at the fast one, but leaves the polarity term where it is.

### 11.2 Variants

Path difference (ps), extracted core, out-of-phase, skew 0. Capacitor sizes are the MIM square's side.

| Converter | Slow | Typical | Fast | Spread |
|---|---|---|---|---|
| `41bdb3c` (kept): cascodes 28 um, `xcca` 3.18 um | -2.23 | -0.81 | +5.57 | 7.80 |
| Cascodes 56 um | -3.83 | -1.52 | +11.53 | 15.36 |
| Cascodes 14 um | -0.42 | +0.51 | +3.64 | 4.06 |
| Cascodes 10 um | +0.30 | +1.50 | +3.89 | 3.59 |
| Cascodes 7 um | +0.03 | +2.20 | +4.65 | 4.62 |
| Sinks at 500 uA, cascodes 28 um (0.4 mA more) | -0.76 | +0.16 | +3.37 | 4.13 |
| Pairs at 300 uA, loads 1.25 kohm, cascodes 28 um | -1.26 | -0.08 | +7.79 | 9.05 |
| Cascodes 10 um, 10 fF neutraliser input to `fp` | +0.22 | +1.49 | +3.37 | 3.15 |
| Cascodes 10 um, 10 fF from the input to `fn` | -0.24 | +2.07 | +4.58 | 4.82 |
| Cascodes 10 um, 20 fF neutraliser input to `fp` | +0.48 | +1.60 | +2.94 | 2.46 |
| The same, `xcca` 3.41 um | +2.46 | +2.62 | +3.48 | 1.02 |
| The same, 0.5 pF from `ncas` to vssa | -5.76 | -1.70 | +1.47 | 7.23 |
| The same, `xcca` 4.03 um | -0.51 | +1.08 | +3.00 | 3.51 |
| The same, `xcca` 4.26 um (the attempt's final) | +1.64 | +2.30 | +3.67 | 2.03 |

A cascode that a full edge leaves at 24 uA settles its source slowly, on `fn` after a falling edge and on `fp`
after a rising one, and only `fn` takes the input pair's overlap charge. More current in the cascodes helps as much
as a narrower cascode, but costs 0.4 mA against an active-current row met with 0.07 mA to spare. Raising the cascode
floor by running the pairs at less current does not help, so the narrow cascode's gain is its lighter source node.
The cascode gate was at first left without a bypass, because the bypass moved the balance by -7.7 ps at the slow
corner; supply ripple then forced it (section 11.3), and the balance capacitor was set again around it.

With the attempt's final converter, `core` at +5 and -5 ps made no wrong decision in either mode at any corner, and its
out-of-phase flip point lies between +1 and +3 ps at slow and between -1 and +1 ps at typical and fast (run folders
`cs_v3_1_*` and `v3_core_inphase`). The detector's flip points are these (`offset`, run folders `v3_off_*`):

| Mode | Slow | Typical | Fast |
|---|---|---|---|
| In-phase, after lag and after lead (ps) | 0.42, 1.49 | 0.84, 0.68 | 0.93, 0.29 |
| Out-of-phase, after lag and after lead (ps) | -0.88, 0.02 | -1.99, -2.17 | -1.15, -1.83 |

### 11.3 Supply ripple

A rippled and a quiet search transient of the same skews, at the fast corner (run folders `rp`), showed both
attenuator outputs carrying 0.45 mV of the 25 mV ripple, in phase with the supply and alike on DQ and DQS. Out of
phase that moves the two compared crossings apart by about 0.5 ps. A small-signal run from vdda to the converter
input at 100 MHz, with the pin held low or high, gives the shares below (mV per V, real bias cell).

| Converter | Fast, pin low | Fast, pin high | Slow, pin low | Slow, pin high |
|---|---|---|---|---|
| `41bdb3c` | 34.1 | 11.8 | 9.0 | 20.6 |
| Cascodes 10 um, 20 fF neutraliser, `xcca` 3.41 um | 28.2 | 17.3 | 15.6 | 30.9 |
| The attempt's final, 0.5 pF on `ncas` | 13.5 | 9.5 | 8.1 | 21.6 |

With the attempt's final converter, the folding nodes carry 4 to 11 % of the ripple (14 to 25 % before the bypass), and the
cascode gate 1.5 to 2 %. At the slow corner with the pin high, the converter's own supply gives 26 mV/V in sum, but
its tails alone give 165 mV/V, the tail gate's capacitor to vdda 69 mV/V and the tail reference 137 mV/V, which
nearly cancel. Four and eight times the tail gate capacitor bring 21.6 down to 18.8 and 17.4 mV/V only.

`ripple` out-of-phase gave 1.06 and 1.15 ps (fast, slow) with the converter of `41bdb3c`, 1.06 and 1.90 ps without
the bypass, and 0.81 and 1.47 ps with the attempt's final converter (run folders `v2_rip_fast_1`, `v2b_rip_slow_1`,
`v3_rip_fast_1`, `v3_rip_slow_1`). At the slow corner that converter's shift is spread over the stages: the
attenuator moves the compared crossings by ±0.33 ps, the converter by ±0.37 ps, the polarity stage by ±0.2 ps and the
amplifier and latch by the rest (run folder `rps`). The row stays open after three recorded attempts (design
failures, entries 42 and 45).

Not tried: a converter whose vref gate sees the same couplings as its input. Each converter would take vref through
a series resistor onto a local node with the attenuator output's capacitance to ground, and with mirror copies of
the neutraliser and the balance capacitor (local vref to `fn` and to `csa`). The supply ripple that the folding
nodes and the common source put on both gates would then be common to the pair. The mirror couplings also put each
edge's kick on the local vref, so the out-of-phase balance would have to be set again from the start.

### 11.4 Why the converter was withdrawn

The clean-clone run of `.ci/run` on commit `90c1443` (2026-12-20, 27.6 minutes, exit 2) held the attempt's final
converter. It met `core_polarity` and `offset` at every corner, but it failed three rows that the converter of
`41bdb3c` meets:

| Row | `41bdb3c` | `90c1443` |
|---|---|---|
| Offset sigma, 30 samples, in-phase and out-of-phase | 7.43, 6.70 ps | 11.99, 13.37 ps |
| Power-down release to only correct decisions, slow, -5 ps | 109.0 ns | 148.95 ns |
| Bias start-up, slow | 115.4 ns | 162.6 ns (limit 150 ns) |
| Wrong decisions, lanes 0 and 7, slow | 0 | 4 |

Eight mismatch samples at typical, out-of-phase, with one change undone at a time (run folders `smp_*`):

| Converter | Sigma of 8 samples |
|---|---|
| `41bdb3c` | 6.15 ps |
| The attempt's final | 14.00 ps |
| The same with 28 um cascodes | 6.64 ps |
| The same without the neutraliser | 15.43 ps |
| The same without the cascode-gate bypass | 13.59 ps |

The narrow cascodes double the sigma. A cascode that a full edge leaves near 24 uA sets the shape of the falling
edge through its gate-source voltage, so its threshold mismatch at 10 x 0.15 um moves the out-of-phase balance of
each sample; a 5 mV offset on one cascode gate moved the core probe's out-of-phase path difference by 1.05 ps,
twice the 0.53 ps of the 28 um cascode. The 0.5 pF on the 22 kohm cascode gate takes tens of ns to charge after
release, and the converter does not convert until it has, which costs 35 to 40 ns of wake-up. Sinks with 25 %
more current did as well as the narrow cascodes in the core probe (section 11.2) without the matching cost. They
need 0.4 mA that the 6 mA active-current row does not leave, unless current is saved elsewhere.

## 12 Figures on the extracted core

The runs of this section repeat on the circuits now in `cells/`, with `skew_core` simulated from its extracted
layout (capacitance only), the figures that the earlier sections took from the schematic core or from older
circuits. The other blocks are simulated from their schematics with junction areas and estimated wire loads, as in
CI. Every run used one thread, at most three ran at a time beside other work on the same eight cores, and every run
folder named below lies under `build/runs/`. The commit is that of the working tree when each run started, with any
uncommitted change to a file that the run used.

### 12.1 Every lane

`make lanes` was run as three commands in parallel, `signoff sim signoff/measureskew.toml function_lanes --corner
CORNER --out build/runs/lanes_CORNER`, on 2026-12-20 at commit `c884d8c` with a clean working tree (run folders
`lanes_typical`, `lanes_slow` and `lanes_fast`). Each run reads 64 decisions, two for each lane, mode and skew of
+20 and -20 ps, with 8 periods after each lane change. No run had a failed operating point. The next table gives
what the bench prints.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Wrong decisions, of 64 | 0 | 0 | 0 |
| Latency from the DQS pin to `lead` (ps) | 897 | 1149 | 779 |
| Front-end match, in-phase, lane 0 (ps) | 0.078 | 0.035 | 0.228 |
| `frontend_match_flip_ps` (ps) | 12.1 | 29.9 | 9.5 |

The latencies are those of the clean-clone run of `940beb1` to within 1 ps. The bench prints no clock-to-peak
figure, and `block_core` gives it in section 12.4. `frontend_match_flip_ps` is read on the first strobe after `flip`
rises on lane 0, a strobe that the bench does not read for a decision. The lane skips one falling edge at that
change, so DQ has been high for a whole period when it falls, and the figure holds that step of duty cycle. It does
not give the steady out-of-phase match, and the out-of-phase flip points of section 12.5 do.

### 12.2 Duty-cycle difference

`duty` was run on the 24 points of section 5 at each corner, `signoff sim signoff/measureskew.toml duty --corner
CORNER --at skew_ps=-5,5 --at flip=0,1 --at duty_ps=-400,-200,-90,90,200,400 -j 1`, on 2026-12-20 and 2026-12-21
(run folders `duty/typical`, `duty/slow`, and at fast `duty/fast90` and `duty/fast200`, split so that more of them
ran at once). Typical ran at commit `c884d8c` and the others at `9ee1139`, which changed neither the cells nor the
deck. The points at +400 and -400 ps were not run at the fast corner, for lack of time. The next table lists the
wrong decisions of each run, of 4, with `duty_ps` positive when the DQ edge that is not compared moves earlier.

| Corner, mode, skew | -400 ps | -200 ps | -90 ps | +90 ps | +200 ps | +400 ps |
|---|---|---|---|---|---|---|
| Typical, in phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 2 |
| Typical, in phase, +5 ps | 4 | 0 | 0 | 0 | 0 | 0 |
| Typical, out of phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 1 |
| Typical, out of phase, +5 ps | 4 | 4 | 0 | 0 | 0 | 0 |
| Slow, in phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| Slow, in phase, +5 ps | 4 | 0 | 0 | 0 | 0 | 0 |
| Slow, out of phase, -5 ps | 0 | 0 | 0 | 0 | 0 | 0 |
| Slow, out of phase, +5 ps | 4 | 4 | 4 | 1 | 0 | 0 |
| Fast, in phase, -5 ps |  | 0 | 0 | 0 | 1 |  |
| Fast, in phase, +5 ps |  | 3 | 0 | 0 | 0 |  |
| Fast, out of phase, -5 ps |  | 0 | 0 | 0 | 4 |  |
| Fast, out of phase, +5 ps |  | 1 | 0 | 0 | 0 |  |

The 90 ps and 200 ps of the datasheet do not hold on the extracted core. A DQ duty cycle within 90 ps of that of DQS
is met at typical and fast in both modes and at slow in-phase. At slow, out-of-phase, +5 ps, all four decisions at
-90 ps are wrong and one of four at +90 ps, where section 5 had none. Within 200 ps is met at typical and slow
in-phase only. At typical, out-of-phase, +5 ps, every decision at -200 ps is wrong, and at fast the 200 ps runs lose
1 to 4 decisions in both modes. The front end moves the compared edge by about 1.2 (slow), 1.8 (typical) and 2.7 ps
(fast) for every 100 ps of duty-cycle difference, from the converter outputs of the runs, against 1.2, 1.6 and 2.2
ps in section 5.

Several wrong runs have a latch input of the right sign at the rising clock edge of the last strobe: -4.8 mV (slow,
out-of-phase, +5 ps, -90 ps), -1.1 mV (the same at -200 ps), -10.9 mV (the same at +90 ps, one wrong) and -5.0 mV
(typical, out-of-phase, +5 ps, -200 ps). On the schematic core every wrong run had the wrong sign there or was
within 0.2 mV of zero. As a control, the same bench at 50 % duty cycle (`--corner slow --at skew_ps=5 --at flip=1
--at duty_ps=0`, run folder `duty/slow_control`, 2026-12-21) made 2 wrong decisions of 4 with a latch input of -7.98
mV and converter outputs 6.31 ps apart, where `polarity` at the same corner, mode and skew makes none (clean-clone
run of `940beb1`). So at slow, out-of-phase, the detector errs in this bench with no duty-cycle difference at all,
and the decision goes wrong after the latch input has the right sign. The fast run at -200 ps out-of-phase, +5 ps,
shows the same with -5.4 mV. The cause in the core was not traced. The `polarity` bench reads its strobes after a
longer transient from the pins' low level, while `duty` reads four strobes from 7.5 ns after an operating point with
the pins at vdd/2, which is one difference between the two to look at first.

### 12.3 Lane change

`lane_change` holds the front end alone (attenuators, multiplexers and converters, with the polarity inputs as a
load estimate) and no core, so its figures do not depend on the extraction. It was run again because the front end
has changed since section 6. The run was `signoff sim signoff/measureskew.toml lane_change --corner
typical,slow,fast -j 1 --out build/runs/lane_change`, started on 2026-12-20 at commit `c884d8c` with no change to
the files that it uses (run folder `lane_change`). The settle figure is, as in section 6, the last strobe after the
change whose DQ delay is more than 1 ps from that of a run with `sel` on the new lane throughout, with `sel_at` =
-625 ps. The next table gives the figures, with those of section 6 in brackets.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Last strobe outside 1 ps, lane 6 to 7, in-phase and out-of-phase | 6, 8 (7, 5) | 6, 2 (3, 2) | 7, 6 (5, 6) |
| Last strobe outside 1 ps, lane 7 to 3, in-phase and out-of-phase | 8, 5 (6, 6) | 4, 10 (5, 7) | 6, 7 (6, 5) |
| Largest error from the third strobe on (ps) | 3.56 (2.73) | 3.75 (2.33) | 3.58 (3.17) |
| Drift of the settled run over 12 strobes (ps) | 4.20 (2.57) | 4.44 (2.74) | 4.24 (2.60) |

The settling got worse. The DQ delay is within 1 ps of its settled value from the 9th strobe on at typical, the 8th
at fast and the 11th at slow, where the datasheet discards 8 periods and the function bench waits exactly 8. At
slow, lane 7 to 3 out-of-phase, the error decays by about 14 % a strobe (-3.75 ps on the third, -1.12 ps on the
tenth, -0.86 ps on the twelfth). The settled run itself now drifts by 4.2 to 4.4 ps over the window, and part of
that drift is in the error figures, as section 6 notes. The lane sweep of section 12.1 still made no wrong decision
at 20 ps with 8 periods of settling. The sequencer therefore discards the decisions of 11 strobes after a change of
`sel` or `flip`, and the function benches wait 11 periods after each lane change (design failures, entry 51).

### 12.4 Block benches

`make blocks` was run as its two commands with `-j 1`, `signoff sim signoff/measureskew.toml block_mux block_lvc
block_bias block_strobe --corner typical,slow,fast --out build/runs/blocks/measureskew` and `signoff sim
signoff/skew_core.toml block_polarity block_tvc_amp block_latch block_core --corner typical,slow,fast --out
build/runs/blocks/skew_core`, on 2026-12-20 at commit `c884d8c` (run folders `blocks/measureskew` and
`blocks/skew_core`). No file that these benches use had an uncommitted change. `block_core` simulates the extracted
`skew_core`, while `block_polarity`, `block_tvc_amp` and `block_latch` simulate their cells from the schematic. As
before, every bench but `block_bias` feeds 40 uA on each bias line and an ideal vref. These tables replace those of
sections 1 to 3.

The next table lists what `block_mux` and `block_lvc` print. Rise against fall is the delay of a falling pin edge
less that of a rising one.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Multiplexer on-resistance at the crossing (ohm) | 161 | 179 | 169 |
| Multiplexer path time constant (ps) | 20.0 | 23.2 | 20.5 |
| Multiplexer rise against fall, pin to output (ps) | -0.59 | 1.51 | -1.75 |
| Front end rise against fall, pin to converter output (ps) | -4.72 | -5.35 | -4.07 |
| Attenuator share of it (ps) | -4.43 | -5.00 | -4.60 |
| Multiplexer share of it (ps) | 3.91 | 6.61 | 2.98 |
| Converter share of it (ps) | -4.20 | -6.96 | -2.45 |
| Front end delay, rising (ps) | 192.2 | 189.4 | 189.5 |
| DQ lane 7 against DQS lane 0, rising (ps) | -0.009 | -0.012 | -0.008 |
| Converter output slope at the crossing, rising (mV/ps) | 1.24 | 1.34 | 1.11 |
| Converter pair current at the crossing, rising and falling input (uA) | 297, 347 | 284, 341 | 307, 345 |
| Converter supply current (mA) | 0.83 | 0.83 | 0.82 |

The next table lists what `block_polarity`, `block_tvc_amp`, `block_latch` and `block_core` print.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Polarity delay (ps) | 63.7 | 67.0 | 58.7 |
| Polarity delay, out-of-phase against in-phase (ps) | 0.042 | 0.047 | 0.038 |
| Polarity output slope (mV/ps) | 4.16 | 4.34 | 3.95 |
| Polarity output swing (V) | 0.330 | 0.355 | 0.296 |
| Conversion amplifier gain | 2.34 | 2.83 | 1.98 |
| Conversion amplifier output common mode (V) | 1.34 | 1.13 | 1.57 |
| Latch master clock devices, drain to source (V) | 0.66 | 0.64 | 0.69 |
| Regeneration tail node with the clock low (V) | 0.40 | 0.19 | 0.62 |
| Input tail node (V) | 0.54 | 0.30 | 0.78 |
| Latch clock to q (ps) | 124 | 128 | 124 |
| Latch clock to `lead` (ps) | 406 | 443 | 380 |
| Latch hysteresis, `block_latch` (mV) | -3.55 | -2.89 | -3.89 |
| Decisions lost to full-scale pulses, of 88 | 0 | 0 | 0 |
| Latch and `cml2cmos` current (mA) | 0.72 | 0.66 | 0.75 |
| Wrong decisions at +5 and -5 ps, both modes, `block_core` | 0 | 0 | 0 |
| Clock to conversion peak, mean and worst (ps) | 12.6, 18.0 | 13.9, 19.8 | 8.6, 13.0 |
| Conversion slope at the clock edge (mV per ps of skew) | 4.40 | 4.52 | 4.21 |
| Core latency to 90 % of q and to `lead` (ps) | 869, 786 | 945, 900 | 858, 748 |
| Flip point after a lag and after a lead, `block_core` (ps) | 0.73, 1.01 | 0.35, 1.05 | 0.96, 0.91 |
| Hysteresis in skew, `block_core` (ps) | 0.28 | 0.70 | -0.05 |
| Hysteresis at the latch input, `block_core` (mV) | 1.24 | 3.17 | -0.20 |
| Core and `cml2cmos` current (mA) | 2.87 | 2.68 | 3.01 |

The next table lists what `block_bias` and `block_strobe` print, with the loop gain of section 12.6.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Current of each unit bias line (uA) | 48.2 | 31.2 | 71.0 |
| Current of each converter bias line (uA) | 49.4 | 32.1 | 73.0 |
| Bias supply current, lines excluded (mA) | 0.288 | 0.219 | 0.379 |
| vref error against 0.175 vdda (mV) | -0.08 | -0.30 | 0.21 |
| vref ripple, 50 mV peak-to-peak at 100 MHz on vdda (mV peak-to-peak) | 0.18 | 0.10 | 0.31 |
| Settling after power-down release (ns) | 11.1 | 15.6 | 23.9 |
| Settling after a 100 ns supply ramp (ns) | 102.4 | 134.4 | 77.2 |
| `bias_ok` after power-down release (ns) | 7.6 | 13.4 | 4.8 |
| Bias current in power-down (uA) | 0.74 | 0.62 | 0.91 |
| Beta-multiplier loop gain at its operating point | 0.387 | 0.396 | 0.385 |
| Shortest strobe pulse over eight release phases (ps) | 1351 | 1419 | 1318 |
| Strobe enable after release, fewest and most DQS periods | 1.37, 2.24 | 1.46, 2.34 | 1.19, 2.06 |

Against the locked columns of section 9.2 (commit `3f1da3c`), the front end is slower and less balanced. Its delay
grew by 12 to 17 ps, the multiplexer time constant by about 3 ps, and the front end rise against fall by 0.6 to 1.2
ps in magnitude. The converter's share moved by 1.0 to 1.6 ps (-4.20 against -2.62 ps at typical), and the
attenuator and multiplexer took back part of it. Since then the converter pairs were made twice as wide and the
attenuator's lower capacitor smaller (commit `17bdef7`), and the balance capacitor was set again on the extracted
core (section 10). The converter slope rose by about 0.1 mV/ps. The bias settles after release in 11.1, 15.6 and
23.9 ns against 8.0, 13.4 and 22.1 ns, and the converter bias lines, now ten times the unit's area, carry 2.5 % more
than the others.

The core figures come from the extracted core here, where sections 2 and 5 had the schematic. The conversion slope
at the clock edge is 4.2 to 4.5 mV/ps against 5.2 to 7.4 mV/ps, as section 10 expects from the wiring on the
amplifier outputs. The clock now lands 8.6 to 13.9 ps after the conversion peak on average and up to 19.8 ps at
worst, against 6.3 to 9.1 ps on average and 11.4 ps at worst in section 5. That is within the 25 ps window of the
measureskew architecture (section 5.3), with less margin. The core latency to `lead` grew from 467 to 604 ps
(section 5) to 748 to 900 ps, and q takes longer to reach 90 % of its final level than `lead` takes to cross, so q
settles slowly. The hysteresis in skew is 0.70 ps at slow against 0.00 ps.

`block_latch` now shows a negative hysteresis of -2.9 to -3.9 mV, where section 5 had 0.11 mV. Its neutralising
devices were widened from 2 to 4 um on the extracted core (section 10) after that figure was taken, and the bench
drives the schematic latch without that wiring, so the cancellation is likely to overshoot there. No run checked
that cause. The hold test still loses no decision.

### 12.5 Flip-point search accuracy

`make accuracy` was run as `SKEW_SEARCH_STEP_PS=2 SKEW_SEARCH_RELTOL=1e-5 signoff sim signoff/measureskew.toml
offset --corner slow,typical --at flip=0,1 --samples 0 -j 2 --out build/runs/accuracy` on 2026-12-20, at commit
`c884d8c` with uncommitted changes in `benches/skew_search.py` (those committed in `9ee1139`; the two slow searches
started from an earlier state of the same edit). It gave no figure. Three searches stopped in their warm-up
transient on `Timestep too small` (2.5e-24 s) at node `xdut.xmuxa.enb7` of multiplexer A: slow and typical in-phase
at 16.25 ns, and typical out-of-phase at 17.5 ns. The search at slow, out-of-phase, was stopped by the 30 minute
limit that signoff gives a bench without its own after its warm-up (1097 s) and two search transients (272 and 277
s), where the normal search took 164 s for its warm-up and about 40 s a transient. The normal warm-ups of both
out-of-phase searches here ran through, as every warm-up did in the clean-clone run of `940beb1`. `lane_change` met
the same timestep at 16.26 ns and was cured by `.options minbreak=1e-13` (merging pin breakpoints closer than 0.1
ps), and that option was not tried in the search decks.

The normal runs were `signoff sim signoff/measureskew.toml offset --corner slow,typical --at flip=0,1 --samples 0 -j
1 --out build/runs/offset`, stopped once its slow out-of-phase search had ended because the in-phase searches had
nothing to be compared with, and `signoff sim signoff/measureskew.toml offset --corner typical --at flip=1 --samples
0 --out build/runs/offset_typ1`, both on 2026-12-20 at the commit above. The next table gives their figures and, for
the two search transients that the accurate run at slow finished, the latch figure of each test strobe in both runs.

| Figure | Slow, out-of-phase | Typical, out-of-phase |
|---|---|---|
| `after_lag_ps`, normal run (ps) | 0.545 | 0.386 |
| `after_lead_ps`, normal run (ps) | 1.550 | 0.217 |
| `offset_ps`, normal run (ps) | 1.550 | 0.386 |
| Latch figure after a lag at 0 and +6 ps, normal run (mV) | +2.47, -42.96 | |
| The same, 2 ps step cap and reltol 1e-5 (mV) | +2.51, -43.14 | |
| Latch figure after a lead at 0 and +6 ps, normal run (mV) | +10.86, -34.41 | |
| The same, 2 ps step cap and reltol 1e-5 (mV) | +10.81, -34.51 | |

The figure changes by about 7.6 mV for each ps of skew there, so the accurate transients moved the figure by the
equivalent of 0.005 to 0.007 ps at 0 ps and 0.013 to 0.024 ps at +6 ps, well inside the 0.1 ps aimed at. That covers
the warm-up and the first two transients of one search only. The differences of `offset_ps`, `after_lag_ps` and
`after_lead_ps` against an accurate search were not measured at any corner or mode.

### 12.6 Bias loop gain

The beta multiplier is a positive-feedback loop through the NMOS pair (`xmn1`, `xmn2a` to `xmn2h`) and the PMOS
mirror (`xmp1`, `xmp2`), and at its operating point the gain around it must be below 1. `benches/bias_loop.sp`
breaks the loop at the gate of `xmp1` and runs an AC sweep from 1 Hz to 100 GHz at the closed loop's operating
point. The cell cannot be rewired from a deck, so the deck scales the cell's own `xmp1` to nothing with `alter` and
connects a copy of the same drawn size from `pg` to `ng` (reached as `xdut.pg` and `xdut.ng`), whose gate takes `pg`
through 1 GH and the test source through 1 F. A pfet of the same size with drain and source at vdda puts back on
`pg` the gate load that the break removes. The ib lines and vref carry the loads of `block_bias`. The deck checks
that the copy leaves the operating point where the cell's own device puts it, and that the lines carry more than 10
uA, and otherwise writes an error that voids the run. It prints the gain `loop_gain` and phase at 1 Hz, the peak
gain over the sweep, and the number of unity crossings, with the frequency and phase of the first.

It was run as `signoff sim build/runs/measureskew.toml bias_loop --corner typical,slow,fast -j 1 --out
build/runs/bias_loop` on 2026-12-20, at commit `c884d8c` with `benches/bias_loop.sp` not yet committed, from a copy
of the configuration with the `bias_loop` entry added (run folder `bias_loop`). The next table gives the figures.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Current of a unit bias line (uA) | 48.2 | 31.2 | 71.0 |
| Operating point moved by the copy of `xmp1` (mV) | 3e-9 | 2e-10 | 2e-10 |
| Loop gain at 1 Hz | 0.387 | 0.396 | 0.385 |
| Phase at 1 Hz (degrees) | 0.000 | 0.000 | 0.000 |
| Peak loop gain over the sweep | 0.387 | 0.396 | 0.385 |
| Unity crossings | 0 | 0 | 0 |

The gain falls from its low-frequency value and never reaches 1, so there is no unity-gain frequency and the loop is
stable at every corner by the small-gain condition. The positive-feedback gain is 0.39, between the 0.32 that weak
inversion with the 8:1 pair would give, 1/(1 + ln 8), and the 0.61 of strong inversion. The start-up device is off
at the operating point and its path round the loop stays closed. As a check of the method, the impedance at `ng` was
taken at 10 Hz with the loop closed and with it broken, from a copy of the typical deck with a unit AC current into
`ng` (folder `scratch_blackman`). The two give a return ratio of 1 - Z_broken/Z_closed = 0.386583, the deck's figure
to six digits. A copy with the drawn width of the copy of `xmp1` at 9 um in place of 8 um moved the operating point
by 10.6 mV and signoff voided the run on the deck's error (folder `scratch_guard`).

The `[[bench]]` entry is the following. No row uses it, so CI does not run it.

```
[[bench]]
name = "bias_loop"
deck = "benches/bias_loop.sp"
post = "python3 benches/check_op.py"
```

### 12.7 Run times

The next table gives the CPU time of each command, user and system, from `/usr/bin/time` around `signoff sim`. Each
ngspice run used one thread, and up to eleven other runs of other work shared the eight cores, so the wall times are
longer than these.

| Command | Runs | CPU time (s) |
|---|---|---|
| `function_lanes`, typical, slow and fast, one command each | 3 | 1152, 1143, 1236 |
| `duty`, typical | 24 | 2912 |
| `duty`, slow | 24 | 3024 |
| `duty`, fast, +90 and -90 ps | 8 | 779 |
| `duty`, fast, +200 and -200 ps | 8 | 824 |
| `lane_change`, three corners | 3 | 4578 |
| `duty`, slow, 50 % duty-cycle control | 1 | 179 |
| Block benches on `signoff/measureskew.toml` | 12 | 819 |
| Block benches on `signoff/skew_core.toml` | 12 | 914 |
| `offset`, normal, slow, out-of-phase, and the start of in-phase | 1 and part of 1 | 637 |
| `offset`, normal, typical, out-of-phase | 1 | 459 |
| `make accuracy`, four searches, none finished | 4 | 2276 |
| `bias_loop`, three corners | 3 | 5.8 |

`bias_loop` is the only bench added, and it costs about 2 s a corner.
