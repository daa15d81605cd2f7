Design notes
============

Each design failure met while building the first transistor-level circuit,
with its cause and its fix. Figures are from ``signoff sim`` runs of the
schematic at the corner named.

Bias generator
--------------

Start-up kick latched the core off
   A pmos-pair amplifier could not raise its output above its tail node, near
   vdd - 0.37 V. The start-up kick drove both core nodes to 1 V, cut off the
   pair, and the core stayed at 65 uA. Each core branch now stands on two
   stacked nmos diodes, so the amplifier uses an nmos pair whose output range
   reaches the mirror-gate level.

Phase margin of 46 degrees
   The K = 8 device and the resistor put a pole near 0.6 MHz. The dominant-pole
   capacitor went from 11 x 11 um to 20 x 20 um (73 degrees at typ).

Slow start on a supply ramp at the fast corner (5.6 us)
   Leakage biased the core weakly, the release device discarded the weak kick,
   and the starved amplifier grew slowly. The kick capacitor stays on vdd, the
   release device is gated by the top of the two diodes, and the kick
   capacitor is larger.

Off current of 100 to 270 nA at the fast corner
   The comparator mirror leaked 80 nA with its gate at vss, and the output
   mirrors leaked into the gate line. A pull-down and a series switch were
   added on the comparator mirror, and a series switch with a pull-down on
   ``ibias_dac``. 12.5 nA remain at the fast corner against 10 nA (listed).

Comparator bias 40% high
   The l = 2 um nmos mirror gains current from its high drain voltage. The
   mirror ratio is 7 instead of 10 (0.99 uA at typ).

Slow recovery from the boost overshoot
   With the boost mirror attached, the amplifier's tail could not slew the
   mirror gate back quickly. The tail current is four times larger during
   boost.

Comparator
----------

Shared pmos bias line
   The second stage's swing coupled into the first stage's load gate, a
   positive feedback that fired 5.9 mV early on slow ramps. Each stage has its
   own pmos bias line.

Offset left by the first stage's gain
   With a first-stage gain near 20, the gap between the second stage's trip
   point and the auto-zero level stayed as a 3.6 mV offset. The second stage
   is auto-zeroed on its own coupling capacitor too.

Bias line still settling when auto-zero ended
   After each decision the first-stage load went into triode and kicked its
   bias line by 50 mV, which settles with about 35 ns. A pmos clamp keeps the
   load current flowing and a cascode stands under the load (nominal offset
   from 2.5 mV to 0.27 mV).

Power-down leakage of 45 to 55 nA at the fast corner
   Longer channels made it worse, since in this kit longer devices have lower
   thresholds. The control logic uses minimum-length narrow devices, a cal
   switch is stacked under the bias mirrors, and two internal inverters were
   removed (8.6 nA at fast).

Sense node drained at 85 C
   The single off auto-zero switch leaked about 200 pA from the sense node,
   a 0.89 mV offset sigma at the fast corner. The switch is a series pair
   whose middle node is pulled to vdd when off, with a full-size dummy on that
   node against its injection (0.12 mV sigma at fast).

First-stage load in triode at 1.08 V
   The load had 82 mV across it, so the delay followed the cascode bias and
   the two paths differed by about 0.3 ns. A weaker clamp and mirrors of four
   times the area leave 166 mV across it (path skew 3 sigma 0.62 ns at slow,
   was 1.5 ns).

Plate switch lagged at the slow corner
   The plate-to-ramp pmos carries about 20 nA of plate current, and its
   threshold spread gave 0.32 ns a path. It is 1 um wide (35 ps a path), and
   the nine dummies on ``ramp_ref`` follow it.

Logic
-----

The logic is two blocks. The sequencer (search, counters, state, synchronisers
and the phase flops) runs on ``vdd_seq`` behind the header ``seq_header``,
which is off in hold and in sleep. The hold block stays on and keeps what
the analog blocks and the pins need in hold. Every line that leaves the
sequencer crosses into the hold block through a clamp. The lines that leave
the logic are clamped low by a nor3 of the sequencer's inverted flop and the
isolation on two inputs, and the internal signals are clamped high by a nand2
with the release low, so a floating input never finds a path between the
supplies, and the off network is a series pair.

.. list-table:: Storage of the hold block
   :header-rows: 1

   * - Element
     - Kind
     - Holds
   * - ``pwr``, ``outsel``, ``rnd``, ``done``, ``fail``
     - flops, loaded on every edge while the sequencer runs
     - the lines and pins that must stay in hold and sleep
   * - ``kept[7:0]``
     - latches, open for the cycle after Finish
     - the code, read back on ``code`` and decoded onto the array
   * - ``seq_power``
     - flop on the falling edge
     - the header, ``seq_sleep`` high for off
   * - ``seq_rst_n``
     - flop
     - the sequencer's reset and the clamps' release
   * - ``wake``
     - a21o latched on itself, set first
     - an ``en`` change while the sequencer is off, or ``recal`` while ``en``

In hold and sleep the free clock reaches only the and2 at the clock input,
on its input nearest vss. An ``en`` change or ``recal`` sets ``wake``, which
opens that gate; the header turns on at the next falling edge, the reset and
the clamps let go at the following rising edge, and the sequencer loads the
held lines for two cycles while its synchronisers fill. A valid code needs
no storage of its own: it is ``not fail`` with ``done``, and ``pwr`` without
it. When the sequencer rests in hold or sleep with nothing pending it asks to
power down; the reset and the clamps come first, the header half a cycle
later, and the clock stops on that falling edge. An ``en`` or ``recal`` edge
therefore acts one to two cycles later than with a logic that is always on.

The sequence counts cycles, so it supports a clock between about 17.5 and
20 MHz.
The power-up of 40 cycles must last 2 us, which sets the upper end. The
timeout counts a grant that arrives within 16 cycles of the release, which
covers the slowest legal reference ramp (0.44 us, with 40 ns of comparator
delay) up to 33 MHz. The early check flags a reference comparator that fires
within 4 cycles of the release; that never flags a crossing at 0.33 us above
12 MHz and always flags one before 0.1 us (0.14 us with the comparator)
below 28 MHz. Enable to done takes about 101 cycles plus the eight ramps,
each rounded up to the next edge, and with the slowest legal ramps it stays
within 10 us down to about 17.5 MHz. A stopped or interrupted clock is not detected: the
ramps keep running without it, and telling that apart from a slow ramp would
need a timer that does not count the clock.

ngspice froze at the first change of a 52-bit output
   The Icarus interface of ``d_cosim`` keeps each Verilog port in one 32-bit
   word. The co-simulation wrapper has one input vector and three output
   vectors of at most 32 bits, filled in order.

Every flop clocked twice
   With input thresholds at 0.3 and 0.7 vdd, the bridge reports an unknown
   level during each edge, and Icarus takes 0 to x and x to 1 as two rising
   edges. The input bridge has one threshold at mid-supply.

Timeout one edge early
   The sequencer acts on the second synchroniser flop one edge after it
   changes, so grants 14 and 15 cycles after the release were timed out. The
   timeout now fires at ramp count 17, so a grant within 16 cycles counts.

Stale grant from auto-zero
   A comparator output left from the auto-zero phase could decide a step. The
   grant synchronisers are held clear outside the ramp phase.

Hold current of one logic block
   The 325 kit cells of the first logic leaked 2.12 uA at ff, 1.32 V, 85 C,
   where one ``sg13g2_dfrbpq_1`` leaks 18 to 30 nA and a single gate 1 to
   14 nA, and a lean rewrite would still have needed about 1.4 uA. The logic
   is split into the sequencer behind a header and the hold block described
   above.

One netlist for both blocks
   ``read_slang`` elaborates a flat design, so yosys wrote the two blocks as
   one. The synthesis script reads with ``--keep-hierarchy`` and
   ``kit_spice.py`` writes each block as its own subcircuit, the sequencer's
   cells on ``vdd_seq``.

Kept code in a loop through the decoder select
   With the latches fed from the decoder's input select, yosys found a loop
   through a transparent latch. They take the clamped trial code instead,
   which is zero while ``rst_n`` is low, so the reset only opens them.

Decoder outputs leaked 9 nA each
   Synthesis built the thermometer decoder from nand2 gates, which leak
   9.3 nA at ff, 85 C with their output low through two off pmos in
   parallel. Each of the 62 steering and gate-line outputs is now an o21ai
   cell fed by a predecode (3.7 nA on average), and the kept-code latches are
   reset through their enable rather than a gate on their input. The hold
   block alone, driven into hold with code 100, went from 0.98 to 0.90 uA at
   the fast corner.

Power deck ten times slower with KLU
   The logic alone, 4,150 transistors, took 50 ms an iteration with the
   default sparse solver and several times longer with ``klu``. The deck
   keeps the default.

Power deck stopped with 'timestep too small' (open)
   The deck of the logic alone stops at a clock edge after the header turns
   on, always reporting node ``clk``. At ``reltol`` of 1e-3 or 3e-4 it stops
   at the header's turn-on or at the release that follows, with or without a
   supply ramp, with ``trap``, ``itl4=100``, ``rshunt``, relaxed tolerances
   or a slowed switch gate. At 1e-4 from a full supply it ran on at typ and
   fast as far as it was let run; from a supply ramp it stopped at 1.18 us at
   typ and at the release at fast, and at the slow corner it failed its
   operating point while a MOS decoupling capacitor sat on ``vdd_seq``. The
   sequencer alone powers up cleanly from 0.1 V, and the logic with the
   sequencer tied to vdd runs on, so the cause lies in the two domains
   together. 10 fF of pin and wire on every input, and no decoupling, carried
   the slow corner through its wake-up. A first switch of 20 um saturated at
   300 uA against the crowbar current of a sequencer rising from vss and held
   its supply at 0.61 V, so the switch is 40 um.

Power deck far beyond its time
   At 1e-4 the 4,100 transistors take about 17 CPU-minutes a simulated
   microsecond (50 ms an iteration, most of it in the device models), so a
   calibration and the hold after it would take close to three hours a
   corner. The hold figures below come from the hold block alone, driven
   into hold with code 100 through its sequencer-side inputs with the clock
   running (2 us, about 3 CPU-minutes at 1e-4), and the header's off current
   from the switch alone.

.. list-table:: Logic supply current in hold (schematic, clock running)
   :header-rows: 1

   * - Part
     - typ
     - slow
     - fast
   * - Hold block, code 100
     - 22.0 nA
     - 2.9 nA
     - 0.900 uA
   * - Header off, at most (vdd across it)
     - 3 pA
     - under 1 pA
     - 0.8 nA

Array and whole circuit
-----------------------

Output moved 0.87% between 0.4 and 0.8 V
   A unit's current rises about 0.5% for each 10 mV on its drain even at
   L = 10 um, and the plain output cascode (gain near 22) let the sum node
   move 18 mV. The selected cascode's gate is now driven by a one-transistor
   booster that holds the sum node at a unit's gate voltage. The shift is
   0.013% at typ, 0.012% at slow and 0.03% at fast.

Regulation loop oscillated
   The first booster device was four units of L = 10 um, which put 260 fF on
   the sum node, so the sum pole fell next to the booster's pole and the
   calibrations ended 20% off. The booster is one short device with the same
   W/L; an output step settles in about 50 ns.

Regulation loop margin thin with the drawn sum node
   With 30 fF of wire on the sum node, as the drawn array will have, the
   margin of the output regulation loop fell to 60.5 degrees at fast, and to
   51 degrees at code 8, since the sum-node pole follows the cascode's gm.
   14 fF on the booster output brings the crossover from about 19 to about
   10 MHz: 79 to 82 degrees over the corners, and the output still settles
   in 68 to 99 ns.

Slow-corner operating points of the loop benches
   Newton fails at slow from the default starting point and the stepping
   fallback costs about 15 s an operating point. The loop bench gives
   starting guesses scaled by supply. Turning the stepping off lands the bias
   generator in its zero-current state, so it stays on.

Wake-up 11.6% off at 2 us after a short sleep (first attempt)
   After a 0.5 us sleep the bias generator's core nodes still held charge, so
   the start-up device stayed released and the core came up slowly. The core
   nodes are pulled to vss in sleep, so every wake-up starts alike. The
   wake-up bench then read 3.7% at typ against 3%.

Wake-up 3.7% off at typ (second and third attempts)
   The boost diode, a quarter of the replica's length, has a higher threshold
   in this kit, so in boost the gate line sat 10 to 20 mV above its hold value
   and settled back with the hold time constant (about 0.4 us) after the
   boost. Widening the boost diode from 4 to 5.3 um centres that step at typ,
   but it still spreads by 11 mV over the corners, and a shorter boost mirror
   to speed the amplifier in boost made the kick ring. With 1 us of hold
   settling left, the slow corner read -5.7% at 2 us.

Wake-up met by keeping the bias up in sleep (fix)
   The plan's fallback was taken: while a valid code is kept, the bias
   generator and the gate line stay up in sleep, with the output cascodes off,
   and a wake-up needs no boost. Sleep then draws the hold current less the
   output. The wake-up error at 2 us is 0.20% at typ, 0.23% at slow and 0.18%
   at fast. A sleep after an aborted or failed search still powers down, and
   the first calibration keeps the boost.

First search step decided before the gate line settled (crossing run)
   At ss, 1.08 V and -20 C with the low-resistance, low-capacitance passive
   corner, the calibration ended at code 128, +2.4%: the MSB was kept because
   the gate line was still settling from the boost when the first ramp ran,
   and every later bit was then cleared. The boost diode's step after the
   boost settles with the hold time constant, near 0.4 us, and the first ramp
   started only 14 cycles after the boost. The power-up is now 40 cycles, the
   boost still the first 20, and that crossing ends at -0.05%. Enable to done
   grows by 0.5 us, to 8.5 us at slow.

Output still 0.2% low 1.8 us after done
   With the longer power-up, the supply bench read its 1.2 V output 1.8 us
   after done at the slow corner and found it 0.19% below its final value, so
   the supply shift read 1.60% against 1.5%. When calibration ends, the dump
   cascode turns off and the unselected segments' drains fall to vss, which
   disturbs the gate line, and the line recovers with its hold time constant
   of about 0.4 us. The supply and calibration benches now read the output
   from 2.3 us after done at the slow corner (supply shift 1.41%).

Calibration bench took 12 minutes a run
   Kit buffers on every pin and control line, a 2 ns step limit and
   ``reltol=1e-4`` gave 2,900 time points and 9,600 iterations for each
   microsecond. The logic's own output cells drive the control lines (the
   co-simulation bridge stands for them, the gate-level view has them), the
   whole-circuit decks use a 10 ns step limit and the default tolerances, and
   a calibration takes about 2 minutes.

Measures overwrote node vectors
   In the decks' control blocks, ``let fail = ...`` replaced the node vector
   ``fail``, and ``>`` in a ``let`` line is a redirection. Measures use other
   names and ``gt``, and their arithmetic moved into ``benches/measure.py``.

Operating point failed for half the slow-corner samples
   With mismatch at the slow corner, five of ten calibration runs stopped at
   the operating point. The whole-circuit decks now start every source at
   zero, ramp the supply in 50 ns and run from there (``uic``), as a power-up
   does; all ten samples then run.

Power bench does not complete
   With the logic as 3,206 kit-cell transistors, the run took 4 to 8
   CPU-minutes for each simulated microsecond in development, about an hour
   for a calibration, and stopped with 'timestep too small' at node ``iref``:
   at 2.3 us with the default integrator and at 0.73 us with ``gear``. A
   first cause was real: during the boost ``vcas`` is still rising, so the
   reference cascode left the bench's reference current no path, and the
   ``iref`` pin now stays parked until the boost ends. From the supply ramp
   the run still stops at 16 to 27 ns at typ and slow, and runs past its
   5-minute limit at fast, so ``cal_power`` and ``hold_current`` stand in the
   pending list with the analog blocks' own figures from the co-simulated
   wake-up bench.

DNL sweep took over ten minutes a run
   With the output regulation loop, every DC point needed gmin and source
   stepping. The DNL bench is a transient staircase instead, 200 ns a code,
   from code 255 down to 0 so that no step starts the output loop from its
   rail at code 0; ``measure.py`` reads each code over 60 to 95% of its
   period.

DNL loop lost its state
   Each ``op`` opens a new plot, where the loop's vectors are gone. The DNL
   bench sweeps one code value with a DC analysis and decodes its bits, which
   is also six times faster.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench once, outside CI, at the
crossings of the ranges that the locked corners leave out: fast_low (ff,
1.08 V, 85 C, best-case passives), slow_passive_fast (ss, 1.08 V, -20 C,
best-case passives) and fast_passive_slow (ff, 1.32 V, 85 C, worst-case
passives). The slow and cold crossing is the locked slow corner. Figures are
from the schematic, worst of the three, on 2026-12-20; no mismatch was run at
the crossings.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Calibrated output error
     - within 3%
     - +0.48%
     - fast_passive_slow
   * - Enable to done
     - 10 us
     - 8.53 us
     - fast_passive_slow
   * - Output error 2 us after wake-up
     - 3%
     - 0.25%
     - fast_passive_slow
   * - Bias generator start-up
     - 2 us
     - 1.58 us
     - fast_passive_slow
   * - Bias generator phase margin
     - 60 deg
     - 72.8 deg
     - fast_low
   * - Ramp capacitance ratio, reset residue, leakage
     - 0.2%, 0.1%, 0.1%
     - -0.14%, -0.021%, +0.018%
     - slow_passive_fast, fast_passive_slow
   * - Comparator delay, bias 40% low
     - 40 ns
     - 13.8 ns
     - slow_passive_fast
   * - Output regulation loop margin and settling
     - 60 deg, 200 ns
     - 79.8 deg, 89 ns
     - fast_low, fast_passive_slow
   * - Arbiter grants the first request, never both
     - pass
     - pass
     - all
   * - Bias generator powered down
     - 10 nA
     - 12.4 nA (missed, as at the fast corner)
     - fast_passive_slow

The rows held at the typical corner alone (comparator on-current, bias
generator hold current) exceed their typical-corner budgets at the fast
crossings by design, since the bias follows the corners: 10.0 uA and
0.49 uA.
