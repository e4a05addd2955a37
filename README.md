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

Every figure below comes from one run of `.ci/run` (`make test`, which runs `signoff run signoff/measureskew.toml`)
on a clean clone on 2026-12-20, 65 minutes on 8 cores, with the circuits of this revision. Every figure is from the
schematic netlists with junction areas and estimated wire loads; no block is drawn yet. That run ended SIGNOFF FAIL
only because `function` and `wakeup` were not yet on `signoff/pending`. With both listed, a second clean-clone run
the same night (57 minutes) gave the same figures and ended SIGNOFF OPEN.

| Row | Limit | Worst | Where | Range over corners and conditions | Status |
|---|---|---|---|---|---|
| Wrong decisions, all lanes, both modes, 20 ps, typical | 0 | 0 | typical | 0 | met (schematic) |
| Wrong decisions, all lanes, both modes, 20 ps | 0 | 1 | slow | 0 to 1 | missed (schematic) |
| Wrong decisions at +5 and -5 ps, both modes | 0 | 0 | every corner | 0 | met (schematic) |
| Systematic skew offset | 3 ps | 2.17 ps | slow, out-of-phase | 0.32 to 2.17 ps | met (schematic) |
| Skew offset sigma, 30 samples | 4 ps | 12.3 ps | typical, out-of-phase | 11.6 to 12.3 ps | missed (schematic) |
| Skew offset sigma, stretch | 2 ps | 12.3 ps | typical, out-of-phase | 11.6 to 12.3 ps | missed (stretch) |
| Offset shift, 50 mV at 100 MHz on vdda | 1 ps | 2.98 ps | slow, out-of-phase | 0.77 to 2.98 ps | missed (schematic) |
| Timing noise, estimate from .noise | 0.5 ps rms | 1.86 ps rms | slow | 1.38 to 1.86 ps rms | missed (stretch) |
| Power-down release to only correct decisions | 150 ns | 159 ns | slow, -5 ps | 26 to 159 ns | missed (schematic) |
| Bias start-up, release and supply ramps | 150 ns | 123.5 ns | slow | 75.9 to 123.5 ns | met (schematic) |
| Active supply current, typical | 6 mA | 5.01 mA | typical | 5.01 mA | met (schematic) |
| Power-down current, fast, 85 C, pins toggling | 5 uA | 0.99 uA | fast | 0.99 uA | met (schematic) |
| Model against transistors | 1 ps | | | | not built |
| Sequencer bench, reset, flow and slack | | | | | not built |

The function bench printed a latency from the DQS pin to `lead` of 575 ps (typical), 766 ps (slow) and 459 ps
(fast) in the same run. The planted fault (the DQS inputs of the conversion amplifier swapped) was caught by the
`polarity` row.

## 2 Use

The project needs the `signoff` command of this machine image, with ngspice and the SKY130 PDK under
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

Both commands install what they need (pytest from PyPI) and stop with an error where a tool of the machine image is
missing. Four longer runs are make targets for the design notes and never run in CI: `make blocks` (the block
benches at the three corners), `make lanes` (the function bench on every lane), `make budget` (the mismatch budget,
about an hour) and `make accuracy` (the offset search with a 2 ps step cap and reltol 1e-5).

## 3 Files

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file: the leaf blocks, `skew_core` and the top level `measureskew` |
| `benches/` | ngspice decks of the whole-detector benches that the specification's rows name, the flip-point searches (`skew_search.py`), the operating-point check (`check_op.py`), the core bench, `block_*` design benches and the mismatch budget scripts (`budget/`) |
| `signoff/` | The sign-off configurations of the detector and of the core, the locked limits and the list of open items |
| `tests/` | Known-answer tests of the bench measurements, their stand-in circuits and the planted fault |
| `doc/` | Datasheet, design notes, design review table and design failures |
