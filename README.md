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

RESULTS_TABLE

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
missing. `make blocks` runs the block benches at the three corners for the design notes.

## 3 Files

The following table lists where each part lives.

| Folder | Contents |
|---|---|
| `cells/` | One SPICE subcircuit a file: the leaf blocks, `skew_core` and the top level `measureskew` |
| `benches/` | ngspice decks: the whole-detector benches that the specification's rows name, and `block_*` design benches |
| `signoff/` | The sign-off configuration, the locked limits and the list of open items |
| `tests/` | Known-answer tests of the bench measurements, their stand-in circuits and the planted fault |
| `doc/` | Datasheet, design notes, design review table and design failures |
