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

The decision does not depend on the previous one: the flip point after a leading strobe and after a lagging strobe
differ by 0.30 ps or less at every corner (`hysteresis_ps` of `offset`, section 4). The held decision survives a
full-scale conversion pulse of either sign from the other pair of edges, so the DQ duty cycle may differ from that
of DQS by up to 90 ps (3.6% at 400 MHz) at every corner in both modes, and by 200 ps at every corner but slow,
out-of-phase (`duty`, 72 runs at the three corners, 2026-12-20, schematic). Beyond that the front end moves the
compared edge by 1.2 to 2.2 ps for every 100 ps of duty-cycle difference.

## 4 Characteristics

Every figure below comes from one run of `.ci/run` on a clean clone of commit `8b52e7c` on 2026-12-20 (35.6 minutes, 265 CPU minutes),
from the schematic netlists with junction areas and estimated wire loads; no block is drawn yet. Flip points are
read in periodic steady state. The next table gives the worst figure of each row over the three corners.

| Row | Limit | Worst | Where | Range over corners and conditions | Status |
|---|---|---|---|---|---|
| Wrong decisions, lanes 0 and 7, both modes, 20 ps, typical | 0 | 0 | typical | 0 | met (schematic) |
| Wrong decisions, lanes 0 and 7, both modes, 20 ps | 0 | 0 | every corner | 0 | met (schematic) |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | every corner | 0 | met (schematic) |
| Systematic skew offset | 3 ps | 0.46 ps | fast, out-of-phase | 0.18 to 0.46 ps | met (schematic) |
| Skew offset sigma, 30 samples | 4 ps | 7.95 ps | typical, in-phase | 7.20 to 7.95 ps | missed (schematic) |
| Skew offset sigma, stretch | 2 ps | 7.95 ps | typical, in-phase | 7.20 to 7.95 ps | missed (stretch) |
| Offset shift, 50 mV at 100 MHz on vdda | 1 ps | 0.90 ps | slow, out-of-phase | 0.02 to 0.90 ps | met (schematic) |
| Timing noise, estimate from .noise | 0.5 ps rms | 1.22 ps rms | slow | 0.88 to 1.22 ps rms | missed (stretch) |
| Power-down release to only correct decisions | 150 ns | 101.5 ns | slow, -5 ps | 1.5 to 101.5 ns | met (schematic) |
| Bias start-up, release and supply ramps | 150 ns | 122.1 ns | slow | 73.8 to 122.1 ns | met (schematic) |
| Active supply current, typical | 6 mA | 5.85 mA | typical | 5.85 mA | met (schematic) |
| Power-down current, fast, 85 C, pins toggling | 5 uA | 1.04 uA | fast | 1.04 uA | met (schematic) |
| Wrong decisions of the core alone, +5 and -5 ps, both modes | 0 | 0 | every corner | 0 | met (schematic), layout not drawn |
| Model against transistors | 1 ps | | | | not built |
| Sequencer bench, reset, flow and slack | | | | | not built |

The flip point after a leading strobe and after a lagging one differed by 0.05 to 0.30 ps in the same run, so a
decision does not depend on the one before. The latency from the DQS pin to a settled `lead` was 664 ps (typical),
856 ps (slow) and 569 ps (fast), so `lead` is captured on the next rising edge of `strobe`.

The next table gives the figures of each corner of the same run (ps unless stated).

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Flip point, in-phase | 0.24 | 0.18 | 0.34 |
| Flip point, out-of-phase | 0.23 | 0.23 | -0.46 |
| Offset shift under ripple, in-phase | 0.18 | 0.22 | 0.02 |
| Offset shift under ripple, out-of-phase | 0.55 | 0.90 | 0.11 |
| Power-down release to only correct decisions, +5 and -5 ps (ns) | 6.5, 79.0 | 11.5, 101.5 | 1.5, 61.5 |
| Bias start-up (ns) | 88.1 | 122.1 | 73.8 |
| Timing noise estimate (ps rms) | 1.01 | 1.22 | 0.88 |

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
| Whole detector, all pins toggling | see section 4 | `current` |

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
ngspice has no periodic noise analysis. Every figure comes from the schematic netlists with junction areas and
estimated wire loads; no block is drawn yet.
