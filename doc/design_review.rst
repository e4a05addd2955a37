..  --------------------------------------------------------------------------
..  design_review.rst    review findings and the runs that cover them
..  --------------------------------------------------------------------------

Design review findings
======================

The plan was reviewed before design work began. Each finding below is listed with the case that fails, its
severity, the fix carried into the circuit, and the bench or run of this project that covers it. A row whose test
belongs to a part that does not exist yet names that part, and the part stands on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Out-of-phase mode: an NMOS-input converter cannot follow a falling input, so the DQ path is 100 ps late
     - serious
     - Compensated divider (k = 0.35) ahead of a linear multiplexer and a PMOS-input folded converter
     - ``block_lvc`` rise against fall at three corners; ``polarity`` and ``offset`` rows at ``flip`` high;
       ``function`` prints the front-end difference in both modes
   * - R2
     - Converter tail in triode with the input low, so the output steps depend on the input state
     - serious
     - Tail with 0.2 V or more at the slow corner, small common-node swing, fast output node
     - ``block_lvc`` at the slow corner (tail headroom and rise against fall)
   * - R3
     - Transmission gates cannot pass vdda/2 at the slow corner
     - serious
     - The attenuator moves the crossing to k vdda/2, where the NMOS half conducts
     - ``block_mux`` prints on-resistance, time constant and rise against fall at three corners
   * - R4
     - CML slopes far below the offset budget's assumption
     - serious
     - Devices at 5 to 10 uA/um, I_tail/C_node at least twice each node's slope
     - ``block_polarity``, ``block_core`` slopes at three corners; ``offset`` and ``offset_sigma`` rows
   * - R5
     - The latch clock lagged the conversion peak
     - serious
     - The clock driver is a copy of ``tvc_amp`` on polarity B, with its twin load on polarity A
     - ``block_core`` prints the clock-to-peak distance and slope at the clock edge at three corners;
       ``polarity`` row
   * - R6
     - vref on a high-impedance divider steps when the tails turn on
     - serious
     - A 10 kohm divider switched by ``pd`` beside the 1 uA divider, on a MIM capacitor
     - ``startup`` row (vref within 1 mV), ``wakeup`` row at ``flip`` high, ``ripple`` row
   * - R7
     - ``ready`` cannot rise 160 ns after release while ``strobe`` waits for the bias
     - serious
     - ``strobe`` is a ``pd``-gated copy of the DQS pin, so counting starts at release
     - ``logic_bench`` row: the sequencer's bench around the model checks ``ready`` at exactly 64 periods at
       several release phases; ``function`` row: the synthesised sequencer beside the transistors raises ``ready``
       on the 64th strobe with every decision before it right; ``block_strobe`` shows the enable 1.19 to 2.34
       periods after release and the first pulse whole
   * - R8
     - The whole-circuit run left out the sequencer
     - serious
     - The function bench runs the synthesised sequencer through ``d_cosim``
     - ``function`` row at every corner: lane 0 is held from release through ``ready`` and one vote of a known
       answer (count 32), and a wrong ``ready``, ``vote`` or ``vote_valid`` counts as an error
   * - R9
     - The PMOS converter's common-source node slews on a rising input
     - serious
     - Common-source charge held to 12% of the tail at the fast corner, or supplied by a matched capacitor
     - ``block_lvc`` through ``attn`` and ``tg_mux8`` at three corners; ``offset`` and ``polarity`` rows at
       ``flip`` high. The capacitor alone did not hold over corners; the converter now pairs a shared-source half
       with a degenerated half (design failures, entry 14)
   * - R10
     - vref on 4 pF passes too much 100 MHz ripple
     - serious
     - Second RC section between the divider and the PMOS gates
     - ``ripple`` row at ``flip`` high; ``block_bias`` prints vref ripple. The ripple that moved the flip point
       came through the multiplexer gates, the converter wells and the bias lines, not through vref (design
       failures, entry 15)
   * - R11
     - The clock gate and its twins switched in power-down
     - serious
     - Pin-facing stage cut by ``pd`` on both rails, the same stage as twin on each DQ pin
     - ``current`` row (power-down current with all nine pins toggling); ``block_strobe`` (short pulses
       over eight phases of ``pd``)
   * - M1
     - The CI time estimate
     - minor
     - 1.5 s/ns assumed, faults counted
     - CI run times, recorded in the design notes
   * - M2
     - Bias lines charging slowly
     - minor
     - 40 uA or more per line
     - ``wakeup`` row at the slow corner
   * - M3
     - Latch clock common mode left the clock pair no drain voltage
     - minor
     - Clock common mode 0.15 V or more below the amplifier output
     - ``block_latch`` prints the clock devices' drain voltage at the slow corner
   * - M4
     - Four ripple phases under-read the peak shift
     - minor
     - Eight phases
     - ``ripple`` row
   * - M5
     - A fixed read time can catch an unsettled decision
     - minor
     - Benches read ``lead`` through a flip-flop clocked by ``strobe``
     - ``function`` prints the latency from the DQS pin to ``lead``
   * - M6
     - Attenuator settling after release
     - minor
     - C1 + C2 of 0.4 pF or less; benches that start from an operating point set the attenuator outputs
     - ``wakeup`` row at ``flip`` high, which starts the attenuators at the pin average
   * - M7
     - Multiplexer time constant
     - minor
     - Minimum-width PMOS halves, 14 ps target
     - ``block_mux`` at three corners

Findings from the first whole-detector build
============================================

The first clean-clone run of the whole detector was read again against its own benches. Each finding below gave a
figure that could not be trusted or a case that fails. They are listed as the table above lists the review of
the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - ``ripple`` and ``wakeup`` printed the edge of their own window at the slow corner (2.98 ps, 158.95 ns),
       and ``offset`` searched 25 ps either side of samples with a sigma near 12 ps
     - serious
     - Searches within 50 ps of zero that print ten times the window and say why when they end on its edge;
       the wake-up walk prints 10000 ns and says why when the last decision is wrong
     - ``test_offset_outside_its_window_fails_and_says_why``,
       ``test_wakeup_with_a_wrong_last_decision_fails_and_says_why``
   * - B2
     - A ripple search at the slow corner counted 16 runs whose operating point had failed (8.9 ps)
     - serious
     - ``check_op.py`` voids every deck run whose log shows a failed operating point, the searches check their own
       runs, and the ripple fades in from vdd so that no operating point is solved at an arbitrary supply
     - ``test_failed_operating_point_voids_a_run``, ``test_solved_operating_point_passes``,
       ``test_ripple_warm_up_fades_in_and_the_search_continues_its_phase``; every row's runs
   * - B3
     - A bias that never starts read 0 ns on ``startup`` and met its row
     - serious
     - The end state of each case is held to the bands of a running bias and ``bias_ok`` first
     - ``test_startup_of_a_dead_bias_fails``; ``bias_startup`` row
   * - B4
     - The flip point depends on the previous decision, a band near 2 ps wide
     - serious
     - The latch is changed so that its slave neither kicks the master nor follows it on the falling clock
       (design failures, entry 27); ``offset`` searches after a lagging and after a leading strobe, prints
       ``hysteresis_ps`` and takes the flip point of larger magnitude
     - ``test_offset_takes_the_history_of_larger_magnitude``; ``offset`` row at every corner
   * - B5
     - After a lane change the DQ path is 80 ps early, and at the slow corner a 20 ps decision is wrong 22.5 ns
       later
     - serious
     - Front-end change of design failures, entry 28; the function bench waits the stated number of strobes
     - ``lane_change`` bench at three corners; ``function`` row
   * - B6
     - A DQ falling edge 90 ps ahead of the DQS falling edge overwrote every decision at typical and slow
     - serious
     - The slave closes before the master lets go on the falling clock, and the regeneration tail outweighs a
       full-scale input (design failures, entry 27)
     - ``duty`` bench at three corners, both modes
   * - B7
     - CI took 65 minutes, 68% of it in transients of one search step each
     - serious
     - Searches on a continuous latch figure, a few transients a flip point, two flip points a transient
     - CI run times in the design notes
   * - B8
     - Every search read its strobe within 5 ns of the operating point, before the attenuators had settled, and
       the out-of-phase flip point then moves by up to 2.7 ps (slow corner)
     - serious
     - Each search starts from the state of a warm-up transient, and ``offset`` prints how far the flip point
       still moves (``settle_ps``); the converter balance is set again in steady state (design failures,
       entry 26)
     - ``test_offset_reports_how_far_the_flip_point_still_moves``; ``offset`` row at every corner

Findings from the extracted core
================================

Once ``skew_core`` was drawn and every row simulated its extracted netlist, the benches showed the cases below. They
are listed as the tables above list theirs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - E1
     - The first routing put 49 fF on ``dp`` against 44 fF on ``dn``, and the core decided ``lead`` low at +5 and
       -5 ps (design failures, entry 35)
     - serious
     - Mirrored tracks and trunks, each differential pair on tracks of one length
     - ``core_polarity`` row on the extracted core at every corner
   * - E2
     - The slave outputs coupled to the master nodes on one side, 1.3 to 1.5 ps of decision memory (entry 37)
     - serious
     - Latch inputs, master nodes and slave outputs in bands of their own, fenced by vssa
     - ``offset`` prints ``hysteresis_ps`` at every corner; ``block_core``
   * - E3
     - Polarity A's flip-side source node coupled 1.26 fF more to one output (entry 39)
     - minor
     - Source nodes in a band of their own, trunks at mirror positions
     - ``offset`` row out-of-phase at every corner
   * - E4
     - The searches read the slave 0.5 ns after the clock edge, before it held, and saw 3 ps of memory at the slow
       corner (entry 41)
     - serious
     - The decision is read 1.6 ns after the edge, once the slave holds; neutralising devices and balance capacitor
       set again on the extracted core
     - ``offset`` row at every corner, both modes
   * - E5
     - The warm-up transient's own operating point failed at the slow corner, where a plain ``.op`` converged
     - serious
     - The warm-up is run again from the node voltages of a separate ``.op``; the search fails if that fails too
     - ``test_warm_up_whose_operating_point_fails_starts_from_a_separate_op``,
       ``test_warm_up_fails_when_the_separate_op_fails_too``
   * - E6
     - The figure disagreed with the decision over up to 0.6 ps at the slow corner, so a search did not close
     - serious
     - After two disagreeing runs the bracket is halved on the decisions alone, within 16 runs
     - ``test_offset_follows_the_decisions_where_the_figure_disagrees`` (0.6 ps cases)
   * - E7
     - The converter's output after a falling input edge was not the mirror of its output after a rising one: a
       starved cascode on the side that takes the input's overlap charge. Fed from 50 ohm, the core flipped at +4
       ps (slow) and -5 ps (fast) out-of-phase (design failures, entry 44)
     - serious
     - Tried: cascodes at 10 um, a 20 fF neutraliser from the input to ``fp``, balance capacitor set again. It met
       the row but doubled the offset sigma, and was withdrawn (entry 48); not closed
     - ``core_polarity`` row at every corner (open item)
   * - E8
     - Supply ripple reached both converter inputs alike through the cascode gate and the folding nodes, which
       adds up out-of-phase (entry 45)
     - serious
     - Tried: 0.5 pF from the cascode gate to vssa, which slowed wake-up and was withdrawn (entry 48); not closed
     - ``ripple`` row at every corner, both modes (open item)
   * - E9
     - Before it had a bracket, a search whose figure had crossed its zero without the decision stepped back onto
       the figure's zero and did not close (entry 46)
     - serious
     - A disagreeing run is followed by a step beyond it on the decision's side, doubled each time
     - ``test_search_steps_across_the_strip_before_it_has_a_bracket``

Findings from the review of the corners landing
===============================================

A clean-clone run of the corners landing was repeated and its benches and records were read against the
specification. The cases below were found, and are listed as the tables above list theirs.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - C1
     - A mismatch sample tried four skews behind a single history strobe, so its figure was the flip point after
       a lag alone, and in-phase sample 2 read lead and lag at +6.12 ps and gave no figure (design failures,
       entry 49)
     - serious
     - Each test strobe of a sample follows a history strobe of its own, the flip points after a lead and after a
       lag are both searched, and the offset is the one of larger magnitude, as in a nominal run. A sample that
       one history decides both ways prints a failing figure and says why
     - ``test_offset_sample_puts_a_history_strobe_before_every_test``,
       ``test_offset_sample_that_decides_both_ways_after_one_history_fails_and_says_why``; ``offset_sigma`` row
       (30 samples of each mode, each with ``hysteresis_ps``)
   * - C2
     - The check of each search against a 2 ps step cap and reltol 1e-5 had never been run, nor the interpolation
       of a sample inside its 2.1 ps bracket
     - minor
     - Run on the extracted core. Three samples of each mode searched to 0.05 ps lay within 0.5 ps (0.31 ps rms)
       of their interpolated figures. The accurate nominal searches first stopped on a time step too small at
       reltol 1e-5; they now merge pin breakpoints closer than 0.1 ps in that mode
     - ``make accuracy`` (design notes, sections 8 and 12.5); open item ``accuracy_search`` until the accurate
       nominal searches have run through
   * - C3
     - The tolerated duty-cycle difference, the lane-change settling and the block and lane figures of the
       datasheet came from the schematic core
     - minor
     - ``duty``, ``lane_change``, ``make blocks`` and ``make lanes`` run on the extracted core, and the datasheet
       takes their figures. The lane change settles later (11 strobes), so the sequencer and the function benches
       now wait 11 (design failures, entry 51); the duty tolerance does not hold and is not stated
     - Design notes, section 12, with the runs named; open item ``duty_tolerance``
   * - C4
     - The model must be compared with the flip point of larger magnitude after a lead and after a lag, which
       differ by up to 1 ps, or the ``model`` row compares unlike figures
     - serious
     - The model carries both flip points of each mode from its block runs, decides against the one that its own
       previous decision selects, and reports its offset as ``offset`` does
     - ``model`` row at every corner, both modes; the model's known-answer tests
