# measureskew design failures

Each entry gives what failed, its cause and the fix. Figures name the bench and corner that made them.

## 1 Multiplexer gates followed the signal

The multiplexer's NMOS gates were first driven by minimum inverters, so each gate followed the channel for about
100 ps and remembered the previous level. The front end showed 5 ps (typical) and 11 ps (slow) of rise against
fall on `block_lvc`. Strong gate drivers (PMOS 4 um, NMOS 2 um) brought it to about 1.5 ps at the slow corner.

## 2 DQ and DQS multiplexer paths 2 ps apart

The lane 7 pass gate was driven straight from the `sel2` pin, while the replica's lane 0 gate came from an inner
inverter. Both polarities of `sel2` are now buffered inside `tg_mux8`, and `block_lvc` shows the paths matched to
0.01 ps at every corner.

## 3 Converter tail current fell at the slow corner

A plain diode mirror ran at 1.28 V against the tail's 0.3 V, so the `lvc` tail gave 123 uA instead of 190 uA at
the slow corner. The tail reference is now stacked on a replica of one pair device.

## 4 Polarity mode gates driven unequally

The first `polarity` cell drove one mode gate from the `flip` pin and the other through an inner inverter, so in
out-of-phase mode the two polarity cells saw different gate drivers. The latch input imbalance grew from 1 mV to
4.4 mV (about 1.5 ps) on `block_core` at typical. Both gates now come from two equal inner inverters.

## 5 Conversion limited by the amplifier output node

The first `tvc_amp` had 20 um pairs and 200 uA tails and gave 3.3 mV/ps at the latch input at typical, with the
clock 45 ps after the pulse peak. Each pair switches its current a few ps after the other, so the output height is
set by tail current over node capacitance. Smaller pairs (10 um) with 240 uA tails and a faster clock driver load
gave 6.6 mV/ps and a clock within 10 ps of the peak (`block_core`, three corners).

## 6 Latch headroom at the slow corner

The `tvc_amp` output sits at 1.13 V at the slow corner, too low to stack a data pair, a clock pair and a tail. The
master's input pair now has its own tail and the clock steers a second tail into the cross-coupled pair.

## 7 Latch hysteresis from slave kickback

The slave input pair kicked the master outputs when it turned on, giving 8.5 mV of hysteresis. A smaller slave
pair cut it to 3.1 mV, and the larger slave load now used brings it to 5.8 mV (`block_latch`, three corners).

## 8 CML to CMOS conversion at 1.62 V and -40 C

A pair on the latch output has its source near 0.8 V at the slow corner, above the 0.6 V where a PMOS diode load
sits, so the first converter with a mirror load stuck. A resistor-load version fed a PMOS pair whose gate drive was
barely above threshold, so `lead` took 1.8 to 2.4 ns at the slow corner. A pseudo-differential pair with a mirror
load, tried next, was decided by the PMOS mirror's strength and not by the input when its NMOS devices went into
triode, and held `lead` low at the slow corner in the whole detector. The converter is now a resistor-load stage
that drops the common mode by 0.5 V into a pair with a mirror load, then two inverters. `block_latch` shows
clock to `lead` of 357 ps (slow) and 334 ps (fast).

## 9 Bias start-up stuck at the slow corner

The first start-up device joined the PMOS and NMOS gate nodes of the beta multiplier, which held a stable 1.7 uA
state at the slow corner. A PMOS that pushes current into the NMOS gate node, released by NOR(sense, pd), removed
the false state at all three corners (`block_bias`).

## 10 vref jump at power-down release

The bottom switch of the 10 kohm divider closed 1.5 ns after the top one, so the tap jumped 10 mV and took 30 ns
to recover. The PMOS gate now takes `pd` directly and a stronger inverter drives the NMOS, with both switches sized
in the divider ratio.

## 11 Pin stage current in power-down

With the power-down switches at the rails, the node between the two NMOS devices of `pin_stage` was charged by a
device below threshold and drew a fading current while the pin toggled (0.39 uA at the slow corner). The switches
now sit next to the output, so every inner node swings to a rail.

## 12 Benches that started off their steady state

Benches started from an operating point with the pins low, so any compensation error of the attenuators decayed
with a time constant near 8 ns through the first strobes. The out-of-phase offset at typical read -10.8 ps on
`offset` from this alone. Each pin now starts at vdd/2 and takes a half step before its first full edge.

## 13 Lane change disturbs the attenuator

When `sel` moves to a lane with the opposite data, the multiplexer nodes share their charge with the newly
selected attenuator, whose output then recovers with its own time constant. The DQ path was 80 ps early on the
first strobe after the change and still 40 ps early 5 ns later (a direct run of the function bench at typical).
The function bench now lets each newly selected lane settle for 8 strobes, and the datasheet gives that time.

## 14 Out-of-phase offset of the converter over corners

With one shared-source PMOS pair and a capacitor from the input to its common source, the out-of-phase flip
point on `offset` was -4.1 ps (typical), -13.6 ps (slow) and -0.8 ps (fast). The capacitor value that nulls it at
typical does not null it at slow, and above about 70 fF the typical figure jumped to -10 ps. A degenerated pair
with split tails and no capacitor gave +3.7, +10.4 and +2.7 ps, the opposite sign and the opposite trend. The
converter now holds both pairs on the same folding nodes, one third shared-source with 20 fF and two thirds
degenerated, and `offset` reads -1.10, -2.17 and +0.32 ps out-of-phase (-0.90, +1.05, -0.66 ps in-phase).

## 15 Supply ripple reached the attenuator output

With 50 mV peak-to-peak at 100 MHz on vdda the out-of-phase flip point moved by 3 ps or more on `ripple` at
typical. Probing crossing times along the path showed the shift already at the attenuator output. Three paths
carried the ripple there: the multiplexer's NMOS gates, driven from vdda, couple through their gate capacitance;
the converter's input devices, with their wells on vdda, couple through gate-to-well capacitance when off, which
differs between a high and a low input; and the bias lines carry the ripple of their source mirrors into the
converter tails, which couples through the input pair. The multiplexer now runs its gates from an RC-filtered rail,
the converter's input devices sit in wells tied to their sources, and the converter's mirror gates take the bias
line through 10 kohm and 1 pF. At one ripple phase the shift at the amplifier input went from 6.5 ps to 0.6 ps.

## 16 Ripple bench started vref off its mean

The operating point of the ripple bench saw the supply at its ripple phase, so vref started up to 4 mV off its
mean and its filter took far longer than the run to recover. Both filter nodes now start at 0.175 vdd with `.ic`.

## 17 Converter output stage drew current in power-down

`cml2cmos` drew 172 uA in power-down on `current` at typical. Its power-down inverter had been left out when the
stage was redrawn, so its enable net floated at mid-rail, and clamping the comparator output low opened a path from
vdda through the mirror diode and both comparator devices. The inverter is back, and the output is now gated by
a NAND with the comparator output left floating in power-down, which brings the cell to 31 pA.

## 18 Lane change still settling at the slow corner

On the clean-clone run of 2026-12-20 the function bench made one wrong decision at the slow corner: lane 7 at
+20 ps, on the first read 22.5 ns after the change from lane 6. The attenuator disturbance of entry 13 decays more
slowly there. No fix has been made yet. The row stands open, and the datasheet tells the PHY to discard the first
vote after a lane change.

## 19 Out-of-phase wake-up at the slow corner

On the same run, at the slow corner with -5 ps out-of-phase, no decision was right through 155 ns after release.
A direct run of that bench showed the latch output weak until about 80 ns, then vref stepping by 2.2 mV as the
circuit came fully up and recovering over about 50 ns, which moves the out-of-phase flip point past 5 ps. The cause
of the late turn-on has not been found yet. Every other corner and skew was valid within 89 ns.

## 20 Offset sigma three times its limit

The 30-sample mismatch run at typical gave a skew offset sigma of 12.3 ps out-of-phase and 11.6 ps in-phase,
against 4 ps. The plan's budget assumed 2.1 ps. The converter input pairs are 1.2 and 2.4 um2 at L = 0.15 um, and
the input slope at the pair is only 1.7 mV/ps, so a few mV of pair offset is several ps. No fix has been tried yet.
Larger pairs will need the out-of-phase balance of entry 14 set again.

## 21 Ripple attempts

The ripple row is open after two recorded attempts. The first design moved the out-of-phase flip point by 3 ps or
more at typical (the edge of the search window). The changes of entries 15 and 16 brought typical to 1.34 ps
out-of-phase, but the clean-clone run still shows 0.77 to 2.98 ps over corners and modes, the worst at the slow
corner out-of-phase, and 1.76 ps at typical in-phase. The remaining paths have not been traced.

## 22 Searches that printed their own window edge

The ripple search looked within 3 ps of the quiet flip point, and the wake-up walk started from an assumed valid
time at the end of the run. At the slow corner both printed the edge of their window as the figure: 2.98 ps is
3 ps less one step, and 158.95 ns is the end of the run less the release, which meant that the last decision read
was wrong. The offset search looked 25 ps either side while mismatch spread the samples with a sigma near 12 ps.
The searches now run in `skew_search.py`, within 50 ps of zero, and a search that reaches its window edge still
on one side prints a figure ten times the window (500 ps) with a line saying why. The wake-up walk prints 10000 ns
and says why when the last decision of the run is wrong. Known-answer tests cover both.

## 23 Runs with a failed operating point were counted

A ripple search widened to 10 ps at the slow corner, out-of-phase, reported 8.9 ps. In 16 of its 74 runs both gmin
and source stepping had failed, exactly the runs at 90 and 270 degrees, so the transient started from an unsolved
state and its decisions were numerical noise. Every deck bench now runs `check_op.py` after each run, which voids
a run whose log shows a failed operating point, and the search benches check each of their own runs the same way.
The ripple no longer reaches the operating point at all: the supply source starts at vdd and fades the ripple in
over 2 ns from 0.5 ns, so the operating point is solved at vdd.

## 24 A bias that never started read as settled

`startup` reported the last time that the supply current or vref left its final band. A bias that never starts has
no such crossing and read 0 ns, which met the row. The bench now first holds each run's end state to the bands of
a running bias (supply current from 1.5 to 12 mA with the pins quiet, vref within 5 mV of 0.175 vdd, `bias_ok`
high) and prints 10000 ns with a line saying which band was missed. A known-answer case with a dead bias fails.

## 25 A transient for every step of the offset search

The offset bench ran a 9 ns transient for each of the ten steps of a binary search, and the ripple bench ran 66
such transients at each corner and mode, so the mismatch samples and the ripple searches took 68% of the 488 CPU
minutes of the last clean-clone run. The searches now read a continuous figure that carries the sign of the
decision: the latch master difference once the latch clock has reached 95% of its high level. A secant step finds
a bracket and regula falsi (Illinois variant) closes it to 0.05 ps, so a flip point takes four to six transients.
Each transient holds a history strobe before every test strobe, so two flip points (after a lagging and after a
leading strobe) come from one transient, and the two test strobes of a ripple transient sit 180 degrees apart on a
100 MHz ripple. A mismatch sample takes two trial skews a transient and ends once they bracket the flip point
within 2.1 ps, where the figure is linear and the zero is interpolated.

## 26 The offset was read before the attenuators had settled

Every search so far read its strobe within 5 ns of the operating point. The attenuator answers the first half
step of its pin with a tail of about 4 mV that decays over about 10 ns when the step is downward and hardly at all
when it is upward. In-phase both pins step down and the tails cancel; out-of-phase the DQ pin steps up and the
DQS pin down, so the DQS crossing sits late until the tail has gone. A transient of eight strobe pairs at one skew
(slow corner, out-of-phase) showed the latch figure still moving 25 mV, about 2.7 ps, over 40 ns. Read in steady
state, the out-of-phase offset is -5.43 ps at the slow corner and -2.40 ps at typical (`offset`, 2026-12-20, the
circuits of the last landing), against the -2.22 and -1.10 ps read before, so the converter balance of entry 14
was set against a transient. Each search now starts from the state that a warm-up transient of 20 strobes (10 for
the ripple bench, whose quiet and rippled searches warm up alike) writes with `wrnodev`, and the offset bench prints
`settle_ps`, how far the flip point still moves over the next 25 ns (-0.07 ps in both runs above).

## 27 Latch memory came from the slave's Miller kickback

Entry 7 put the hysteresis on the slave's kickback and cut it with a smaller slave pair, which left 5.8 mV. Driving
the slave inputs from ideal buffers in a copy of `block_latch` took it from 5.6 to 0.2 mV, so the cause is the slave
itself: when it follows a new decision, its output swing couples back through the gate-drain overlap of its input
pair and pulls the master towards the old decision while the master is still deciding. Two off 2 um devices, source
and drain tied to the opposite slave output, cancel that overlap at every corner (4 um over-cancels). `block_latch`
now shows 0.11 mV at the three corners, and the whole-detector `offset` shows a band of 0.3 ps or less.

## 28 A full-scale pulse on the other pair of edges overturned the held decision

The master input pair is never switched off, and with a 160 uA regeneration tail a full-scale conversion pulse of
the other sign overturned the held state while the clock was high: 44 of 88 decisions lost in the hold test of
`block_latch` at typical, and 4 of 4 in `duty` at +90 ps, typical, in-phase, -5 ps. The regeneration tail is now
320 uA, four times the input tail (200 uA still lost decisions at the fast corner), and the slave clock pair is
unequal (4 um on `clkp`, 10 um on `clkn`), so the slave closes before the master lets go on the falling clock. No
decision is lost in the hold test at any corner, and `duty` is clean for a DQ duty-cycle error within 90 ps.

## 29 The lane change is now precharged

Entries 13 and 18 left the lane change to a longer wait. The multiplexer now opens every lane gate when `sel` moves,
sets its nodes to 0.175 vdda from a divider switched on only for the sequence, and then closes the new lane, so the
newly selected attenuator starts near its settled level whatever the data. A 9 um output dummy returns the lane
gate's channel charge as the lane closes. On `lane_change` the DQ delay is within 1 ps of its settled value by the
eighth strobe after the change at every corner (7 typical, 7 slow, 6 fast), against -129 ps on the first strobe and
-7.9 ps on the twelfth before (typical). The function bench waits those eight strobes.

## 30 The gate rail dipped after a lane change

A newly closed lane gate and the timing logic took about 100 fC from the RC-filtered gate rail, which stayed 40 to
80 mV low for the 100 ns of its filter and made the new lane several ps slow (development runs of `lane_change` at
typical). The timing logic now runs from vdda, and a 40 um PMOS ties the rail to vdda from the start of the
sequence until about 1 ns after the lane closes.

## 31 Lane-change error depends on the level of the new lane

After the precharge, the error left depends on whether the new lane is high or low when it closes: about 7 ps
apart at typical, halved by closing right after the precharge and centred to +-2.7 ps by the size of the output
dummy (`lane_change`, typical). The cause has not been traced, and it sets the eight strobes of entry 29.

## 32 A DQ duty-cycle error moves the compared edge

`duty` shows the compared edge at the converter outputs moving by 1.2 ps (slow), 1.6 ps (typical) and 2.2 ps (fast)
for every 100 ps that the other DQ edge moves. It comes from the front end ahead of the latch, because every wrong
decision of `duty` has a latch input of the wrong sign at the clock edge. The detector holds at every corner for a
DQ duty cycle within 90 ps (3.6% at 400 MHz) of that of DQS, and the datasheet states that. This is not fixed.

## 33 An operating point with the pins at vdd/2 failed

With the converter's degeneration resistor 50% longer, the operating point of the whole detector with every pin at
vdd/2 failed in gmin and source stepping, and ngspice went on from its transient fallback (`offset` at the slow
corner, caught by the search's own log check). The pin stages and CMOS gates sit at their switching points there.
Every simulation now runs with `rshunt=1e12`, with which the same operating point solves in dynamic gmin stepping,
and the search warm-up starts with the pins at their low level and the latch outputs pointed at one decision. The
first clean-clone run of the integrated design still voided two `polarity` runs at the slow corner, out-of-phase,
where source stepping failed too (`check_op.py`). `polarity` now starts with every pin at its low level and the latch
pointed at one decision, and reads its four strobes from 27.5 ns on, after the attenuator tail of entry 26.

## 34 Converter balance set again in steady state

With the converter resized for matching, its 25 fF capacitor from the input to the shared source had been set on
the bench of entry 26's transient. In steady state the out-of-phase flip point was -2.09, -4.11 and -1.34 ps
(typical, slow, fast; `offset`, 2026-12-20). The same runs with 18 fF gave -0.38, -0.74 and -0.65 ps, and with
14 fF +0.82, +1.42 and -0.23 ps, so the capacitor is now 16 fF, between them.

## 35 Core layout routed through a side spine

The first `skew_core` layout took every net that spans rows to a vertical trunk in a spine beside the rows, in
order of name. The extracted wiring was 49 fF on `dp` against 44 fF on `dn`, and 38.7 fF on `pan` against 30.4 fF
on `pbn`, so the core decided `lead` low at both +5 and -5 ps in both modes (`core`, typical). Each trunk now sits
at the centre of its own stubs, a net of the B path takes the mirror image of its A twin, the two halves of each
differential net sit either side of the axis, and the amplifier loads are turned so that their outputs meet the
latch row. A net of the B path also shares the track level of its A twin, and the two halves of a differential net
get tracks of one length. The wiring is now 19.0 fF against 18.3 fF on `dp` and `dn`, 25.2 fF against 24.7 fF on
`pan` and `pbn`, and `core` decides correctly at the three corners on the extracted core.

## 36 Out-of-phase offset at fast process with high RC

At ff, 1.98 V, 85 C with res and cap high (`ff_hot_high`, a crossing that the specification's ranges allow and the
locked corners leave out), the out-of-phase flip point is -3.46 ps against the specification's 3 ps (`offset`,
2026-12-20, commit `3f1da3c`). The fast corner differs from it only in res and cap (low) and gives -0.46 ps.
`polarity` still decides +5 and -5 ps correctly there. The converter's 16 fF balance capacitor of entry 34 is a
small MIM square, 15.0 fF at cap low and 21.4 fF at cap high, while the pair capacitances that it balances do not
follow the MIM corner. Held at its cap-low value, the flip point is -1.86 ps, and with the attenuator capacitors
held too, -1.23 ps. The rest comes with res high, most likely through the lower bias current. The proposed fix is a
balance capacitor that follows the pair devices (a pfet_01v8 gate) or whose value moves only with the MIM area term,
set again on `offset` out-of-phase at slow, fast and `ff_hot_high`. It is not fixed (measureskew design notes,
section 9.3). With the extracted core and the 23 fF capacitor of entry 41 the flip point there is -4.81 ps
out-of-phase and 0.96 ps in-phase (`offset` from `benches/crossed.toml`, run folder `main_xhh`, 2026-12-20), and the
case stands on the list of open items.

## 37 Slave outputs coupled to the master on one side in the core layout

On the extracted core the flip point after a leading strobe and after a lagging one differed by -1.27 ps
(`block_core`, typical, the routing of entry 35), in the sense that repeats the previous decision, against -0.05 ps
on the schematic (`block_core`, typical, `--schematic`). The trunks of `qp` and `qn` ran 0.5 um beside those of the
master nodes for about 38 um, and their tracks shared channel parts with them, so each master node coupled mostly
to the slave output that follows it: 3.96 fF from `l_mp` to `qp` against 0.32 fF to `qn`, and 3.55 fF from `l_mn`
to `qn` against 1.88 fF to `qp`. That adds 5.3 fF of positive feedback to the balance that the neutralising
devices of entry 27 set. The latch inputs were uneven too (4.06 against 2.43 fF from the amplifier's B tail, 2.16
against 1.22 fF from `ib7`).

The layout now gives the latch inputs, the master nodes and the slave outputs a band of their own in every channel
part, fenced by vssa tracks. The master and input trunks have a vssa guard column on both sides, and the slave
output and latch bias trunks keep clear of them. The amplifier pairs are interleaved about a middle dummy, so that
each output strip borders each tail equally often, and dummies split the groups of the slave row. The coupling
after the change is listed below (extracted core, commit 136790f).

| Pair                  | Before (fF) | After (fF)  |
|-----------------------|-------------|-------------|
| `l_mp` to `qp`/`qn`   | 3.96 / 0.32 | 0.51 / 0.33 |
| `l_mn` to `qn`/`qp`   | 3.55 / 1.88 | 0.39 / 0.50 |
| B tail to `dn`/`dp`   | 4.06 / 2.43 | 3.14 / 3.06 |
| A tail to `dn`/`dp`   | 2.88 / 2.97 | 2.42 / 2.39 |
| `ib7` to `dp`/`dn`    | 2.16 / 1.22 | 0.44 / 0.41 |
| `clkn`/`clkp` to `qn` | 0.89 / 0.14 | 0.18 / 0.19 |

DRC and LVS pass. `block_core` now shows +0.94 ps (4.1 mV) at typical, +1.27 ps (5.7 mV) at the slow corner and
+0.75 ps (3.2 mV) at the fast corner, in the sense that reverses the previous decision, with no decision error at
any of them. This is not fixed. With the slave coupling in balance, the extracted core still
differs from the schematic by about 1 ps, and the runs so far give about 0.4 ps for every fF of positive feedback
left between slave and master (+0.75 ps with 0.40 fF, +0.94 ps with 0.06 fF). The conversion slope is 4.4 mV/ps
on the extracted core against 7.3 mV/ps on the schematic, so every input-referred millivolt weighs 1.6 times as
much in picoseconds. The remaining cause has not been traced.

## 38 Offset sigma, third attempt

The clean-clone run of commit `8b52e7c` gave 7.95 ps in-phase and 7.20 ps out-of-phase against 4 ps. The budget of
the design notes (section 7) put more than half of it after the converter, which had a gain near 1. Converter loads
of 2 kohm doubled that gain, so the stages after it saw 1.9 mV/ps instead of 1.1 mV/ps (`block_lvc`, typical), but
the in-phase sigma stayed at 7.99 ps, and one sample gave no figure because the search read both decisions at one
skew. Re-running three samples with the mismatch switched off cell by cell showed why: the converter is the largest
single cell, and the core's share comes from its own dynamics (the latch alone gave 7.2 ps in one sample), which the
converter's gain does not divide. The loads went back to 1 kohm, the converter pairs were made twice as wide at the
same currents, the converter bias outputs ten times the area, the attenuator's C2 smaller for the added input
capacitance, and the balance capacitor 17 fF. The sigma is now 6.50 ps in-phase and 6.06 ps out-of-phase (30 samples
each at typical), the systematic offset 0.68 ps at worst, and the row is still missed. Meeting it needs the core's
matching improved, which these blocks cannot do. The design notes (section 7.5) give each step
with its run.

## 39 Polarity source nodes coupled to one output in the core layout

On the extracted core the out-of-phase flip point of the detector moved by about +1.5 ps against the schematic,
while the in-phase one hardly moved. Above the quad row of each polarity cell, the track of the crossed source node
`sx` ran beside the `pan` track for about 14 um, so `sx` coupled 5.20 fF to `pan` against 3.94 fF to `pap` (5.21
against 3.94 fF in polarity B, extracted core, commit 7827b7c). The source node follows the input during each
transition, and the crossed half carries the tail current only out-of-phase, so the imbalance puts a differential
error on the polarity output in that mode alone. The trunk of the direct source node `sd` ran over the middle of
the quad row, between the two units of `xmq4`, whose gates are both on `an`, and coupled 0.93 fF to `an` against
0.73 fF to `ap`.

The source nodes and tails of the polarity cells now have a band of their own in every channel part, fenced from
the other nets by the vssa track. Each source trunk sits over a gap between a unit gated by `ap` and one gated by
`an` (`sd` between `xmq3` and `xmq4` on the outer side, `sx` over the mirror-image gap), and the input trunks
start at the outer ends of their tracks. Polarity B stays the mirror image of polarity A, and the area is
unchanged. The coupling before and after the change is listed below (extracted core, commits 7827b7c and
91fb1ee).

| Pair                          | Before (fF)   | After (fF)    |
|-------------------------------|---------------|---------------|
| A `sx` to `pan`/`pap`         | 5.20 / 3.94   | 3.94 / 3.96   |
| A `sd` to `pan`/`pap`         | 3.76 / 3.74   | 3.77 / 3.75   |
| B `sx` to `pbn`/`pbp`         | 5.21 / 3.94   | 3.95 / 3.96   |
| B `sd` to `pbn`/`pbp`         | 3.76 / 3.74   | 3.77 / 3.75   |
| A `sd` to `an`/`ap`           | 0.93 / 0.73   | 0.82 / 0.78   |
| A `sx` to `an`/`ap`           | 0.76 / 0.79   | 0.83 / 0.75   |
| B `sd` to `bn`/`bp`           | 0.93 / 0.72   | 0.82 / 0.77   |
| B `sx` to `bn`/`bp`           | 0.76 / 0.79   | 0.82 / 0.75   |
| `pan`/`pap`, total            | 27.95 / 28.40 | 28.14 / 28.26 |
| `pbn`/`pbp`, total            | 27.80 / 28.58 | 27.99 / 28.44 |

The latch pairs of entry 37 are unchanged to 0.01 fF. On commit 91fb1ee DRC and LVS pass, `core` decides correctly
at +5 and -5 ps in both modes at the three corners, and the planted fault is still caught by LVS. `block_core` at
typical gives +0.94 ps of hysteresis, as before the change.

The change moves the out-of-phase flip point far less than the imbalance suggested. The whole-detector `offset`
at typical, out-of-phase and without mismatch samples, gives 1.63 ps before the change (commit 7827b7c) and
1.49 ps after it (commit 91fb1ee), against 0.17 ps on the schematic. Most of the out-of-phase shift of the
extracted core therefore has another cause, which has not been traced.

## 40 A narrower neutraliser raises the core hysteresis

The hysteresis of entry 37 is in the sense that reverses the previous decision, which would point to neutralising
devices that over-cancel on the extracted core. Narrower ones make it worse. The next table gives `block_core` at
typical on the extracted core of commit 91fb1ee for each width of `xnu1` and `xnu2` (drawn and schematic alike).
Every run made no decision error.

| Width (um) | After a lagging strobe (ps) | After a leading strobe (ps) | `hysteresis_ps` |
|------------|-----------------------------|-----------------------------|-----------------|
| 1          | +0.12                       | +1.43                       | +1.31           |
| 1.5        | +0.21                       | +1.34                       | +1.13           |
| 2          | +0.30                       | +1.24                       | +0.94           |
| 3          | +0.49                       | +1.05                       | +0.56           |
| 4          | +0.63                       | +0.87                       | +0.23           |

The hysteresis falls by about 0.36 ps for every micrometre of width. At 4 um the extracted core meets 0.3 ps at
typical, but the schematic core then shows -1.08 ps (`block_core`, typical, `--schematic`) against -0.05 ps at
2 um, the over-cancellation that entry 27 found on `block_latch`. Even then the extracted core gives +0.61 ps at
the slow corner (-0.09 ps at the fast corner, no decision error at either). The devices stay at 2 um. The
reversing hysteresis of the extracted core comes from something that the neutraliser only offsets, and it is not
fixed.

## 41 The search read the decision before the slave held it

On the extracted core, the slow corner's flip point after a leading strobe and after a lagging one differed by about
3 ps in both modes (`offset`, 2026-12-20, neutralising devices of 2 um), and the latch master figure disagreed with
the decision over 4 to 10 mV. Widening the neutralising devices to 8 um turned typical and fast the other way
(-1.0 and -1.6 ps) and left the slow corner at +3.1 ps. The search read the slave output 0.5 ns after the latch clock
crossed, while the slave was still transparent. At the slow corner its input pair, a third of its clock current,
had not yet overturned the held state by then, so the figure read was the previous decision more often than the one
that the slave holds once the clock falls, which is the one that reaches `lead`. Read 1.6 ns after the crossing,
with the slave holding, the same netlist gave no memory at the slow corner. The searches now read there and end
2.2 ns after the last DQS edge. The neutralising devices were then set to 4 um, where `block_core` showed +0.23 ps
at typical, and the converter's balance capacitor to a 3.25 um square (23 fF at typical), against the +1.6 to +3 ps
by which the extracted core moved the out-of-phase balance. `offset` then gave 0.06 to 1.47 ps over the three
corners and both modes, with the two histories 0.19 ps apart at typical, 0.69 ps at fast and 1.0 ps at slow
(run folder `main_off8`, commit of this entry).

## 42 Supply ripple moves the extracted core's flip point more

On the schematic core the largest shift of the flip point under 50 mV of ripple at 100 MHz was 0.90 ps, at the slow
corner out-of-phase (clean-clone run of `8b52e7c`). The clean-clone run of the extracted core (commit `0b8ff82`,
2026-12-20) gave 1.29 ps there, at 270 degrees, against 1 ps, with the five other cases between 0.13 and 0.72 ps.
The converter's balance capacitor moves the out-of-phase flip point, so the same bench was run with 21 and 22 fF:
1.22 and 1.15 ps (`ripple`, slow, out-of-phase, run folders `rip21` and `rip22`). The capacitor is now 22 fF, which
also keeps `offset` at 1.54 ps or less at slow and fast out-of-phase (`off22`). The ripple row is missed on the
extracted core and stands on the list of open items with its best figure. Its cause in the drawn core was not traced.

## 43 The core bench drives the converters from 50 ohm

The `core` bench feeds both level converters straight from 50 ohm sources at the attenuated level, without the
attenuators and multiplexers that feed them in the detector. The converter's out-of-phase balance (its capacitor
from the input to the common source, entry 34) is set for that front end, and with a 50 ohm source it moves the
bench's flip point by about 10 ps over the corners. With the capacitor at 23 fF, 4 of 4 decisions at -5 ps
out-of-phase were wrong at the fast corner (clean-clone run of `0b8ff82`); at 22 fF, 2 of 4 there; at 21 fF every
decision at the fast corner was right and 4 of 4 at +5 ps were wrong at the slow corner (`core`, run folders
`core21` and `core22`, 2026-12-20). The detector's `polarity` row, which drives the same converters through the
real front end, is met on the extracted core at every corner. The core row stands on the list of open items.

## 44 The converter's output after a falling edge was not the mirror of its output after a rising one

Entry 43 put the `core` bench's misses down to the 50 ohm source. Tracing showed that the converter itself was at
fault. A copy of the `core` deck printed the crossing times at each stage of the A and B paths, at skew 0,
out-of-phase (build/scratch probes, 2026-12-20). From the source to the polarity outputs, A ran 2.2 ps ahead of B at
the slow corner and 5.6 ps behind it at the fast corner: 7.8 ps between the corners. The `core` flip points, +4 and
-5 ps, follow from that.

Three checks located the cause.
- Fed with ideal, mirror-symmetric CML, polarity A and B differ by under 0.07 ps at every corner, on the schematic
  and on the extracted core.
- A static 30 mV common-mode difference between the two inputs moves them by 0.09 ps.
- An A edge 10 % slower than the B edge moves them by 1.2 to 1.5 ps.

So the core only passed on a difference of shape. At the fast corner, the converter's output after a falling input
edge settles more slowly than its output after a rising one. At +80 ps from the crossing, the differential output
has reached 118 mV against 149 mV.

The converter's folding cascodes cause this. A full edge leaves one cascode carrying 24 uA, and that cascode
settles its source slowly. After a falling edge it is the cascode on `fn`, which also takes the input pair's
gate-drain overlap charge. After a rising edge it is the one on `fp`, which takes none.

The fix that was tried has three parts:
- The cascodes go from 28 um to 10 um. This cut the path difference between the corners from 7.8 to 3.6 ps.
- A 20 fF neutraliser runs from the input to `fp`. With it the difference is 2.5 ps.
- The balance capacitor was set again (entry 45).

With it, the out-of-phase flip point of `core` lay between +1 and +3 ps at the slow corner, and between -1 and +1
ps at typical and fast (`core` swept from -5 to +5 ps out-of-phase, run folders `cs_v3_1_*`). The detector's
`offset` was 2.17 ps or less at the three corners (typical, out-of-phase; run folders `v3_off_*`).

The converter was withdrawn (entry 48), so `core_polarity` stays open. This was its third recorded attempt, after
the three capacitor values of entry 43 and the converter without the bypass of entry 45.

## 45 Supply ripple reached both converter inputs through the cascode gate

The converter of entry 44, without its cascode-gate bypass, moved the slow-corner out-of-phase flip point by 1.90 ps
under 50 mV of ripple at 100 MHz, and the fast-corner one by 1.06 ps (`ripple`, run folders `v2b_rip_slow_1` and
`v2_rip_fast_1`).

A rippled and a quiet search transient of the same skews were compared at the fast corner (run folders `rp` and
`rps`). Both attenuator outputs, DQ and DQS alike, carried 0.45 mV of ripple in phase with the supply. A common
disturbance on both inputs moves a falling crossing one way and a rising one the other, so it adds up out of phase.

A small-signal run from vdda to the converter input at 100 MHz gives these shares of the supply ripple:
- converter input: 2.8 %
- folding nodes: 17 %
- cascode gate `ncas`: 13 %

`ncas` is a 22 kohm node that `xmb`'s drain and overlap capacitance tie to the supply. The folding nodes follow it,
and they reach the input through the pair's overlap and the neutraliser.

0.5 pF from `ncas` to vssa brought the input's share to 1.3 % at the fast corner, but only from 3.1 % to 2.2 % at
the slow corner with the pin high. The bypass also moved the out-of-phase balance by -7.7 ps at the slow corner
(core probe), so the balance capacitor went from 25 to 39 fF, and the attenuator's C2 was cut by 34 fF for the
larger converter input.

With it, `ripple` out-of-phase was 0.81 ps at the fast corner and 1.47 ps at the slow corner (run folders
`v3_rip_fast_1` and `v3_rip_slow_1`). At the slow corner the shift is spread over every stage of the rippled
transient: attenuator ±0.33 ps, converter ±0.37 ps, polarity ±0.2 ps, and the rest in the amplifier and latch.

This was the third recorded attempt on the extracted core, after the capacitor values of entry 42 and the converter
without the bypass. The converter was withdrawn (entry 48), and the row stays on the list of open items. Its best
figure on the extracted core is 1.15 ps at the slow corner, with the converter of entry 42, which is back in
`cells/`.

## 46 The ripple search stepped back onto the figure's zero

At the slow corner out-of-phase, one rippled search failed to close within 16 runs. Its first three runs all
decided lead. The third run, at -0.015 ps, had a figure of -1.6 mV, past the figure's zero, but still decided lead.
The secant step then put each next run 0.25 ps past the figure's zero, which is the same place again, so no run ever
decided lag.

Before it has a bracket, a search now steps 0.25 ps beyond a run whose figure disagrees with its decision, on the
decision's side, and doubles the step at each further run of the same kind. A known-answer test with a 0.9 ps
strip and a few microvolts of run-to-run noise fails without this step and passes with it.

## 47 Crossed corners with the converter of entry 44

The converter of entries 44 and 45 balances the out-of-phase mode with 39 and 20 fF of MIM capacitance, against the
pair's own capacitances, which do not follow the MIM corner. The crossed corners, run again (`offset`, flip 1, run
folders `v3x_off_*`, 2026-12-20), give:

| Crossed corner | Flip point | Before |
|---|---|---|
| `ss_cold_rlow` | -1.26 ps | 0.17 ps |
| `ff_hot_low` | -3.49 ps | -0.71 ps |
| `ff_hot_high` | -5.31 ps | -4.81 ps |
| `tt_cold_high` | -3.99 ps | -0.55 ps |

The earlier `ff_hot_high` figure was taken on the extracted core, the other three on the schematic core.

Three of the four miss the specification's 3 ps, all on the negative side. At `ff_hot_high`, `polarity` also got
all four decisions at -5 ps out-of-phase wrong (`make crossed`, `build/crossed/polarity`). Every other crossed case
of `polarity` was right. The locked corners of the detector lie
between -2.17 and +0.02 ps out-of-phase. Shifting the balance positive with a smaller capacitor would move the
`core` bench's slow-corner flip point toward its +5 ps limit, because the detector and the 50 ohm bench balance
about 2 ps apart at that corner.

With the converter withdrawn (entry 48), these cases describe the attempt. The fix proposed in the design notes
(section 9.3) stands: a balance element that follows the pair devices instead of the MIM corner.

## 48 The narrow cascodes doubled the offset sigma, and the cascode-gate bypass slowed wake-up

The clean-clone run of `.ci/run` on commit `90c1443`, with the converter of entries 44 and 45, met `core_polarity`,
but it failed three rows that the earlier converter meets:

| Row | Before | With the converter of entries 44 and 45 |
|---|---|---|
| Offset sigma, in-phase and out-of-phase | 7.43 and 6.70 ps | 11.99 and 13.37 ps |
| Bias start-up at slow | 115.4 ns | 162.6 ns |
| Power-down release to only correct decisions, slow, -5 ps | 109.0 ns | 148.95 ns |
| Wrong decisions of `function` at slow | 0 | 4 |

Eight mismatch samples with one change undone at a time put the sigma on the 10 um cascodes: 6.64 ps with 28 um
cascodes against 14.00 ps with 10 um, and 6.15 ps for the earlier converter (measureskew design notes, section
11.4). A cascode that an edge leaves near 24 uA shapes the falling edge through its gate-source voltage, so its
threshold mismatch at 10 x 0.15 um moves each sample's out-of-phase balance. The 0.5 pF on the 22 kohm cascode gate
charges for tens of ns after release, and until it has, the converter does not convert.

The converter of commit `41bdb3c` is back in `cells/`. The analysis of entries 44 and 45 holds, and it points to a
fix that does not cost matching: more current in the sinks (section 11.2). That fix needs about 0.4 mA, which the
6 mA active-current row does not leave without savings elsewhere.


## 49 A mismatch sample read its flip point after a lag only

A mismatch sample tried four skews one strobe after another behind a single history strobe, so only the first test
strobe had the history that the search set, and each later one followed the decision of the trial before it. The
sample's figure was therefore the flip point after a lag alone, where the nominal figure is the larger of the flip
points after a lead and after a lag. In-phase sample 2 at typical tested +6.12 ps twice in a row and read lead after
the +60 ps history strobe and lag after the first +6.12 ps strobe, so the search stopped with "decisions are not
monotonic in skew" and the sample gave no figure (clean-clone runs of commits `41bdb3c` and `c884d8c`). Its band
between the two histories is about 0.5 ps, against the 0.3 ps that the search had assumed.

A sample now places its flip point with one coarse row of four skews 12 ps apart, which follows its three warm-up
strobes in the same transient, and then searches after a lag and after a lead with history and test pairs, two of
each history a transient, until each bracket is 2.1 ps wide. The coarse row brackets no search, because a trial
there follows another trial. `offset` prints `after_lag_ps`, `after_lead_ps` and `hysteresis_ps` for every sample,
and a sample fails only where one history gives lead at a skew above one at which it gave lag; it then prints a
figure of 500 ps, which fails the row, and says why. The known-answer tests
`test_offset_sample_puts_a_history_strobe_before_every_test` and
`test_offset_sample_that_decides_both_ways_after_one_history_fails_and_says_why` fail on the earlier search.

## 50 The first sequencer missed setup at the slow corner by 2.2 ns

The first, straightforward description of the sequencer missed setup through the stock flow at the slow corner
(ss_n40C_1v60 with a 5% derate) by 2.2 ns against the 2.5 ns period, because a flip-flop alone takes about 1.3 ns
from clock to output there, which leaves about three gates between flip-flops. The controls are now
registered one strobe ahead, the window position is a Johnson counter, the lane-change settling is a shift register,
and the lead tally is split into units and eights with a registered carry. A vote is therefore reported four strobes
after its last decision. With the settling of entry 51 the flow closes with 0.059 ns of slack at the slow corner and
0.091 ns at the fast one, both in the removal check of the synchronised reset (`flow` bench, run folder `lf2`,
2026-12-21).

## 51 The lane change settled later than the datasheet stated

The datasheet stated that the decisions of the first 8 strobes after a change of `sel` must be discarded, from
`lane_change` on the front end of 2026-12-20, and the sequencer was first written to skip 8. Run again on the front
end now in `cells/`, `lane_change` showed the DQ delay within 1 ps of its settled value only from the 11th strobe at
the slow corner (lane 7 to 3, out-of-phase), and from the 9th at typical (design notes, section 12.3). The
sequencer's `LANE_SETTLE` is now 11, its bench checks 11, the planted hold fault leaves it one short, and the function
benches wait 11 periods after each lane change.

## 52 Mismatch samples decided both ways at one skew, across transients

The clean-clone run of `.ci/run` on commit `a5b36bd` gave no figure for out-of-phase samples 4, 6, 20 and 26 of
`offset_sigma`, and the row read 172 ps from their failing figures. In each, the second paired row of a search
tried again a skew that the first had decided, and read the other decision there, because the row about a secant's
zero that lay just past the last decision was centred half a step past it (sample 6: lead at -8.65 ps after +60 ps
in one transient, lag at -8.65 ps in the next, with the latch figure 18 mV apart). The same skew stood at the fifth
strobe of one transient and the first of the next. With three warm-up strobes the attenuators' tail from the
operating point was still decaying, and the flip point moved by about 0.8 ps over those 10 ns. A paired row now
stands at least half a step past any skew already tried, and the first transient of a sample writes its state at
the end of its coarse row, 20 ns after the operating point, so the paired transients start where the tail has
decayed to about a seventh. `test_sample_row_never_tries_a_skew_again` fails on the earlier row.

## 53 The planted converter fault held CI past its time

In the same run the planted fault that crossed the DQ converter's outputs re-ran `polarity`, 12 transients at the
three corners, after every row, and signoff ran them about two at a time: 6.6 minutes at the end of a run that came
to about 48 minutes against the 45 allowed. It was replaced by a slip that one run catches: the pull-down enable of
the twin pin stage takes `pd` instead of `pdb`, so in power-down the stage fights its hold device whenever its pin
is high. `pd_current` at fast reads 417 uA against 5 uA with it, and the active current is unchanged (a patched
copy, run folder `pf`, 2026-12-21). Both configurations also run at once now, so the core's checks overlap the
detector's last runs.
