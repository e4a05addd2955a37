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
<!-- end of results -->
`make test` builds the core's GDS and the synthesised sequencer and runs `signoff run` on both configurations.
`skew_core` is simulated from its extracted layout (capacitance only), the other blocks from their schematics with
junction areas and estimated wire loads, and the sequencer from its synthesised netlist through `d_cosim`. Flip
points are read in periodic steady state, after a warm-up transient (design notes, section 8). The next table gives
each row of the specification with its worst figure over the corners and conditions.

<!-- results: rows -->
<!-- end of results -->

The rows that miss stand on `signoff/pending` with their figures and reasons, which CI prints after the verdict.

### 1.1 Run times

The next table gives the simulation time of each bench in the same run, summed from the first and last file times
of each simulation's folder. Each simulation runs one ngspice thread, so the sum is its CPU time to within the
scripts' own share. Faults re-run their row in a copy.

<!-- results: times -->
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
