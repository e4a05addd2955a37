# measureskew datasheet

## 1 Description

measureskew is a picosecond skew detector for the training logic of a DDR PHY, built as a hard macro on the SKY130
PDK for a 1.62 to 1.98 V supply and -40 to 85 C. On every rising DQS edge it decides whether the selected DQ edge
leads or lags DQS and reports the decision on `lead`. It compares the edges by time-to-voltage conversion: both are
attenuated, selected and converted to CML by matched paths, a difference amplifier subtracts them while both are in
transition, and a CML master-slave latch clocked from a replica of that amplifier resolves the difference. There is
no flip-flop in the signal path.

## 2 Ports

The top-level subcircuit `measureskew` has the following ports.

| Port | Direction | Description |
|---|---|---|
| `dq0` .. `dq7` | input | DQ lanes, CMOS levels from 0 to vdda, each loaded by a 100 kohm compensated divider and one pin stage |
| `dqs` | input | DQS reference, loaded like a DQ lane |
| `sel0` .. `sel2` | input | lane select, static CMOS, lane = sel0 + 2 sel1 + 4 sel2 |
| `flip` | input | low for in-phase (rising DQ against rising DQS), high for out-of-phase (falling DQ against rising DQS) |
| `pd` | input | power-down, high turns every current off |
| `lead` | output | decision, CMOS, high when the DQ edge comes before the DQS edge, low in power-down |
| `strobe` | output | CMOS copy of DQS through a glitch-free clock gate, low in power-down |
| `vdda`, `vssa` | supply | 1.62 to 1.98 V |

## 3 Operation

Skew is the time of the DQ 50% crossing less that of the DQS 50% crossing at the pins. `lead` is high when the skew
is negative. A decision is made on each rising DQS edge and appears on `lead` after the latency in section 4. The
capture flip-flop in the benches takes `lead` on the next rising edge of `strobe`, one DQS period later.

After `pd` falls the bias starts, the attenuators settle from the pin average to their mean, and `strobe` starts one
to two DQS periods after release on a whole pulse.

When `sel` changes, the multiplexer opens every lane gate for about 2.5 ns, sets its nodes to the attenuator mean
(0.175 vdda) and then closes the new lane. The decisions of the first 8 DQS periods (20 ns) after a change of `sel`
must be discarded: from the eighth strobe on, the DQ path delay is within 1 ps of its settled value at every
corner, in both modes (`lane_change`, 2026-12-20, schematic). A lane should not be selected again within about 30 ns
of being left. A change of `flip` settles within one period. The function bench waits exactly those 8 periods
after each lane change.

A decision leans slightly toward or against the one before it: on the extracted core the flip point after a
leading strobe and after a lagging strobe differ by -0.69 to +0.99 ps over the corners (`hysteresis_ps` of `offset`, section 4), and `offset`
reports the one of larger magnitude. The held decision survives a full-scale conversion pulse of either sign from the
other pair of edges, so the DQ duty cycle may differ from that of DQS by up to 90 ps (3.6% at 400 MHz) at every
corner in both modes, and by 200 ps at every corner but slow, out-of-phase (`duty`, 72 runs at the three corners,
2026-12-20, schematic core; not run on the extracted core). Beyond that the front end moves the compared edge by 1.2
to 2.2 ps for every 100 ps of duty-cycle difference.

## 4 Characteristics

Every figure below comes from one run of `.ci/run` on a clean clone of commit `940beb1` on 2026-12-20 (31.6
minutes), with `skew_core` simulated from its extracted layout (capacitance only) and the other blocks from their
schematics with junction areas and estimated wire loads. Its circuits are those of commit `41bdb3c`, whose run gave
the same figures. Flip points are read in periodic steady state. The next
table gives the worst figure of each row over the three corners.

| Row | Limit | Worst | Where | Range over corners and conditions | Status |
|---|---|---|---|---|---|
| Wrong decisions, lanes 0 and 7, both modes, 20 ps, typical | 0 | 0 | typical | 0 | met (extracted core) |
| Wrong decisions, lanes 0 and 7, both modes, 20 ps | 0 | 0 | every corner | 0 | met (extracted core) |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | every corner | 0 | met (extracted core) |
| Systematic skew offset | 3 ps | 1.54 ps | slow, out-of-phase | 0.39 to 1.54 ps | met (extracted core) |
| Skew offset sigma, 30 samples | 4 ps | 7.43 ps | typical, in-phase | 6.70 to 7.43 ps | missed (extracted core) |
| Skew offset sigma, stretch | 2 ps | 7.43 ps | typical, in-phase | 6.70 to 7.43 ps | missed (stretch, extracted core) |
| Offset shift, 50 mV at 100 MHz on vdda | 1 ps | 1.15 ps | slow, out-of-phase | 0.13 to 1.15 ps | missed (extracted core) |
| Timing noise, estimate from .noise | 0.5 ps rms | 1.32 ps rms | slow | 0.86 to 1.32 ps rms | missed (stretch, extracted core) |
| Power-down release to only correct decisions | 150 ns | 109.0 ns | slow, -5 ps | 39.0 to 109.0 ns | met (extracted core) |
| Bias start-up, release and supply ramps | 150 ns | 115.4 ns | slow | 82.7 to 115.4 ns | met (extracted core) |
| Active supply current, typical | 6 mA | 5.93 mA | typical | 5.93 mA | met (extracted core) |
| Power-down current, fast, 85 C, pins toggling | 5 uA | 1.04 uA | fast | 1.04 uA | met (extracted core) |
| Wrong decisions of the core alone, +5 and -5 ps, both modes | 0 | 2 | fast, out-of-phase, -5 ps | 0 to 2 | missed (extracted core) |
| Model against transistors | 1 ps | | | | not built |
| Sequencer bench, reset, flow and slack | | | | | not built |

The offset sigma is that of the printed samples, 29 in-phase (sample 2 failed its search with both decisions at
one skew) and 30 out-of-phase. The latency from the DQS pin to a settled `lead` was 897 ps (typical), 1149 ps
(slow) and 779 ps (fast), so `lead` is captured on the next rising edge of `strobe`.

The next table gives the figures of each corner of the same run (ps unless stated).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Flip point, in-phase | 0.87 | 1.47 | 0.99 |
| Flip point, out-of-phase | 0.39 | 1.54 | -1.13 |
| Flip point after a lead less after a lag, in-phase | -0.19 | 0.99 | -0.67 |
| Flip point after a lead less after a lag, out-of-phase | -0.17 | 0.97 | -0.68 |
| Offset shift under ripple, in-phase | 0.26 | 0.20 | 0.13 |
| Offset shift under ripple, out-of-phase | 0.69 | 1.15 | 1.06 |
| Power-down release to only correct decisions, +5 and -5 ps (ns) | 56.5, 84.0 | 79.0, 109.0 | 39.0, 66.5 |
| Bias start-up (ns) | 82.7 | 115.4 | 88.2 |
| Timing noise estimate (ps rms) | 1.07 | 1.32 | 0.86 |

## 5 Current budget

The next table gives the supply current at the typical corner. Block figures come from block benches with 40 uA
on each bias line; the whole-detector figure from the `current` bench of the clean-clone run named in section 4.

| Block | Current | Run |
|---|---|---|
| Converter (`lvc`), one of two | about 0.84 mA | the `current` bench before and after the converter was resized (5.01 and 5.68 mA for the detector, 2026-12-20) |
| Polarity cell, one of two | 0.32 mA | `block_polarity`, 2026-12-19, sizes of the last landing (the tail current is unchanged) |
| Conversion amplifier | 0.51 mA | `block_tvc_amp`, 2026-12-19, sizes of the last landing (the tail currents are unchanged) |
| Latch and `cml2cmos` with their bias lines | 0.72 mA | `block_latch`, 2026-12-20 |
| `skew_core` and `cml2cmos` with seven bias lines | 2.88 mA | `block_core`, 2026-12-20 |
| Bias and vref, lines excluded | 0.29 mA | `block_bias`, 2026-12-19 |
| Whole detector, all pins toggling | 5.93 mA | `current`, section 4 |

## 6 Verification

Each row of the specification is measured by a bench that drives the pins at 400 MHz with 300 ps edges through
50 ohm, loads `lead` and `strobe` with a sky130_fd_sc_hd flip-flop, and prints its figure. `signoff run` runs every
bench at the three corners and the mismatch samples. Every deck bench is voided by `check_op.py` when its operating
point failed. The benches are listed below.

| Bench | Row | What it does |
|---|---|---|
| `function` | `function_typical`, `function` | lanes 0 and 7 in both modes at +20 and -20 ps after power-down release, waiting 8 periods after each lane change (`make lanes` runs every lane) |
| `polarity` | `polarity` | four decisions at +5 or -5 ps in either mode |
| `offset` | `offset`, `offset_sigma` | flip point on lane 7 from steady state, after a lagging and after a leading strobe, to 0.05 ps; prints `hysteresis_ps` and `settle_ps` |
| `ripple` | `ripple` | move of the flip point with 50 mV at 100 MHz on vdda over eight phases, against the same strobes without ripple |
| `wakeup` | `wakeup` | time from `pd` falling to the first strobe after which every decision is right |
| `startup` | `bias_startup` | supply current within 5% and vref within 1 mV, after release and after 10 us and 100 ns ramps, once each case ends in the bands of a running bias |
| `current` | `active_current`, `pd_current` | vdda current over 16 strobes, and in power-down with all nine pins toggling |
| `noise` | `noise` (stretch) | `.noise` at the latch input with both paths at their crossing, over the conversion slope |
| `core` | `core_polarity` | `skew_core` fed by both level converters and the bias, loaded by `cml2cmos`, at +5 and -5 ps in both modes |

The searches of `offset` and `ripple` are described in the design notes. The noise figure is an estimate, because
ngspice has no periodic noise analysis. `skew_core` is simulated from its extracted layout (capacitance only); the
other blocks are simulated from their schematics with junction areas and estimated wire loads.

## 7 Layout

`skew_core` (both polarity cells, the conversion amplifier, the clock driver and its twin, and the latch) is drawn
by `layout/skew_core.tcl` on the PDK's device generators, with matched groups about a common centroid, the A and B
paths mirrored about one axis, dummies at the row ends, guard rings and every port labelled on metal3. It measures
12,097 um2 and passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS (`signoff run
signoff/skew_core.toml` in the clean-clone run of section 4). The picture shows the layout, with the B path on the right.

![skew_core layout](skew_core_layout.png)
