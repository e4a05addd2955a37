# measureskew datasheet

## 1 Description

measureskew is a picosecond skew detector for the training logic of a DDR PHY, built as a hard macro on the SKY130
PDK for a 1.62 to 1.98 V supply and -40 to 85 C. On every rising DQS edge it decides whether the selected DQ edge
leads or lags DQS and reports the decision on `lead`. It compares the edges by time-to-voltage conversion: both are
attenuated, selected and converted to CML by matched paths, a difference amplifier subtracts them while both are in
transition, and a CML master-slave latch clocked from a replica of that amplifier resolves the difference. There is
no flip-flop in the signal path and no feedback amplifier in the design. A wake-up and vote sequencer in standard
cells counts the strobes after power-down release and reports the majority of `lead` over windows of 32 strobes.

The block diagram is shown below.

```
 dq0..dq7 -[attn]x8-[tg_mux8 A]--[lvc A]--[polarity A, flip]--+--[tvc_amp]--[cml_latch]--[cml2cmos]-- lead --+
 sel[2:0] -----------'                                  |     |       ^ clkp/clkn                           |
 dqs --[attn]--[tg_mux8 B, lane 0]--[lvc B]--[polarity B]--+--+--[clock_driver, copy of tvc_amp]            |
 dqs --[strobe: pin stage and clock gate, enable = not pd]-- strobe --------------------------------+      |
 pd ---[bias: beta multiplier, start-up, vref filter]-- ib to every block, vref                      |      |
                                                                         [sequencer, sky130_fd_sc_hd]
                                                                          ready, vote, vote_valid, count
```

## 2 Pins

The detector `measureskew` (`cells/measureskew.spice`) has the pins below.

| Pin | Direction | Description |
|---|---|---|
| `dq0` .. `dq7` | input | DQ lanes, CMOS levels from 0 to vdda, each loaded by a 100 kohm compensated divider and one pin stage |
| `dqs` | input | DQS reference, loaded like a DQ lane |
| `sel0` .. `sel2` | input | lane select, static CMOS, lane = sel0 + 2 sel1 + 4 sel2 |
| `flip` | input | low for in-phase (rising DQ against rising DQS), high for out-of-phase (falling DQ against rising DQS) |
| `pd` | input | power-down, high turns every current off |
| `lead` | output | decision, CMOS, high when the DQ edge comes before the DQS edge, low in power-down |
| `strobe` | output | CMOS copy of DQS through a glitch-free clock gate, low in power-down |
| `vdda`, `vssa` | supply | 1.62 to 1.98 V |

The sequencer `sequencer` (`rtl/sequencer.sv`, on sky130_fd_sc_hd, supplies `vccd` and `vssd` at the vdda level)
has the pins below.

| Pin | Direction | Width | Description |
|---|---|---|---|
| `strobe` | input | 1 | clock, from the detector's `strobe` |
| `pd` | input | 1 | asynchronous power-down, high clears every register |
| `lead` | input | 1 | decision, from the detector's `lead` |
| `sel` | input | 3 | lane select, as on the detector |
| `flip` | input | 1 | mode, as on the detector |
| `ready` | output | 1 | high from exactly 64 strobe periods after the release of `pd` |
| `vote` | output | 1 | high when `count` is 17 or more |
| `vote_valid` | output | 1 | high for one strobe period when `vote` and `count` update |
| `count` | output | 6 | number of leads in the last window of 32 strobes, 0 to 32 |

## 3 Operating conditions

The detector is specified and verified under the conditions below. The three corners are typical (tt, 1.80 V,
27 C), slow (ss, 1.62 V, -40 C, high resistance and capacitance) and fast (ff, 1.98 V, 85 C, low resistance and
capacitance).

| Condition | Value |
|---|---|
| Supply vdda | 1.62 to 1.98 V |
| Junction temperature | -40 to 85 C |
| DQ and DQS | 400 MHz (2.5 ns period), 300 ps edges (10% to 90%), from 50 ohm, 0 to vdda |
| Loads on `lead` and `strobe` | one sky130_fd_sc_hd flip-flop input each |
| `sel`, `flip` | static during a measurement; see section 5 for a change |
| Supply ripple | 50 mV peak-to-peak at 100 MHz on vdda (section 4) |
| `pd` high after vdda enters its range | at least 1 us (section 8) |

## 4 Electrical characteristics

<!-- results: run -->
The figures below come from one run of `.ci/run` on a clean clone of commit `d2c737c` on 2026-12-21, with an empty HOME, on 8 cores (42.4 minutes of wall time, 313 CPU minutes).
<!-- end of results -->
The supply currents are those of `vdda`; the sequencer's `vccd` current is not included.
The next table gives each figure of the specification over the corners and conditions of its row: the least, the
worst at the typical corner and the greatest. The source says whether it was simulated on the extracted core (the
other blocks from their schematics with junction areas and estimated wire loads), the schematic or the model.

<!-- results: characteristics -->
| Characteristic | Least | Typical | Greatest | Limit | Source |
|---|---|---|---|---|---|
| Wrong decisions, all lanes, both modes, 20 ps skew, typical corner | 0 | 0 | 0 | at most 0 | extracted core |
| Wrong decisions, all lanes, both modes, 20 ps skew | 0 | 0 | 0 | at most 0 | extracted core |
| Wrong decisions at +5 and -5 ps, in-phase and out-of-phase | 0 | 0 | 0 | at most 0 | extracted core |
| Systematic skew offset, no trim | 0.386 | 0.872 | 1.55 | at most 3 ps | extracted core |
| Skew offset sigma under mismatch | 6.69 | 7.62 | 7.62 | at most 4 ps | extracted core |
| Skew offset sigma under mismatch, stretch goal | 6.69 | 7.62 | 7.62 | at most 2 ps (stretch) | extracted core |
| Offset shift, 50 mV peak-to-peak supply ripple at 100 MHz | 0.127 | 0.678 | 1.15 | at most 1 ps | extracted core |
| Timing noise from .noise at mid-transition over input slew (estimate) | 0.865 | 1.07 | 1.32 | at most 0.5 ps rms (stretch) | extracted core |
| Power-down release to the first of only correct decisions | 39 | 84 | 109.0 | at most 150 ns | extracted core |
| Bias start-up from power-down release and from supply ramps | 82.7 | 82.7 | 115.4 | at most 150 ns | extracted core |
| Active supply current | 5.93 | 5.93 | 5.93 | at most 6 mA | extracted core |
| Power-down supply current | 1.04 |  | 1.04 | at most 5 uA | extracted core |
| Model against transistors, skew offset | 0.0262 | 0.0827 | 0.182 | at most 1 ps | model against extracted core |
| Sequencer bench failures | 0 | 0 | 0 | at most 0 | RTL and model |
| Unknown outputs after reset | 0 | 0 | 0 | at most 0 | RTL |
| Routing and DRC violations after the flow | 0 | 0 | 0 | at most 0 | routed netlist |
| Worst setup or hold slack, slow corner, 5% derate | 0.0593 | 0.0593 | 0.0593 | at least 0 ns | routed netlist |
| Worst setup or hold slack, fast corner, 5% derate | 0.0906 | 0.0906 | 0.0906 | at least 0 ns | routed netlist |
| Wrong decisions of the core alone, fed by its two level converters, at +5 and -5 ps in both modes | 0 | 0 | 2 | at most 0 | extracted core |
<!-- end of results -->

The offset is the skew at which the decision flips, with no trim, read in periodic steady state after a warm-up
transient. Timing noise is an estimate from `.noise` at the crossing operating point over the conversion slope,
because ngspice has no periodic noise analysis. Each row's status is given in the README.

The next table gives the figures behind the rows at each corner, from the same run. Where a corner has two runs,
both are given in the order that the figure names.

<!-- results: corners -->
| Figure | Typical | Slow | Fast |
|---|---|---|---|
| Latency, DQS pin to a settled `lead` (ps) | 898.0 | 1159.5 | 777.5 |
| Flip point after a lag, in-phase and out-of-phase (ps) | 0.872, 0.386 | 0.473, 0.545 | 0.987, -0.542 |
| Flip point after a lead, in-phase and out-of-phase (ps) | 0.685, 0.217 | 1.47, 1.55 | 0.313, -1.11 |
| After a lead less after a lag, in-phase and out-of-phase (ps) | -0.188, -0.169 | 0.993, 1.01 | -0.674, -0.57 |
| Move of the flip point over 25 ns after the warm-up, in-phase and out-of-phase (ps) | -0.0688, -0.0287 | -0.0525, 0.0813 | -0.121, -0.0412 |
| Offset shift under ripple, in-phase and out-of-phase (ps) | 0.258, 0.678 | 0.201, 1.15 | 0.127, 1.07 |
| Power-down release to only correct decisions, -5 and +5 ps (ns) | 84, 56.5 | 109.0, 79 | 66.5, 39 |
| Bias start-up (ns) | 82.7 | 115.4 | 88.2 |
| Timing noise estimate (ps rms) | 1.07 | 1.32 | 0.865 |
| Model offset, in-phase and out-of-phase (ps) | 0.855, 0.315 | 1.44, 1.36 | 0.955, -1.17 |
| Transistor offset found by the model bench, in-phase and out-of-phase (ps) | 0.881, 0.398 | 1.49, 1.55 | 0.987, -1.11 |
| Model against transistors, in-phase and out-of-phase (ps) | 0.0262, 0.0827 | 0.0531, 0.182 | 0.032, 0.054 |
<!-- end of results -->

## 5 Timing

A decision is made on each rising DQS edge and appears on `lead` after the latency from the DQS pin given in
section 4. The sequencer takes `lead` on the next rising edge of `strobe` and counts it on the one after.

The next table gives the timing of the detector and the sequencer.

| Parameter | Value | Source |
|---|---|---|
| `pd` falling to the first of only correct decisions | section 4, wake-up row | transistors |
| `strobe` start after `pd` falls | the first rising DQS edge after the enable, which lands 1.19 to 2.34 DQS periods after `pd` falls, always as a whole pulse | `block_strobe`, design notes, section 12.4 |
| `ready` after `pd` falls | exactly 64 strobe periods (160 ns) | sequencer bench |
| Vote window | 32 strobes; the first after release holds the decisions of strobes 63 to 94 | sequencer bench |
| `vote_valid` | high for one period, on strobe 98 after release for the first window, four strobes after the window's last decision | sequencer bench, `function` |
| Lane-change settling, strobes discarded after a change of `sel` or `flip` | 11 | `lane_change`, section 5.1 |
| Latency, DQS pin to a settled `lead` | section 4 | `function` |

The wake-up transient at the slow corner, out-of-phase, at -5 ps is shown below: the supply current as the bias
starts, vref settling, `strobe` starting on a whole pulse and the captured decision.

![Wake-up at the slow corner](wakeup.png)

### 5.1 Lane and mode changes

When `sel` changes, the multiplexer opens every lane gate for about 2.5 ns, sets its nodes to the attenuator mean
(0.175 vdda) and then closes the new lane. The DQ path delay is within 1 ps of its settled value from the 9th strobe
after the change at typical, the 8th at fast and the 11th at slow (`lane_change` on the front end now in the design,
run folder `lane_change`, 2026-12-20, design notes, section 12.3), so the decisions of the first 11 strobes after a
change must be discarded. The sequencer restarts its window on a change of `sel` or `flip` and counts no decision
until 11 strobes have passed, so no vote mixes two lanes. A change of `flip` alone settles within one period. A lane
should not be selected again within about 30 ns of being left.

## 6 Mismatch

Each of 30 seeded mismatch samples at typical has its flip point searched after a lead and after a lag, as in a
nominal run, and the one of larger magnitude is its offset. The next table gives their spread in the run of section
4.

<!-- results: samples -->
| Mode | Samples with a figure | Offset sigma (ps) | Offset, least and greatest (ps) | After a lead less after a lag, least and greatest (ps) |
|---|---|---|---|---|
| in-phase | 30 of 30 | 7.62 | -10.7, 15.1 | -1.31, 0.966 |
| out-of-phase | 30 of 30 | 6.69 | -8.33, 13.3 | -1.46, 0.869 |
<!-- end of results -->

The sigma misses its 4 ps limit, against 2.1 ps in the plan's budget. The design notes (section 7) give the budget
group by group: the largest shares come from the converter's folded-cascode sinks and input pairs, the polarity
quads and the latch pairs of the core. Each sample's figure is the zero of the latch figure interpolated inside a
bracket of 2.1 ps, which lay within 0.5 ps (0.31 ps rms) of a full search on three samples of each mode (design
notes, section 8). The samples of the run of section 4 are shown below.

![Offset samples](offset_samples.png)

## 7 Decision hysteresis

A decision leans slightly toward or against the one before it. The flip point after a leading strobe and after a
lagging strobe differ by the figures of section 4 (about -0.7 to +1.0 ps over the corners) and by those of section 6
over the mismatch samples, and `offset` reports the one of larger magnitude.
On the schematic core the held decision survived a full-scale conversion pulse of either sign from the other pair
of edges with the DQ duty cycle 90 ps away from that of DQS at every corner. On the extracted core the `duty` bench
makes wrong decisions at slow, out-of-phase, +5 ps even at equal duty cycles, where `polarity` at the same corner,
mode and skew is right, and loses decisions at 200 ps at typical and fast (design notes, section 12.2). The cause is
not traced, so no tolerated duty-cycle difference is stated, and the item stands on the open items. The DQ and DQS
duty cycles should be matched as closely as the PHY allows.

## 8 Power-down

With `pd` high every current source is off, `lead` and `strobe` are held low, and the attenuators are open, so the
pins draw no current through them. The pin stages have both their pull-up and pull-down cut, so nothing switches
while the pins toggle. The power-down current is given in section 4, with all nine pins toggling. After `pd` falls
the bias starts (within the start-up row of section 4), the attenuators settle from the pin average to their mean,
and the `strobe` enable lands 1.19 to 2.34 DQS periods later (`block_strobe`, design notes, section 12.4). The first
`strobe` pulse comes on the first rising DQS edge after the enable and is always whole.
`pd` must stay high for at least 1 us after vdda enters its range, because the multiplexers' select rail is filtered
from vdda with a 100 ns time constant and `pd` does not reset it.

## 9 Model

`model/measureskew.sv` is a timed, real-number SystemVerilog model with the pins of the detector (Icarus:
`iverilog -g2012`). `lead` is low in power-down and unknown (X) from the release of `pd` until the wake-up time. On
each rising DQS edge the model takes the skew of the compared DQ edge of the selected lane at its pins, adds the
difference of the DQ and DQS front-end delays and a seeded Gaussian timing noise, and sets `lead` after the latency
when that is below the core's flip point for the mode and the previous decision. Its parameters are listed below;
the defaults are the typical-corner figures of the `model` bench.

| Parameter | Meaning |
|---|---|
| `DQ_RISE_DELAY_PS`, `DQ_FALL_DELAY_PS` | DQ pin to converter output, rising and falling edge |
| `DQS_RISE_DELAY_PS` | DQS pin to converter output, rising edge |
| `CORE_FLIP_IN_PHASE_AFTER_LEAD_PS`, `..._AFTER_LAG_PS` | skew at the converter outputs at which the core flips, in-phase |
| `CORE_FLIP_OUT_PHASE_AFTER_LEAD_PS`, `..._AFTER_LAG_PS` | the same, out-of-phase |
| `NOISE_SIGMA_PS` | timing noise, rms |
| `WAKEUP_NS` | `pd` release to the first valid decision |
| `LATENCY_PS` | DQS pin to a settled `lead` |
| `SEED` | seed of the noise |

The `model` bench runs the blocks that give these figures at each corner, runs the model, runs its own flip-point
search on the transistors, and prints the difference of the two offsets (section 4). The wrong-decision rate
against skew at each corner, from the model with its noise over many strobes, is shown below. A record that long is
beyond what CI can run on transistors.

![Wrong-decision rate against skew](decision_rate.png)

## 10 Sequencer

The sequencer is clocked by `strobe`. `pd` clears it asynchronously, and its release passes two flip-flops, after
which 62 more strobes raise `ready` at exactly 64 strobe periods. It takes `lead` on the strobe after the one that
launched it, counts the leads in each window of 32 strobes, and raises `vote_valid` for one strobe when `count` and
`vote` update, four strobes after the window's last decision. A change of `sel` or `flip` restarts the window after
the lane-change settling of section 5.1 (11 strobes, the parameter `LANE_SETTLE`). Its registers are pipelined so
that at most about three gates lie between flip-flops, because a flip-flop of the PDK takes about 1.3 ns from clock
to output at the slow corner against the 2.5 ns period. It closes timing at a 2.5 ns period at the slow
(ss_n40C_1v60) and fast (ff_n40C_1v95) corners of the PDK's Liberty with a 5% derate, routed through the PDK's stock
OpenROAD flow (`flow/`); its slack and violations are rows of section 4.

## 11 Layout

`skew_core` (both polarity cells, the conversion amplifier, the clock driver and its twin, and the latch) is drawn
by `layout/skew_core.tcl` on the PDK's device generators, with matched groups about a common centroid, the A and B
paths mirrored about one axis, dummies at the row ends, guard rings and every port labelled on metal3. It measures
12,097 um2 and passes DRC (the PDK's KLayout deck and Magic's full rules) and LVS. The picture shows the layout, with
the B path on the right.

![skew_core layout](skew_core_layout.png)

## 12 Open items

The rows that miss their limits are listed, with their figures and reasons, in `signoff/pending`, which CI prints.
The table of section 4 marks them.
