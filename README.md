# measureskew

measureskew is a hard macro for the DDR interface of a processor chip, built on the SKY130 PDK for a 1.62 to 1.98 V
supply and -40 to 85 C. On every rising DQS edge it tells the PHY's training logic whether the selected DQ edge
leads or lags DQS, and it powers down between training runs.

It uses time-to-voltage conversion with no flip-flop in the signal path. Both edges are attenuated, selected and
converted to current-mode logic by matched paths. A difference amplifier subtracts them while both are in
transition, so a few picoseconds of skew become tens of millivolts before a CML latch resolves them. The latch
clock is taken from the DQS path through a replica of the amplifier, so the sampling instant follows the
conversion window over process, supply and temperature. The method follows E. N. Chung, "A Cost Effective ATE
Calibration/Verification Solution", MIT M.Eng. thesis, 2000, sections 4.2 and 4.4.

```
 dq0..dq7 -[attn]x8-[tg_mux8 A]--[lvc A]--[polarity A, flip]--+--[tvc_amp]--[cml_latch]--[cml2cmos]-- lead
 sel[2:0] -----------'                                  |     |       ^ clkp/clkn
 dqs --[attn]--[tg_mux8 B, lane 0]--[lvc B]--[polarity B]--+--+--[clock_driver, copy of tvc_amp]
 dqs --[strobe: pin stage and clock gate, enable = not pd]-- strobe
 pd ---[bias: beta multiplier, start-up, vref filter]-- ib to every block, vref
```

## 1 Results

Every figure below comes from one run of `.ci/run` (`make test`, which builds the core's GDS and runs `signoff run`
on both configurations) on a clean clone of commit `940beb1` on 2026-12-20, with an empty HOME and the system
python, on 8 cores (31.6 minutes, about 225 CPU minutes, with a crossed-corner run of two low-priority processes
sharing the cores). `skew_core` is simulated from its extracted layout (capacitance only); the other blocks from
their schematics with junction areas and estimated wire loads. The flip points are read in periodic steady state,
after a warm-up transient (design notes, section 8). The run ended SIGNOFF OPEN on both configurations, and both
planted faults were caught. Its circuits are those of commit `41bdb3c`, and every figure repeats that run's.

| Row | Limit | Worst | Where | Range over corners and conditions | Status |
|---|---|---|---|---|---|
| Wrong decisions, lanes 0 and 7, both modes, 20 ps, typical | 0 | 0 | typical | 0 | met (extracted core) |
| Wrong decisions, lanes 0 and 7, both modes, 20 ps | 0 | 0 | every corner | 0 | met (extracted core) |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | every corner | 0 | met (extracted core) |
| Systematic skew offset | 3 ps | 1.54 ps | slow, out-of-phase | 0.39 to 1.54 ps | met (extracted core) |
| Skew offset sigma, 30 samples | 4 ps | 7.43 ps | typical, in-phase | 6.70 to 7.43 ps | missed (extracted core), sample 2 in-phase gave no figure |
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

The offset sigma is that of the printed samples (29 in-phase, because sample 2 failed its search with both
decisions at one skew, and 30 out-of-phase), worked out from the run folder. The ripple row is missed at slow
(1.15 ps) and fast (1.06 ps), out-of-phase, where the schematic core gave 0.90 ps. The core bench misses at the fast
corner, because the converter's output after a falling edge is not the mirror of its output after a rising one. A
converter that met the core bench, with narrow cascodes and a bypassed cascode gate, doubled the offset sigma and
slowed wake-up past its limit, and was withdrawn (design failures, entries 42 to 48). All three rows stand on
`signoff/pending` after three recorded attempts each. In the same run the flip point after a leading strobe and after a lagging one differed by
-0.69 to +0.99 ps (`hysteresis_ps`), and moved by -0.17 to +0.05 ps over 25 ns after the warm-up (`settle_ps`). The
function bench printed a latency from the DQS pin to `lead` of 897 ps (typical), 1149 ps (slow) and 779 ps (fast).
The planted circuit fault (the DQ converter's outputs crossed) was caught by the `polarity` row and the planted
layout fault (the gate wires of one amplifier pair crossed) by LVS. The core measures 12,097 um2 and passes DRC and
LVS. The full lane sweep (`make lanes`), the block benches at the locked corners (`make blocks`), `make accuracy`,
`make budget` and `duty` were not run on the extracted core. The crossed corners were run on these circuits (design
notes, section 9.1.2).

## 2 Use

The project needs the `signoff` command of this machine image, with ngspice, Magic (which draws the core) and the SKY130 PDK under
`$PDK_ROOT`. `signoff` is the project's sign-off: its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`.

The whole detector at the typical corner over a default skew sweep (-20, -5, +5 and +20 ps, in-phase and
out-of-phase), printing the captured decisions (`q1` to `q4`, in volts) and the wrong ones (`errors`):

```
make demo
```

The tests: known-answer tests of the benches' own measurements, then `signoff run` on every configuration in
`signoff/`, then the list of open items:

```
make test
```

Both commands install what they need (pytest from PyPI, or Debian's `python3-pytest` where the system python refuses pip) and stop with an error where a tool of the machine image is
missing. Five longer runs are make targets for the design notes and never run in CI: `make blocks` (the block
benches at the three corners), `make crossed` (the block benches and `polarity` at the four crossed corners of
`benches/crossed.toml`, about 15 minutes on two processes), `make lanes` (the function bench on every lane),
`make budget` (the mismatch budget, about an hour, last run on the schematic core and not since the core was drawn) and `make accuracy` (the offset search with a 2 ps step cap and
reltol 1e-5).

## 3 Files

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file: the leaf blocks, `skew_core` and the top level `measureskew` |
| `layout/` | The Magic script that draws `skew_core` from the kit's device generators (`make gds`), and the script of its picture |
| `benches/` | ngspice decks of the whole-detector benches that the specification's rows name, the flip-point searches (`skew_search.py`), the operating-point check (`check_op.py`), the core bench, `block_*` design benches, the crossed-corner configuration (`crossed.toml`) and the mismatch budget scripts (`budget/`) |
| `signoff/` | The sign-off configurations of the detector and of the core, the locked limits and the list of open items |
| `tests/` | Known-answer tests of the bench measurements, their stand-in circuits and the planted faults |
| `doc/` | Datasheet, design notes, design review table and design failures |
