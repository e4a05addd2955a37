# measureskew

measureskew is a hard macro for the DDR interface of a processor chip, built on the SKY130 PDK for a 1.62 to 1.98 V
supply and -40 to 85 C. On every rising DQS edge it tells the PHY's training logic whether the selected DQ edge
leads or lags DQS, and it powers down between training runs. A wake-up and vote sequencer in standard cells raises
`ready` 64 strobes after power-down release and reports the majority of `lead` over each window of 32 strobes.

It uses time-to-voltage conversion with no flip-flop in the signal path. Both edges are attenuated, selected and
converted to current-mode logic by matched paths. A difference amplifier subtracts them while both are in
transition, so a few picoseconds of skew become tens of millivolts before a CML latch resolves them. The latch
clock is taken from the DQS path through a replica of the amplifier, so the sampling instant follows the
conversion window over process, supply and temperature. The method follows E. N. Chung, "A Cost Effective ATE
Calibration/Verification Solution", MIT M.Eng. thesis, 2000, sections 4.2 and 4.4.

```
 dq0..dq7 -[attn]x8-[tg_mux8 A]--[lvc A]--[polarity A, flip]--+--[tvc_amp]--[cml_latch]--[cml2cmos]-- lead --+
 sel[2:0] -----------'                                  |     |       ^ clkp/clkn                           |
 dqs --[attn]--[tg_mux8 B, lane 0]--[lvc B]--[polarity B]--+--+--[clock_driver, copy of tvc_amp]            |
 dqs --[strobe: pin stage and clock gate, enable = not pd]-- strobe --------------------------------+      |
 pd ---[bias: beta multiplier, start-up, vref filter]-- ib to every block, vref                      |      |
                                                                         [sequencer, sky130_fd_sc_hd]
                                                                          ready, vote, vote_valid, count
```

## 1 Results

<!-- results: run -->
The figures below come from one run of `.ci/run` on a clean clone of commit `d2c737c` on 2026-12-21, with an empty HOME, on 8 cores (42.4 minutes of wall time, 313 CPU minutes).
<!-- end of results -->
`make test` builds the core's GDS and the synthesised sequencer and runs `signoff run` on both configurations.
`skew_core` is simulated from its extracted layout (capacitance only), the other blocks from their schematics with
junction areas and estimated wire loads, and the sequencer from its synthesised netlist through `d_cosim`. Flip
points are read in periodic steady state, after a warm-up transient (design notes, section 8). The next table gives
each row of the specification with its worst figure over the corners and conditions.

<!-- results: rows -->
| Row | Limit | Worst | Where | Range | Status |
|---|---|---|---|---|---|
| Wrong decisions, all lanes, both modes, 20 ps skew, typical corner | at most 0 | 0 | typical | 0 | met (extracted core) |
| Wrong decisions, all lanes, both modes, 20 ps skew | at most 0 | 0 | typical | 0 | met (extracted core) |
| Wrong decisions at +5 and -5 ps, in-phase and out-of-phase | at most 0 | 0 | typical flip=0 skew_ps=5.0 | 0 | met (extracted core) |
| Systematic skew offset, no trim | at most 3 ps | 1.55 ps | slow flip=1 | 0.386 to 1.55 | met (extracted core) |
| Skew offset sigma under mismatch | at most 4 ps | 7.62 ps | typical flip=0, sigma of 30 samples | 6.69 to 7.62 | missed, on the open items (extracted core) |
| Skew offset sigma under mismatch, stretch goal | at most 2 ps | 7.62 ps | typical flip=0, sigma of 30 samples | 6.69 to 7.62 | missed, stretch (extracted core) |
| Offset shift, 50 mV peak-to-peak supply ripple at 100 MHz | at most 1 ps | 1.15 ps | slow flip=1 ripple_mhz=100 ripple_mvpp=50 | 0.127 to 1.15 | missed, on the open items (extracted core) |
| Timing noise from .noise at mid-transition over input slew (estimate) | at most 0.5 ps rms | 1.32 ps rms | slow | 0.865 to 1.32 | missed, stretch (extracted core) |
| Power-down release to the first of only correct decisions | at most 150 ns | 109.0 ns | slow skew_ps=-5.0 | 39 to 109.0 | met (extracted core) |
| Bias start-up from power-down release and from supply ramps | at most 150 ns | 115.4 ns | slow | 82.7 to 115.4 | met (extracted core) |
| Active supply current | at most 6 mA | 5.93 mA | typical | 5.93 | met (extracted core) |
| Power-down supply current | at most 5 uA | 1.04 uA | fast | 1.04 | met (extracted core) |
| Model against transistors, skew offset | at most 1 ps | 0.182 ps | slow flip=1 | 0.0262 to 0.182 | met (model against extracted core) |
| Sequencer bench failures | at most 0 | 0 | typical | 0 | met (RTL and model) |
| Unknown outputs after reset | at most 0 | 0 | typical | 0 | met (RTL) |
| Routing and DRC violations after the flow | at most 0 | 0 | typical | 0 | met (routed netlist) |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 ns | 0.0593 ns | typical | 0.0593 | met (routed netlist) |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 ns | 0.0906 ns | typical | 0.0906 | met (routed netlist) |
| Wrong decisions of the core alone, fed by its two level converters, at +5 and -5 ps in both modes | at most 0 | 2 | fast flip=1 skew_ps=-5.0 | 0 to 2 | missed, on the open items (extracted core) |
<!-- end of results -->

Both configurations ended SIGNOFF OPEN, and the four planted faults were caught: the layout fault (the gate wires of
one amplifier pair crossed) by LVS, the pin-stage enable slip by `pd_current`, the DQS converter's bias line drawn
wide, which moved the model's DQS delay from 169.7 to 158.3 ps in a patched copy run by hand, by `active_current`, and the sequencer's hold one
strobe short by `logic_bench`. The rows that miss stand on `signoff/pending` with their figures and reasons, which CI
prints after the verdict: the offset sigma, the ripple shift at slow and fast out-of-phase, and the core bench at
fast, out-of-phase, -5 ps, each after three recorded attempts. The list also holds three items that are not rows: an
out-of-phase offset of -4.30 ps at a crossed corner (ff, 1.98 V, 85 C, high RC), the duty-cycle tolerance, which the
extracted core does not hold, and the accurate search runs of `make accuracy`, which have not run through.

Every mismatch sample now has its flip point searched after a lead and after a lag, each test strobe behind its own
history strobe, and all 60 gave a figure. The model agrees with the transistors within 0.18 ps. The function bench
ran the synthesised sequencer beside the transistors at every corner, with `ready` on the 64th strobe and a vote of
32 leads on the 98th, and no wrong decision or sequencer output. The CI run took 42.4 minutes on 8 cores, under the
45 minutes allowed but over the 30 aimed at, and 313 CPU minutes against about 200 aimed at, so it would not finish
on 2 cores within 120 minutes. The mismatch samples (98 CPU minutes) and the function bench with the sequencer
(49) take the most.

### 1.1 Run times

The next table gives the simulation time of each bench in the same run, summed from the first and last file times
of each simulation's folder. Each simulation runs one ngspice thread, but both configurations ran at once, so the
sum comes out a little above the 313 CPU minutes that the whole run took. Faults re-run their row in a copy.

<!-- results: times -->
| Bench | Simulations | Typical (s) | Slow (s) | Fast (s) | Samples (s) | CPU minutes |
|---|---|---|---|---|---|---|
| `core` | 12 | 194 | 223 | 138 |  | 9.3 |
| `current` | 2 | 143 |  | 142 |  | 4.8 |
| `current (fault)` | 2 | 118 |  | 116 |  | 3.9 |
| `flow` | 1 | 233 |  |  |  | 3.9 |
| `function` | 3 | 970 | 958 | 986 |  | 48.6 |
| `logic` | 1 | 1 |  |  |  | 0.0 |
| `logic (fault)` | 1 | 1 |  |  |  | 0.0 |
| `model` | 6 | 552 | 572 | 456 |  | 26.3 |
| `noise` | 3 | 24 | 32 | 21 |  | 1.3 |
| `offset` | 66 | 525 | 827 | 529 | 5895 | 129.6 |
| `polarity` | 12 | 430 | 363 | 296 |  | 18.1 |
| `ripple` | 6 | 651 | 690 | 905 |  | 37.4 |
| `startup` | 3 | 253 | 255 | 249 |  | 12.6 |
| `wakeup` | 6 | 549 | 614 | 641 |  | 30.1 |
| all | 124 | | | | | 325.9 |
<!-- end of results -->

## 2 Use

The project needs the `signoff` command of this machine image, with ngspice, Magic (which draws the core), Icarus
Verilog, Yosys and OpenROAD with the stock flow under `$FLOW_HOME`, and the SKY130 PDK under `$PDK_ROOT`. `signoff`
is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed stands on `signoff/pending`.

The whole detector at the typical corner over a default skew sweep (-20, -5, +5 and +20 ps, in-phase and
out-of-phase), printing each captured decision as lead or lag with its skew and mode:

```
make demo
```

The tests: known-answer tests of the benches' own measurements, then `signoff run` on every configuration in
`signoff/`, then the list of open items:

```
make test
```

Both commands install what they need (pytest from PyPI, or Debian's `python3-pytest` where the system python
refuses pip) and stop with an error where a tool of the machine image is missing. Longer runs are make targets for
the design notes and never run in CI: `make blocks` (the block benches at the three corners), `make crossed` (the
block benches and `polarity` at the four crossed corners of `benches/crossed.toml`), `make lanes` (the function
bench on every lane), `make budget` (the mismatch budget, about an hour) and `make accuracy` (the offset search
with a 2 ps step cap and reltol 1e-5, and three mismatch samples searched to 0.05 ps). `make datasheet RUN="..."`
writes the results and run-time tables of this file and of the datasheet, and the datasheet's plots, from the run
folders that `make test` left, and names that run in the text.

## 3 Files

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file: the leaf blocks, `skew_core` and the top level `measureskew` |
| `layout/` | The Magic script that draws `skew_core` from the kit's device generators (`make gds`), and the script of its picture |
| `rtl/` | The sequencer in SystemVerilog, its self-checking bench around the model, its reset test and the wrapper for `d_cosim` |
| `model/` | The timed real-number model of the detector |
| `flow/` | The sequencer's settings, constraints and script for the stock OpenROAD flow |
| `benches/` | ngspice decks of the whole-detector benches, the flip-point searches (`skew_search.py`), the model bench (`model_bench.py`), the sequencer and flow benches, the operating-point check (`check_op.py`), the core bench, `block_*` design benches, the crossed-corner configuration (`crossed.toml`) and the mismatch budget scripts (`budget/`) |
| `signoff/` | The sign-off configurations of the detector and of the core, the locked limits and the list of open items |
| `tests/` | Known-answer tests of the bench measurements, their stand-in circuits and the planted faults |
| `doc/` | Datasheet, design notes, design review table, design failures, and the scripts of the results tables and plots |
