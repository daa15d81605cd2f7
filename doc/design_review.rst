Design review
=============

The plan was reviewed before design against the specification alone, by
working concrete cases through it. Each fault below was shown with a failing
case, and the plan was changed as the fix column says. Cases R1 to R7 come from
the first review of the plan; cases S1 and S2 from a second reading of the plan
and the specification. Cases L1 to L7 come from a review of the first
transistor-level circuit, read as waveforms and run in cases that its benches
skipped; cases P1 to P5 from a reading of the plan as revised after it. A covering run named here exists in the project unless
the column says it is pending; pending items stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Slow corner, wake from sleep: the discharged gate line charged by the
       0.75 uA replica current alone takes about 4 us plus the bias start,
       against 2 us; the first trials of a calibration run on a partly charged
       line and keep bits wrongly.
     - high
     - A boost multiplies the bias current and the diode W/L by 16 for the
       first 20 cycles of a calibration's power-up. For a wake-up the plan's
       fallback is taken: while a valid code is kept, the bias generator and
       the gate line stay up in sleep, so a wake-up needs no boost. A sleep
       without a valid code powers everything down and pulls the line to vss.
     - Row ``wakeup`` at every corner; row ``function_corners`` at the slow
       corner (the first power-up, from vss, with the boost).
   * - R2
     - A 4+4 split gives a segment step sigma of 0.33 LSB at 15 transitions,
       so a 20-sample DNL row fails most of the time.
     - high
     - 5+3 split: 31 segments of 8 units and binary 4-2-1; unit W of 0.5 um
       and L of 10 um.
     - Row ``dnl``, 20 samples at each corner.
   * - R3
     - With the clock running after done, the clock gate and the flops that
       watch ``en`` and ``recal`` draw about 2 uA, so hold current reaches
       3.5 to 4.4 uA against 3 uA.
     - high
     - ``en`` and ``recal`` edges are captured by asynchronously set flops
       that enable the clock gate; in hold only the clock gate sees the clock.
     - Row ``hold_current`` (power bench, logic as kit-cell transistors),
       pending: the bench does not complete yet. The logic's smoke bench case
       with ``recal`` and a falling ``en`` long after done. The logic's own
       signoff bench is pending.
   * - R4
     - Fast corner: two uncancelled 1.5 mV comparators and their 100 fF
       input on ``ramp_dac`` put the accuracy budget at 3.35 to 3.67%.
     - medium
     - Auto-zero of each comparator's first stage against ``vref`` on a
       coupling capacitor in every ramp reset.
     - Row ``accuracy``; block rows ``comparator_offset``,
       ``comparator_delay``, ``path_skew`` and ``ramp_ratio``.
   * - R5
     - Slow corner: a 22 pF reference ramp's grant arrives on the same edge
       as a 12-cycle timeout, so a slightly slow comparator clears the MSB
       wrongly.
     - medium
     - The ramp timeout is 16 cycles, and a timeout sets ``fail``.
     - Row ``function_corners`` at the slow corner; the logic's smoke bench
       case with late grants. The logic's own signoff bench is pending.
   * - R6
     - ``iref`` open: every DAC ramp crosses first, the code ends at 0 and
       ``done`` rises with no warning.
     - medium
     - ``fail`` is asserted with ``done`` when a step times out or the code
       ends at 0 or 255.
     - Row ``iref_open`` (``fail`` must be 1) at every corner; the logic's
       smoke bench case.
   * - R7
     - The power bench with about 2,000 logic transistors and the whole
       sign-off were estimated at 17 and 150 CPU-minutes.
     - low
     - Each bench saves only the nodes its measures need; the CPU time of
       each bench and of the CI run is measured and kept in the README.
     - The CI run's times, recorded in the README.
   * - S1
     - An aborted or failed search leaves a partial code, and the next
       ``en`` would wake with it as if calibrated (for example ``en`` falling
       during a ``recal``, or ``iref`` arriving late at first start-up).
     - high
     - A code-valid flag, cleared by reset and at the start of every search,
       set only when a search ends without ``fail``. ``en`` skips the search
       only when it is set.
     - The logic's smoke bench cases for an aborted search and a failed
       search followed by ``en``. The logic's own signoff bench is pending.
   * - S2
     - The two comparators are equal instances, each loading its ramp with up
       to 30 fF, so the ramps carry 20.03 pF and 2.03 pF and the output comes
       out 1.35% high against a 0.2% ratio budget.
     - high
     - Nine dummy copies of the comparator's input network on ``ramp_ref``,
       switched with the real one, so its comparator load is ten times that
       on ``ramp_dac``. The two comparators stay equal.
     - Row ``ramp_ratio`` (the ramps with both comparators and the array's
       cascode as loads).
   * - L1
     - When ``cal`` fell, the dump cascode turned off, the unselected units'
       drains fell to vss and the gate line dipped 4.5 to 10.8 mV; the
       output was 11.6 to 20.1% low at ``done`` and settled about 2 us later,
       which the benches, reading 2.3 us after ``done``, did not see.
     - high
     - Every cell's gate is switched off the line at the hand-over by a
       series pair with a guard, a charge-compensating dummy and a
       thick-oxide hold-off device; cascode B's gate is let down at a unit's
       current so that the booster takes over smoothly; the comparator bias
       tap is isolated from the mirror gate; ``done`` waits 14 cycles.
       On the drawn array the dump is pulled to vss when its cascode turns
       off, so the unselected drains do not sink slowly by leakage at 85 C.
       Every whole-circuit bench reads the output from ``done``.
     - Rows ``function_typ``, ``function_corners``, ``accuracy``, ``supply``
       read at ``done``; row ``done_settled`` (output at ``done`` against
       3 us later); row ``handover_settle`` (``array_handover``, 300 ns after
       the dump turns off), pending at slow.
   * - L2
     - A ``recal`` 2.5 us after ``done``: the boost drove the running
       core's mirror gate near vdd, the core fell into its zero-current state
       and the edge-kicked start-up never acted again (code 255 with ``fail``
       at typ).
     - high
     - A search that starts while ``pwr`` is high first holds ``pwr`` low
       for four cycles, so ``recal`` starts from power-down as the first
       search does. (A start-up latch tried first broke the first search
       step under mismatch and was withdrawn; design notes, Bias generator.)
     - Rows ``recal`` and ``recal_fail`` at every corner (whole circuit,
       read at the second ``done``); the logic's smoke bench checks the
       drop before every search from a running circuit.
   * - L3
     - The logic's 325 kit cells leaked 2.12 uA at the fast corner, so the
       hold current came to about 4.1 uA.
     - high
     - The sequencer is powered down in hold behind a thick-oxide header;
       a small always-on hold block keeps the code. The hold block's gates
       sit in their least leaky states and the booster's reference is
       halved, toward the plan's 2.7 uA at fast.
     - Row ``hold_current`` at every corner, with the logic as kit cells.
   * - L4
     - The power bench stopped with 'timestep too small' at ``iref``; the
       reference branch's enable was decoded in the ramps block from two
       separately registered lines.
     - high
     - Every control line that an analog block uses comes from one flop
       (``ref_on``, ``rampsel``); the power figures come from one command
       bench (P5).
     - Row ``hold_current`` in CI; CPU times in the README. Row
       ``cal_power`` stays pending: both logic blocks as kit cells run about
       18 CPU-minutes a simulated microsecond and stop with 'timestep too
       small' at kit-cell nodes, so the logic is simulated as kit cells in
       hold, and through a calibration only in a window of the power-up
       (28.1 uA at typ; design notes, Calibration power of the logic as
       transistors).
   * - L5
     - ``vref`` at vdd: the search ended at code 47, -61%, with ``fail``
       low.
     - medium
     - The reference comparator's own output, seen by ramp count 5
       (0.25 us), sets ``fail``.
     - Row ``vref_stuck`` at every corner; the logic's smoke bench cases.
   * - L6
     - The supply row read 1.41% at slow against 1.5%, with 0.47% explained
       by the bias generator.
     - medium
     - The rest was the bench: it read the output 1 us after each supply
       step, while the bias loop still settled, and drove the logic lines
       at the corner's supply instead of the bench's. The bench now holds
       each level 3.4 us, reads the 1.2 V value from ``done``, and holds the
       logic lines at the top of the supply range.
     - Row ``supply`` at every corner, read from ``done``.
   * - L7
     - The clock stopped for 5 us in a ramp: the search ended 8.5% low
       with ``fail`` low.
     - low
     - The clock is stated as 20 MHz (design notes, Logic), and
       calibration needs it uninterrupted; a stopped clock is not detected.
     - Every whole-circuit bench at 20 MHz; crossing rows
       ``clock_range_error`` and ``clock_range_time`` at 17.5 MHz, at the
       three crossings only (``make crossings``, design notes).
   * - P1
     - A check on the first grant fails good parts: a DAC ramp legally
       crosses at 0.24 us on a trial of 1.5 times the target.
     - high
     - The check times the reference comparator's own output.
     - The logic's smoke bench case with a DAC-first grant at 0.24 us;
       row ``vref_stuck``.
   * - P2
     - A lean single-domain logic still comes to 3.05 to 3.44 uA of hold
       current at the fast corner.
     - high
     - Sequencer powered down in hold; the free clock reaches one gate's
       input.
     - Row ``hold_current`` at the fast corner.
   * - P3
     - Cutting the replica or stiffening the line pushes enable to done
       past 10 us; gate switches on the segments alone leave up to seven
       binary units changing state.
     - high
     - The 48-unit replica stays; every cell, binary and rounding included,
       has its gate switch.
     - Rows ``cal_time`` and ``done_settled`` at the slow corner.
   * - P4
     - ``done`` at 0.5% would break the supply row (1.81% at slow).
     - high
     - ``done`` once the output is within 0.1%.
     - Rows ``supply`` and ``done_settled``.
   * - P5
     - The power bench with the logic as kit cells takes 38 to 83 minutes
       a run.
     - medium
     - One command bench: the circuit co-simulated for the analog current,
       then the hold block's kit cells driven into hold with the code that
       run calibrated to, and the header off. The logic through a whole
       calibration as kit cells takes about three hours a corner and is not
       run; at typ the bench reads the gate-level netlist's switching
       through the same calibration against the kit's Liberty.
     - Row ``hold_current``; ``cal_power`` pending, with
       ``cal_power_liberty_uw`` beside it; CPU times in the README.

Not shown as faults and left to the design: headroom of the bias generator's
amplifier at 1.08 V, and of the comparator input at 0.68 V (removed by
auto-zero).
