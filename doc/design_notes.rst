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

Restart latch and joined boost gates, withdrawn
   A second bias generator was built against the ``recal`` collapse (the
   entries below, down to the gate line 2% off after a boost, record it). It
   restarted a stopped core and ended ``recal`` at +0.68% (slow) and +1.38%
   (fast), but its boost left the gate line up to +6.4% high 1 us after the
   boost under mismatch (restart bench, typ, sample 8 of 10, against +2.2% at
   nominal), and in the CI run of c9c6e4a the first search step then went the
   wrong way: the calibration ended at code 127, -11.9%, in typ sample 8 and
   at -3.7% in slow sample 8. The previous bias generator was restored, with
   the comparator tap's isolation kept. The figures in the entries below are
   those of the withdrawn design.

Recal stopped the running core
   A ``recal`` from hold, or during a search, boosted a core that was still
   running, and the boost mirror's gate, waiting at vdd, lifted the mirror
   gate and stopped the core: code 255 and -98% at the second ``done`` (recal
   bench, typ). The logic now starts such a search from power-down, as the
   first one starts: while ``pwr`` is high the sequencer first holds it low
   for four cycles (200 ns), which discharges the core and the gate line
   through their power-down switches, and the boost and the kick then meet
   a cold core. The recal bench ends with the same code as the first search
   and ``fail`` low: +0.09% (typ), +1.17% (slow) and +1.13% (fast), from
   development runs with the drawn array extracted and the previous
   powered-down fixes.

Boost on a running core stopped it
   The boost mirror's gate waited at vdd and was joined to the mirror gate by
   ``boost``. On a running core the charge it brought lifted the mirror gate
   to 1.0 V at typ, and the array current fell to 8.5 nA, with nothing left to
   restart the core (restart bench, typ). The boost mirror is now switched at
   its drain, and its gate, ``boost_gate``, is joined to the mirror gate only
   during the boost and left holding that voltage afterwards, so that the next
   join moves the mirror gate by millivolts. A boost of the running core now
   moves the mirror gate by 0.14, 0.18 and 0.12 mV at typ, slow and fast.

Core left in its zero-current state with pwr high
   The kick came only from the rising edge of ``pwr``. A core held without
   current by a bench switch and then released stayed at 0.5 nA. A latch,
   armed by one mirror unit once the core runs, now re-arms the kick when it
   trips: on ``pwr`` low, and on a rise of the mirror gate. The rise is held on
   a capacitor that only the core's own current clears, so a core that stays
   without current keeps the kick on. The restart bench reads 0.75, 1.19 and
   1.18 us at typ, slow and fast.

Rise detector tied to vss broke the supply row
   The first rise detector held its capacitor's lower plate at vss through a
   copy of the core current. For a fast supply step that plate was a load to
   ground on the mirror gate, 1 to 5% of the gate's capacitance, and the
   whole-circuit supply row read 1.8 to 8.2% at slow. The plate is now held at
   vdd by a mirror unit whose gate is the mirror gate: it follows supply steps,
   turns off the moment the mirror gate rises, and lets the capacitor lift the
   plate above vdd, where a pmos trips the latch. The mirror gate follows a
   3 MHz supply ripple by 99.5% (99.2% at the first landing), and the supply
   row reads 0.40, 0.64 and 0.23% at typ, slow and fast.

Boost mirror on the mirror gate slowed the loop
   With the boost mirror kept on the mirror gate and switched at its drain, its
   gates added 2.7 pF. The loop crossed over at 82 kHz, and start-up took 3.7 to
   4.8 us and the restart 3.7 to 4.0 us. A three times larger amplifier tail
   met both but raised the hold current above the first landing's. Joining the
   boost gates only in boost removed the load. A smaller mirror unit
   (w = 0.25 um, l = 1 um, a quarter of the area at the same W/L) keeps the
   boost gates at 0.6 pF and the drain switches' channel charge small.

Mirror units of two lengths spread the array current
   With the core's pmos at l = 8 um and the line mirror at l = 2 um, to cut the
   boost mirror's area at four times the density, the array current read +48%
   at fast, and the line row 30%/V at slow from the lost headroom. Every device
   on the mirror gate is now the same unit (0.78, 0.59 and 1.02 uA at typ, slow
   and fast).

Half the core current slowed start-up
   With 0.05 uA a core branch the core's nodes charged slowly after the kick,
   and start-up took 2.2 to 4.7 us. The branches stay at 0.1 uA, and the hold
   current is cut in the cascode branch (0.05 uA) and in leakage.

Longer nmos switches leaked more at the fast corner
   Control inverters and switches lengthened to l = 0.5 um leaked 5.5 nA each at
   the fast corner against 0.52 nA at l = 0.13 um, since the kit's halo
   implants give the shortest lv nmos the highest threshold, and the
   powered-down current rose to 37 nA. Every nmos that is off in hold or in
   sleep is at minimum length, every such pmos at l = 0.5 um; the amplifier's
   tail and the kick device are stacked with a switch on ``pwr``, and a pull-up
   holds the comparator output mirror off. The powered-down current is 0.48,
   0.19 and 8.5 nA at typ, slow and fast (12.5 nA at fast before).

Cascode gate slow to settle after a cold start (open)
   The cascode branch runs at 0.05 uA, half its first current, for the hold
   current. After a boosted start from sleep the cold kick leaves the core at
   about four times its current during the boost, the x16 cascode replica
   lifts ``vcas`` 200 mV above its final value at typ, and the halved branch
   brings it back in 13.3, 0.9 and 10.1 us at typ, slow and fast (startup
   bench, within 20 mV) against 5.0, 7.1 and 1.6 us at the first landing. A
   weaker kick (l = 10 and 20 um) left ``vcas`` low at slow instead and slowed
   the restart to 2.1 us. The calibration rows hold (+0.36 to +0.58%), and the
   branch's current is the trade to decide.

Gate line 2% off 1 us after a boost (missed)
   The restart bench reads the array unit current 1 us after a 1 us boost of
   the running core against 0.3%. Three attempts:

   * Boost mirror on the mirror gate, switched at its drain, with a pmos dummy
     whose channel returns the charge of the drain switches: -0.16% at typ,
     +2.3% at slow and -2.2% at fast. The dummy size that cancels the kick is 55
     units at slow and over 70 at fast, and the dummy's plate on ``boost``
     coupled the mirror gate to ground (supply row 2.1% at slow).
   * Boost gates joined only in boost, dummy on ``boost_gate``: +2.1%, +2.1% and
     +2.9%. The join leaves the mirror gate about 5 mV low at typ, and the loop,
     with the boost gates joined, takes about 2 us to recover, so the boost runs
     at 16.6 to 17.2 times against 16.
   * As the second, with a capacitor in place of the dummy, driven from a node
     that swings as the boost drains do, and with the amplifier's tail and
     loads both four times larger in boost: +3.8%, +4.1% and +3.5%, and a phase
     margin of 55 to 58 degrees.

   The bench's stand-in of the array's boost diode also holds the line 5 mV
   above its hold value during the boost at fast and 1.9 mV below at slow,
   which alone leaves about 0.5% at fast after 1 us. The row stands in the
   pending list with the second attempt, the design kept.

Powered-down current of 15.6 nA at the fast corner
   ``bias_dc`` read 15.6 nA at fast with ``pwr`` low against 10 nA (0.44 nA
   at typ, 0.08 nA at slow); the comparator tap's isolation pair had raised
   it from 12.5 nA. A copy of the bench with a 0 V source at each device's
   drain and supply terminals split it as below. The bench reads 2 to 3 us
   after ``pwr`` falls, while the line mirror's leakage is still charging its
   drain towards vdd; held powered down, the block draws 17.3 nA.

   .. list-table:: Powered-down current at fast, bias_dc, development run
      :header-rows: 1

      * - Path to vss
        - 28 to 29 us
        - Held
      * - Kick device XM14, l = 5 um, gate at vss
        - 2.72 nA
        - 2.72 nA
      * - Line switch XM36, fed by the 240 line mirror units
        - 2.31 nA
        - 4.26 nA
      * - Cascode gate pull-down XM16, fed by XM31 and XM22
        - 2.10 nA
        - 2.10 nA
      * - Control inverters and the guard's driver, nmos off
        - 2.10 nA
        - 2.10 nA
      * - Amplifier tail XM7 and XM38, l = 5 um, gates at vss
        - 1.96 nA
        - 1.96 nA
      * - XM24 through XM25, the tap floating at 1.10 V
        - 1.53 nA
        - 1.53 nA
      * - XMcs1 from the mirror gate at vdd into the guard
        - 1.13 nA
        - 1.13 nA
      * - Comparator output mirror through XM35
        - 0.82 nA
        - 0.82 nA
      * - Core pull-downs XM40 and XM41
        - 0.30 nA
        - 0.30 nA
      * - Gate tunnelling of the devices held on
        - 0.65 nA
        - 0.41 nA

   Three attempts, development runs of ``bias_dc`` at fast:

   * The kick device and the amplifier's tail are stacked with a
     minimum-length switch on ``pwr`` at their foot: 11.6 nA (13.3 nA held).
   * The guard also held the pair's middle node at vss with ``pwr`` low, so
     XMcs1 had the supply across it, and the tap, left floating, settled at
     1.10 V and opened XM24. The guard's driver is now a nor of ``cal`` and
     ``pwr``, and a thick-oxide pmos pulls the tap to vdd while powered down:
     8.57 nA (10.3 nA held). Releasing the guard alone read 9.90 nA, as the
     pair's leakage charges the tap by about 10 mV/us.
   * The line switch, with 1.3 V across it once the mirror's leakage has
     charged its drain, is a stacked pair of 1 um devices: 6.49 nA (6.43 nA
     held). A pair of 2 um devices read 7.03 nA, but doubled the gate
     tunnelling from ``pwr`` into the line, which rises with the supply, and
     the line row read 0.69%/V at fast against 0.50%/V.

   With the third, ``bias_dc`` reads 0.21, 0.06 and 6.49 nA at typ, slow and
   fast. Its other currents moved by under 0.02%, the line row by under
   0.1%/V towards zero, and the phase margin by under 0.01 degree. Start-up
   is 0.01 to 0.08 us faster; the cascode gate settles 0.13 us later at typ
   (5.10 us) and 0.10 us later at fast (1.65 us), 0.03 us sooner at slow.
   ``wakeup`` at typ reads 0.248% at 2 us as before. Of the 6.5 nA left, the
   cascode boost mirror XM31 leaks 1.9 nA into the cascode gate pull-down and
   the three control inverters 1.6 nA.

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
the logic and the trial code are clamped low by a nor3 of the sequencer's
inverted flop and the isolation on two inputs, and the other internal signals
are clamped high by a nand2 with the release low, so a floating input never
finds a path between the supplies, and the off network is a series pair.

.. list-table:: Storage of the hold block
   :header-rows: 1

   * - Element
     - Kind
     - Holds
   * - ``pwr``, ``outsel``, ``rnd``, ``done``, ``fail``
     - flops, loaded on every edge while the sequencer runs
     - the lines and pins that must stay in hold and sleep
   * - ``kept[7:0]``
     - latches, open while the sequencer applies a trial code and for the cycle after Finish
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

The sequence counts cycles and runs on a 20 MHz clock, the most that the
power-up allows: its 40 cycles must last 2 us. The timeout counts a grant
that arrives within 16 cycles of the release, which covers the slowest legal
reference ramp (0.44 us, with 40 ns of comparator delay) up to 33 MHz. The
early check flags a reference comparator that fires within 4 cycles of the
release; that never flags a crossing at 0.33 us above 12 MHz and always
flags one before 0.1 us (0.14 us with the comparator) below 28 MHz. Enable
to done takes about 101 cycles plus the eight ramps, each rounded up to the
next edge; it stays within 10 us at 20 MHz at every locked corner, and at
17.5 MHz it misses 10 us at the slow corner. A stopped or interrupted clock
is not detected: the ramps keep running without it, and telling that apart
from a slow ramp would need a timer that does not count the clock.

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
   corner. The power bench therefore takes the logic's hold current from
   the hold block alone, driven into hold through its sequencer-side inputs
   with the code that the co-simulated circuit calibrated to and the clock
   running (``benches/logic_hold.sp``, 2 us, about 3 CPU-minutes), and the
   header's off current from the switch alone with the sequencer's supply at
   vss. The logic's current while calibrating is not simulated, so
   ``cal_power`` stays pending with the analog blocks' figure. The deck of
   both blocks through a calibration was removed. The table below is from
   the development runs with code 100.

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

Calibration power of the logic as transistors (open)
   Four attempts at the logic's power through a calibration, typ,
   development runs of 2026-12-21. The deck of the first three held the
   logic alone as kit-cell transistors (both blocks and the header, 4,170
   transistors), drove ``clk``, ``rst_n`` and ``en`` as the whole-circuit
   benches do with the grants held low, and was not kept.

   1. Model cards. Each kit transistor is a subcircuit with its own PSP
      model card, 4,170 cards in all; the device models take 23 to 40 ms a
      Newton iteration, 5 to 9 us a device. One card for each device type
      ran 1.7 times faster, but the kit's cards depend on each device's
      width, length and finger count, so it is not the kit's model and was
      dropped.
   2. Larger steps. With the whole-circuit decks' 10 ns step limit the run
      stops with 'timestep too small' at the internal node of the hold
      block's tie-high cell when the header turns the sequencer on: at
      203 ns with ``reltol`` 1e-3, at 275 ns with 1e-4. With 0.1 ns steps
      forced through the turn-on by a dummy source's corners it passes at
      1e-4 and then runs at 18 CPU-minutes a simulated microsecond, close
      to three hours a calibration; at 1e-3 it stops at the same node 6 ns
      after the forced steps end.
   3. A window. The same deck, at 1e-4 with the forced steps through the
      turn-on, ran to 1.175 us in 30 CPU-minutes before it stopped with
      'timestep too small' at a node of the hold block's decoder. From
      0.4 us, two cycles after the turn-on, to 1.175 us, in the sequencer's
      power-up count with the clock running, the logic drew 28.1 uA
      (28.4 uA to 0.8 us, 27.8 uA after), 33.7 uW; before ``en`` it drew
      4.1 uA. With the analog blocks' 50.6 uW the calibration power would
      be about 84 uW if the search's cycles drew as the power-up's do,
      against 170 uW. The search's own cycles were not simulated.
   4. The kit's Liberty. The gate-level netlist in Icarus, driven through
      the same window, read by sta against the kit's typical Liberty
      (1.2 V, 25 C), gives 71.7 uW, 2.1 times the transistors' 33.7 uW;
      close to nine tenths of it is the flops' internal power, which the Liberty
      puts at 10 to 35 fJ a clock edge. Through a whole calibration, with
      the inputs that the co-simulated circuit gave the logic, it gives
      74.1 uW, 3% above the power-up window, and 124.7 uW with the analog
      blocks. The power bench now runs this at typ and prints
      ``logic_cal_liberty_uw`` and ``cal_power_liberty_uw``
      (``tb/logic_activity_tb.sv``, ``benches/logic_power.tcl``). In the
      local CI run of 31a074e the gate-level run's record ends with
      ``done`` high at 9,125.5 ns and code 121 with ``fail`` low, as the
      co-simulated circuit does at 9,125.8 ns.

   The row's own figure, with the logic as transistors through the whole
   calibration, therefore stays pending; the Liberty figure stands beside it
   and reads about twice the transistors in the one window both ran.

Logic flow
~~~~~~~~~~

Each logic block goes through the kit's stock OpenROAD flow on its own, from
the RTL to a routed layout (``flow/run.sh``, ``make flow``, the ``flow``
bench). Synthesis is the flow's own, reading the RTL through ``read_slang``
(``SYNTH_HDL_FRONTEND = slang``); the kit cells that the hold block
instantiates are Liberty cells to it and pass through synthesis unchanged.
Each block's results stay in ``build/flow/BLOCK``: the routed netlist
``results/ihp-sg13g2/BLOCK/base/6_final.v``, the same netlist as kit-cell
subcircuits for ngspice (``6_final.cdl``, with ``VDD`` and ``VSS`` ports), the
routed layout, and ``cells.txt`` and ``inserted.txt``, the cells by kind and
those that the flow added. The bench reads each block again in ``sta``, one
corner's Liberty alone a session, with that corner's parasitics extracted
from the routed layout by the flow's rules and scaled by 1.1 (slow) or 0.9
(fast) in resistance and capacitance, and a 5% derate (0.95 early, 1.05
late). ``flow/report.py`` prints the router's violations over both blocks
and the worst setup, hold, recovery, removal or gating slack of each corner.
The Liberty corners are the flow's: slow at 1.08 V, 125 C and fast at
1.32 V, -40 C.

.. list-table:: Flow settings that mattered
   :header-rows: 1

   * - Setting
     - Value
     - Why
   * - ``CORNERS``
     - slow fast, each with its Liberty
     - the flow repairs both corners, not the typical one alone
   * - ``SKIP_CTS_REPAIR_TIMING``, ``POST_CTS_TCL``
     - 1, ``flow/post_cts.tcl``
     - the port budgets are read again from the built tree before the repair
   * - ``HOLD_SLACK_MARGIN``
     - 0.05 ns
     - at 0.2 ns the repair put 44 hold buffers into the sequencer
   * - ``CTS_CLUSTER_SIZE``, ``CTS_BUF_DISTANCE``
     - 8, 100 um
     - the Liberty's fanout limit of 8 holds for the clock tree too
   * - ``MAKE_TRACKS``, ``FASTROUTE_TCL``
     - 0.48 by 0.42 um on Metal1 to Metal5, adjustment 0.3
     - tracks on the cells' own grid
   * - ``CORE_MARGIN``
     - 22 um
     - see the spacing violation below
   * - ``FILL_CELLS``
     - ``sg13g2_fill_1``, ``sg13g2_fill_2``
     - no decaps, which would add to the hold leakage in the power bench
   * - ``ABC_AREA``
     - 1
     - the speed script put a ``buf_16`` on the hold block's decoder select
   * - ``PRE_FLOORPLAN_TCL`` (hold)
     - ``flow/keep_cells.tcl``
     - the 89 instantiated kit cells and their nets are ``dont_touch``
   * - ``DONT_BUFFER_PORTS`` (hold)
     - 1
     - no buffer on an input that floats while the sequencer is off, and
       none on the 62 decoder outputs
   * - ``SKIP_REPORT_METRICS`` (hold)
     - 1
     - see the report that never ended below
   * - ``DONT_USE_CELLS``, ``CTS_BUF_LIST`` (hold)
     - every cell of drive 2 and more; ``buf_1``
     - every cell of the hold block leaks in hold; see the hold current below

The boundary budgets are in the SDC of each block (``flow/sequencer.sdc``,
``flow/hold.sdc``), counted from the mean clock arrival at the block's
registers. A line between the blocks that starts at a flop gets 10 ns in the
launching block and leaves 40 ns to the other, the analog control lines must
settle within half a cycle, and the grants, ``en`` and the wake flag, which
enter two-flop synchronisers, arrive up to half a cycle late. The
sequencer's outputs change 0.1 ns after the edge at the soonest, so the
repair puts its hold buffers into the sequencer, which is off in hold, and
none into the hold block. ``rst_n``, ``en`` and ``recal`` have no relation to
the clock at the hold block, and keep a bound of half a cycle through it with
no hold, gating or recovery check: the clock input gate is closed while
``rst_n`` is low, and ``seq_power`` takes the wake flag on a falling edge as a
synchroniser's first stage. The kept-code latches open on the sequencer's
``use_trial`` flop rather than on a clock, and stay untimed with ``code``.

.. list-table:: Routed blocks (flow bench, development run of 2026-12-21 on the design with the kept-code latches open through the search)
   :header-rows: 1

   * - Figure
     - Sequencer
     - Hold block
   * - Cells, fillers aside
     - 461
     - 159
   * - Clock buffers, tree loads
     - 9 ``buf_4``, 1 ``inv_1``
     - 3 ``buf_1``, 1 ``inv_1``
   * - Hold buffers (``dlygate4sd3_1``)
     - 17
     - 0
   * - Port buffers, repair buffers
     - 35, 11
     - 0, 1 ``buf_1``
   * - Tie cells, decaps
     - 1 ``tiehi``, 0
     - 1 ``tiehi``, 0
   * - Fillers (``fill_1``, ``fill_2``)
     - 148, 2,211
     - 50, 813
   * - Die
     - 165 by 165 um
     - 115 by 115 um
   * - Routing violations
     - 0
     - 0
   * - Worst slack, slow
     - 0.247 ns
     - 0.192 ns
   * - Worst slack, fast
     - 0.047 ns
     - 0.084 ns
   * - Flow time on one core
     - 85 s
     - 56 s

The two blocks run side by side, one core each; the bench took 2 min 45 s
in a run of 4b1eddb (``signoff sim ... flow --corner typ``). Every slack above is a hold,
removal or boundary figure: the worst setup slack is over 9 ns at both
corners. The worst fast figure is the sequencer's pass-through of a held line
(``fail_held`` to ``fail_next``) against the hold block's 0.1 ns.

RSZ-3006 at global placement
   With the hold block's kit cells ``dont_touch``, the resizer tried to buffer
   ``equal_n[2]`` (16 decoder loads) ahead of its loads and stopped, since it
   can't place a buffer before a kept pin. The nets on those cells are kept
   too, the clock nets aside. Ten nets in the hold block therefore stay
   above the Liberty's fanout of 8, up to 22 (the clamps' release and
   isolation and the decoder's predecode, 19 on ``seq_rst_n``); at 50 ns the
   slews they give are no concern, but the limit is not met (open).

Hold block's report never ended
   ``en`` and ``recal`` open the clock input gate, ahead of the port budgets'
   reference pin, and the flow's own ``report_checks -from`` after global
   routing ran for over 5 minutes. ``SKIP_REPORT_METRICS`` is set for the
   hold block.

One spacing violation at the die edge
   With the platform's ``CORE_MARGIN`` of 17.5 um, the sequencer's ``clk``
   pin on Metal3 sat 0.1 um from a via stack of the power ring. The router
   kept that one violation through every iteration, at about a minute each.
   A margin of 22 um moves the ring off the pins.

Negative slack from the reset pin
   Timed as a pin half a cycle late, ``rst_n`` missed the recovery and setup
   of ``seq_power``, which is clocked on the falling edge, by 1.2 ns at slow.
   The three asynchronous pins are bounded by ``set_max_delay`` instead, as
   above.

Final report stopped in the GUI
   With that bound, a path from ``rst_n`` ran through the clock input gate
   into the tree and ended at the tree's dummy load, which has no output net,
   and the flow's picture of the worst path hung. The pins' paths through
   ``clock_input/X`` are false.

Flow stopped under make -j
   Run from ``make -j4``, the stock flow took the jobserver with the
   make flags and ran its steps out of order: the hold block stopped with no
   rule for ``2_1_floorplan.sdc``. ``flow/run.sh`` now starts it without the
   calling make's flags.

Hold buffers in the hold block
   Six delay cells went onto the held flops' inputs from the sequencer,
   timed from 0 ns at the port. The sequencer now keeps its outputs 0.1 ns
   after the edge, and the hold block had no hold buffer; with the smallest
   drives alone (below) it has one.

Hold current at fast over 3 uA with the routed hold block
   The power bench now holds the hold block as the flow leaves it
   (``build/logic/scout_bias_hold_routed.spice``, made from ``6_final.v`` by
   ``flow/hold_spice.ys`` and ``rtl/kit_spice.py``), clock tree, buffers and
   tie cell included. With the flow's own sizes, 203 cells among them three
   ``buf_4`` in the clock tree, a ``buf_8`` and twenty cells of drive 2, the
   logic drew 1.143 uA in hold at fast and the hold current read 3.10 uA
   against 3 uA (power bench, fast, development run). The hold block now
   takes the smallest drive of each cell alone (``DONT_USE_CELLS`` and
   ``CTS_BUF_LIST`` in ``flow/hold.mk``): 198 cells, 0.998 uA, and
   2.955 uA in all. The yosys netlist of the same block, 173 cells, drew
   0.902 uA; the flow's area mapping still uses 51 ``nand2`` and 25
   ``inv`` against its 28 and 14.

Routed hold block stopped at typ with 'timestep too small'
   In the first CI run with the routed hold block, its deck in the power
   bench stopped at 610 ns at typ, at the wake latch (the a21o fed back on
   itself) as ``sleep`` rose; slow and fast ran. The netlist had no wire on
   any net. Each routed net now carries its capacitance from the flow's own
   extraction (``flow/wire_caps.py``: the slow corner's SPEF less its 1.1,
   coupling counted to ground, 226 nets, 961 fF in all), and the deck runs
   at typ: 23.3 nA in hold (development run of the deck alone).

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

Power and model benches lost the co-simulation in a clone with capitals
   In a clean clone under ``/tmp/tmp.t60zqHc88E`` the power and model benches
   stopped at once: their decks named the logic's vvp by its absolute path,
   which ngspice lower-cased on the model line, and Icarus found no file. The
   decks of signoff's own runs link it into the run folder. ``prepare`` in
   ``benches/power.py`` now links every ``$ROOT`` path into the run folder
   under a lower-case name and names the link.

Hand-over
---------

The second round of work made ``done`` mean a valid output. Figures are
from ``signoff sim`` runs of ``array_handover`` (the array, its control and
the bias generator at code 121) and of ``calibrate``, on the schematic.

Output 12 to 20% low at done
   When ``cal`` fell, the dump cascode turned off, the unselected units'
   drains fell to vss and their channel charge came off the gate line, which
   dipped 4.5 to 10.8 mV and took about 2 us to recover. Every cell now has
   a gate switch: a series pair from the line, a guard that lifts the pair's
   middle node once it is off, a hold-off device on the unit's gate and a
   dummy on the line. The logic releases the unselected cells one cycle after
   the hand-over, while the dump still holds their drains, and turns the dump
   off four cycles later. The error at ``done`` fell to -1.3% at typ.

Line dipped 0.45 mV when the cells were released
   Both switches of each pair dumped their channel charge on the line, whose
   capacitance is far larger than a unit's gate, and the half-size dummy took
   back a third of it. Sizes were set against the bench: 0.15 um switches
   with a 0.15 um dummy overshot by 0.19 mV, and a 0.23 um line switch now
   leaves -0.06 to +0.07 mV over the corners.

Sum node fell 136 mV at the hand-over
   Cascode A's gate starts from vss and the booster charges it at 63 nA, so
   when B's gate was pulled down at once both cascodes starved the sum node,
   the selected units left saturation and the line dipped 0.9 mV. Letting B's
   gate float left the booster no error to act on, and at the slow corner A
   had not turned on 300 ns later. B's gate is now let down at one unit's
   current, under the booster's slew, so the loop hands the current from B to
   A within 200 ns at every corner; the dump's edge clears B's gate.

Comparator bias kicked the mirror gate 0.86 mV
   The comparator tap on the bias generator's mirror gate changed its channel
   when ``cal`` fell, and the loop took about 2 us to settle the kick (-1% of
   output at ``done``). The tap is isolated by a pmos series pair whose middle
   node is pulled to vss after a delay, with a dummy (kick under 0.1 mV).

Hold current differed from the calibration at 85 C
   Thin-oxide off devices leak about 0.2 nA at 85 C at the fast corner. The
   units' hold-off devices, on the line through the gate switches of every
   cell while calibrating but of the selected cells only in hold, moved the
   line 0.19 mV (+0.5%) between calibration and hold, and the isolation
   pair's guard pulled the mirror gate 0.37 mV while calibrating. Both are
   thick-oxide devices now; the line moves 0.01 mV between the two states.

Output at done, after the fixes
   ``array_handover`` reads the output 300 ns after the dump turns off
   within 0.10% (slow), 0.02% (typ) and 0.13% (fast) of its value 2.5 us
   later. ``done`` comes 14 cycles after the hand-over begins, which puts
   enable to done at 8.83 us at typ and 9.13 us at slow.

Output at done 0.3 to 0.8% high on the drawn array (fourth attempt)
   With the array extracted, ``array_handover`` read +0.32% (typ), +0.13%
   (slow) and +0.79% (fast) against 0.2%, and the calibration's output at
   ``done`` stood +0.31% (typ) and +0.84% (fast) above its value 3 us later.
   Tying groups of the extracted coupling capacitors to vss in turn found
   two causes. The gate switches' middle nodes, which the guards lift by
   about 0.6 V at the release, couple 6.5 fF to the gate line over the 35
   cells; their link to the guard now runs on metal1 below the row (5.6 fF
   left). The dump cascode turned off at the hand-over and left the dump and
   the unselected drains floating; at the fast corner the off units' leakage
   (1.15 nA a unit at ff, 85 C) pulled them from 0.21 V to vss over a
   microsecond, and the drain wiring (7 fF between neighbouring drain
   tracks) drew that edge out of the selected cells' drains (+4.5 nA in the
   one-unit cell 300 ns after the hand-over). The dump is now pulled to vss
   when its cascode turns off, so that edge is over in nanoseconds, nine
   cycles before ``done``. Tried and dropped: thick-oxide steering switches
   (no change, and 20 mV across them at slow); the dump cascode kept on in
   hold with four units on the dump, which settled the dump within 200 ns
   (+0.08%, -0.09% and +0.17% at the three corners) but passed the off
   units' leakage in hold and took ``hold_current`` to 3.13 uA at fast; its
   gate moved to the booster's output in hold (+0.30% at slow in the
   calibration); a line switch widened to 0.33 um against the middle nodes'
   wiring, which with the pull-down left slow at -0.33%. With the pull-down
   and the 0.23 um line switch the output at ``done`` stands +0.08% (typ),
   -0.06% (slow) and +0.10% (fast) from its value 3 us later (calibrate), the
   hold current at fast is 2.86 uA (power), and ``array_handover``, which
   reads 300 ns after the dump turns off rather than the 450 ns to ``done``,
   gives +0.00%, -0.24% and +0.12%: the dump's fall moves the gate line at
   slow, and that row stays in the pending list. Development runs with the
   drawn array extracted.

Whole-circuit benches three times slower on the drawn array
   Magic's extraction of the array holds 682 devices, every unit and the
   103 dummies of the ring among them, and a calibration took about
   9 minutes at typ against 2.2 on the schematic, which would have put the
   sign-off near 80 minutes on 8 cores. The whole-circuit configuration
   simulates the project's own view of that extraction
   (``layout/reduce_extracted.py``, ``make extract``): parallel devices of
   equal size merged with ``m`` (a segment's eight units share every net),
   devices with every terminal on one net dropped, and every capacitor kept.
   It holds 288 devices, and a calibration at typ gave the same figures to
   the last digit as Magic's full netlist (-0.41275% at done, +0.33619%
   settling) in 5.3 minutes under load. A segment's units then share one
   mismatch draw, as they do in the schematic.

Sign-off over its 30 minutes
   The CI run of 5f2b673 took 57 minutes on 8 cores, and a local run of the
   same commit on a clean clone 47 minutes: 340 CPU-minutes of runs, of
   which 136 for the 33 calibrations, 93 for the 60 DNL sweeps (slow sample
   8 alone 22 minutes, through ngspice's fallbacks at many codes) and 80 for
   the other whole-circuit runs. Each corner holds 11 calibrations (10 with
   mismatch), 20 DNL sweeps and six more whole-circuit runs of 12 to 22.5 us;
   the whole-circuit runs alone come to about 750 simulated microseconds. A
   calibration on the drawn array at typ took 3.3 CPU-minutes alone and 3.5
   with seven in parallel: 8,960 time points and 26,100 Newton iterations for
   14.2 us, 5 ms of device models an iteration. Beside it the schematic array
   took 8,930 points and 2.5 minutes against 2.9, so the extraction costs
   about 15%. About 28
   of the 31 time points of a 50 ns clock cycle follow the clock source:
   after each of its four corners ngspice cuts the step to a tenth of the
   1 ns edge. A clock given to the co-simulation as a digital source
   (``d_source``) cut the points to 3,640 and the run time by half, with the
   same code and output, but the Icarus bridge reported six time reversals a
   run: it cannot take back a step that ngspice rejects after a digital
   event, so an input may reach the logic late. It was not adopted, and CI
   stays over its 30 minutes. A higher iteration limit for each DC point
   (``itl2`` of 400) did not shorten DNL slow sample 8: it met fewer
   fallbacks but was still running after 22 minutes, beside the CI run, and
   was stopped.

   Slower clock edges were tried next (calibrate at typ, development runs
   of 2026-12-21, three in parallel). The clock reaches only the
   co-simulated logic, so its edges set nothing but the simulator's steps.
   With 1 ns edges the run took 8,961 time points and 207 s; with 5 ns edges
   7,804 points and 191 s, the same code and done 0.8 ns later; with a
   triangle of 24 ns edges 9,409 points and 210 s. The clock's corners are
   therefore not where most points go, contrary to the estimate above, and
   8% was not worth a bench clock that no longer looks like a clock. The
   edges stay at 1 ns.

   With the model, logic and flow benches added, the local ``.ci/run`` of
   7ade2cf on a clean clone took 2,894 s (48 minutes): 2,537 s for the rows,
   183 s for the three faults of the whole-circuit configuration, and the
   rest for the build (the hold block's flow among it, about 1.7 minutes)
   and the drawn array's configuration. Three attempts are recorded above
   (a digital clock, a higher DC iteration limit, slower clock edges).

   The local ``.ci/run`` of 29aba80 on a clean clone took 1,498 s (25
   minutes): 1,279 s for the rows and 98 s for the faults. A calibration took
   2.1 minutes at the median against 3.6, and the slowest DNL sweep 1.4
   minutes against 22.5 (slow sample 8 of the earlier run, through ngspice's
   fallbacks). Calibrations of the earlier design's analog blocks, run on the
   same day, took about 2 minutes as well, so the machine rather than the
   design made most of the difference, and on a machine as slow as that of
   the earlier run the sign-off would again exceed 30 minutes.

Hold current at fast against the plan's 2.7 uA (open)
   The revised plan budgets 2.3 uA for hold at fast and asks for 2.7 uA at
   most; the specification's limit is 3 uA. With the hold block as the flow
   leaves it the power bench reads 2.955 uA at fast (development run,
   2026-12-21). A copy of the power bench's circuit deck with a meter on
   each block's supply split the analog 1.957 uA as follows (fast,
   development run of the same day, code 90):

   .. list-table::
      :header-rows: 1

      * - Block
        - Hold current at fast
      * - bias generator, the gate line's 48-unit replica current included
        - 1.536 uA
      * - array control: the booster's two 63 nA branches, 35 switch drivers
        - 0.275 uA
      * - ramps
        - 0.057 uA
      * - array
        - 0.039 uA
      * - arbiter (kit cells)
        - 0.033 uA
      * - comparators, both
        - 0.017 uA
      * - logic: hold block as routed, header off
        - 0.998 uA

   The bias generator's nominal 1.2 uA (core 0.2, amplifier 0.05, replica
   0.75, cascode gate 0.1) runs about 28% high at fast, where the beta
   multiplier's resistor is at its low end and the mobility at 85 C lower.
   The replica is kept at 48 units for the hand-over. The cascode gate's
   0.1 uA branch is idle in hold (the dump and the reference cascode are off)
   but switching it off at the hand-over would kick the mirror gate before
   ``done``, as the comparator tap once did by 0.86 mV.

   A meter on each kit cell of the routed hold block, held in hold at fast
   with code 90, gave 0.999 uA, of which 223 nA in the 63 decoder o21ai, 169
   nA in the seven flops, 125 nA in the eight latches and 181 nA in 51 nand2.
   A kit gate leaks least with its off network a series pair: at ff, 1.32 V,
   85 C a nand2 leaks 0.51 nA with both inputs low and 9.31 nA with both
   high, an inverter 1.44 nA with its input low and 4.66 nA high, and a
   closed ``dlhq`` storing a low level 14.9 nA with its input low and 21.7 nA
   with it high.
   The steps below are development runs of the power bench at fast
   (2026-12-21; analog blocks schematic, the drawn array extracted, the hold
   block as routed), in order, each on top of the last.

   .. list-table::
      :header-rows: 1

      * - Step
        - Hold at fast
        - Kept
      * - As routed before
        - 2.956 uA
        -
      * - Kept-code latches open through the search, so the decoder reads
          them alone and the select between trial and kept code is gone; the
          trial code enters through nor3 clamps, low in hold; no delay cell on
          ``rst_n``. Hold block 198 to 159 cells, 0.999 to 0.856 uA
        - 2.813 uA (the block's own deck with the analog 1.957 uA)
        - yes
      * - Booster reference of one unit (16 nA) mirrored four times into the
          63 nA load, and the steering inverter's pmos at l = 0.5 um
        - 2.715 uA
        - reference no
      * - Stacked nmos in both driver inverters, the ``pwr`` inverters' pmos
          at l = 0.5 um, and a booster of three units (47 nA) with 10.5 fF
        - 2.668 uA
        - booster no; the stacks gave way to thick oxide below
      * - The booster back at 63 nA
        - 2.696 uA
        - yes
      * - The arbiter behind a switch on ``cal``
        - 2.664 uA
        - no, see below
      * - Booster reference of two units mirrored twice
        - 2.690 uA
        - yes
      * - A thick-oxide nmos in each driver inverter in place of the stacked
          pair, 70 devices fewer
        - 2.684 uA (1.285 uA at typ, 0.958 uA at slow)
        - yes
      * - The arbiter back on vdd
        - 2.716 uA
        - yes

   The 47 nA booster took ``done_settled`` at fast to +0.198% against 0.1%
   (calibrate, fast), and was withdrawn. The one-unit reference moved the
   calibration at slow from code 160 to 158 and ``done_settled`` to -0.133%:
   its diode node, a quarter of the current into five units' gates, follows
   the booster's output through the load's overlap and comes back in about
   300 ns. Two units, twice mirrored, gave code 160 and -0.071% (calibrate,
   slow). A 0.1 pF capacitor on that node to vdd instead left the booster
   without its load through the search, and the calibration ended at code 224.

   With the latches open through the search, the code pins show the trial
   code while a search runs and the search's last trial after an aborted one,
   where they kept the old code before; ``done`` is low then, and the kept
   code is valid only with it.

   The arbiter decides only while ``cal`` is high, and behind a thick-oxide
   switch with 1 pF on its supply its rows were met at every corner (arbiter
   bench, development runs). In the local CI run of 4b61142 on a clean clone,
   though, two of the ten slow mismatch calibrations and the slow ``recal``
   stopped with 'timestep too small', each as both comparators fired within a
   few picoseconds of each other, and ``method=gear`` or ``rshunt`` only moved
   the stop. Sets of the ten slow mismatch calibrations, one change at a time
   on the earlier design with the new hold block: the switch alone
   stopped one of ten, the new switch drivers alone none, the booster's
   four-unit reference among all the changes, switch included, three. The
   switch was withdrawn, and without it the ten and the slow ``recal`` run
   to the end (development runs), as every run of the local CI run of
   29aba80 did. The hold current at fast is 2.716 uA there (power bench),
   16 nA over the plan's 2.7 uA and within the specification's 3 uA; the
   steps above are the attempts.

Reference and supply
--------------------

vref stuck at the supply passed as a good code
   With ``vref`` at vdd both comparators fire as soon as their ramps leave
   the supply, and the search ended at a wrong code with ``fail`` low. The
   reference comparator's own output, synchronised, now sets ``fail`` when
   it is seen by ramp count 5 (0.25 us): a legal reference ramp takes at
   least 0.33 us (0.4 V on 18 pF at 22 uA), while a stuck one fires within
   100 ns. The ``vref_stuck`` bench ends with ``fail`` high at typ.

Supply row at 1.41% at slow
   The bias generator's line sensitivity explained 0.47%. The rest came from
   the bench: it read the output 1 us after each supply step, while the bias
   loop was still settling, and the co-simulated logic drove its lines at the
   corner's supply (1.08 V at slow) while the bench ran the circuit at 1.2 V.
   Each supply level is now held 3.4 us and the 1.2 V value is read from
   ``done``: 0.29% at slow. The logic's bridges take their level from the
   deck (``vlogic``); held at 1.2 V while the supply stepped to 1.32 V, the
   pmos pull-ups that the logic drives on the bias generator's mirror gate
   conducted and moved the output 11% at the fast corner, so the supply
   bench holds the logic at 1.32 V, where every pmos it drives stays off as
   on the logic's own supply.

Crossing runs
-------------

``make crossings`` runs each block's shortest bench once, outside CI, at the
crossings of the ranges that the locked corners leave out: fast_low (ff,
1.08 V, 85 C, best-case passives), slow_passive_fast (ss, 1.08 V, -20 C,
best-case passives) and fast_passive_slow (ff, 1.32 V, 85 C, worst-case
passives). The slow and cold crossing is the locked slow corner. The rows
named ``clock_range_*`` run the calibration at 17.5 MHz at the three
crossings only; every other bench runs at 20 MHz. No mismatch was run at the
crossings.

The table is from the run of 2026-12-21 on the design of 1270f19, after the
hold-current changes, with the arbiter then behind its switch, since
withdrawn (``make crossings``, 7 minutes on the machine's 8 cores,
the drawn array extracted, worst of the three crossings). The run before
them, on the design after the ``recal``, powered-down and hand-over changes,
gave the same figures within 0.02% and 0.5 deg but where noted; earlier runs
are superseded.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - Calibrated output error at done
     - within 3%
     - +2.44%
     - slow_passive_fast
   * - Same, after ``recal`` from a running circuit
     - within 3%
     - +2.44%, ``fail`` low
     - slow_passive_fast
   * - Same, at 17.5 MHz
     - within 3%
     - +2.43%
     - slow_passive_fast
   * - Enable to done, at 20 and 17.5 MHz
     - 10 us
     - 9.23 us, 9.99 us
     - fast_passive_slow
   * - Output at done against 3 us later
     - within 0.1%
     - +0.21% (missed; +0.04% to +0.21% over the three; +0.20% before)
     - fast_passive_slow
   * - Array output 300 ns after the dump turns off
     - within 0.2%
     - +0.13%, -0.13% (+0.14%, -0.12% before)
     - fast_passive_slow, slow_passive_fast
   * - Output shift over the supply range
     - 1.5%
     - 1.10%
     - fast_passive_slow
   * - Output error 2 us after wake-up
     - 3%
     - 0.30%
     - fast_passive_slow
   * - ``fail`` with ``iref`` open, with ``vref`` at the supply
     - 1
     - 1, 1
     - all
   * - Bias generator start-up, phase margin
     - 2 us, 60 deg
     - 1.58 us, 72.4 deg
     - fast_passive_slow, fast_low
   * - Bias generator powered down
     - 10 nA
     - 6.49 nA
     - fast_passive_slow
   * - Ramp capacitance ratio, reset residue, leakage
     - 0.2%, 0.1%, 0.1%
     - -0.15%, -0.021%, +0.019%
     - slow_passive_fast, fast_passive_slow
   * - Comparator delay, bias 40% low; slope; load; off current
     - 40 ns; 2 ns; 30 fF; 10 nA
     - 13.8 ns; 0.96 ns; 28.9 fF; 9.2 nA
     - slow_passive_fast, fast_passive_slow
   * - Output regulation loop margin and settling
     - 60 deg, 200 ns
     - 62.8 deg, 127 ns
     - slow_passive_fast, fast_passive_slow
   * - Arbiter grants the first request, never both
     - pass
     - pass
     - all

The calibration's error grows to +2.4% at slow_passive_fast, within 3% but
well outside the 1.5% stretch. At 17.5 MHz the worst of the three crossings,
fast_passive_slow, leaves 10 ns of the 10 us to ``done``. The rows held at
the typical corner alone (comparator on-current, bias generator hold
current) exceed their typical-corner budgets at the fast crossings by
design, since the bias follows the corners: 10.0 uA and 0.49 uA.

Array layout
------------

``layout/dac_array.tcl`` draws ``dac_array`` in Magic from the kit's device
generator. ``make layout`` runs it and ``make picture`` draws
``doc/dac_array.png``. The units are turned by 90 degrees, drain up, and stand
in 10 rows of 32 inside a ring of dummy units whose gates, drains and sources
are on vss. Rows r and 9 - r form a pair, and each group of 8 units (a
segment, six for the replica, two for the binary units and the rounding
cell) takes columns j, 8 + j, 23 - j and 31 - j of both rows, so every
segment is centred on the array. Gate tracks cross the units and reach their
metal3 lines in a channel left of the array. Drain tracks run in a channel
above each row and reach their lines right of it, beside the column of 35
switch groups. vss shields stand between neighbouring units (poly under
metal1), between gate tracks and between gate lines, a vss plate covers each
row, and the switches' gate stubs cross the array on metal4 with a vss stub
between each two. The boost diode (two rows of 12) lies under the array, the
output cascodes, boost switch and pull-down under the switch column, and a
substrate tap runs under every source rail and around the cell. Each switch
group's hold-off device is thick oxide from the kit's generator, and Magic
grows the ThickGateOx marker around it when it writes the GDS.

Figures are from ``signoff run signoff/scout_bias_array.toml -j 2`` on
2026-12-21 with the switch groups redrawn, which passed whole (DRC, LVS,
extraction, the DNL row and the planted fault), and from ``signoff sim`` for
the slow and fast samples and the runs without mismatch.

.. list-table::
   :header-rows: 1

   * - Item
     - Result
   * - Area
     - 29,373 um2, about 130 x 225 um
   * - Devices drawn
     - 682: 305 units, 103 dummies, 245 in the switch groups (35 of them
       thick oxide), 24 boost diodes, the boost switch, pull-down and three
       cascodes
   * - DRC, kit's KLayout deck
     - no error
   * - LVS, Magic and netgen
     - match, 288 devices and 151 ports
   * - Wiring capacitance, every net
     - 7.1 pF, of which the gate line 0.81 pF, the summing node 28 fF,
       dump 23 fF, iout 0.3 fF, a segment's drain 36 to 51 fF
   * - Coupling from the steered drains to the gate network
     - 70 fF in all, at most 3.0 fF a drain
   * - Coupling between gates of different cells and the gate line
     - 58 fF in all
   * - ``dnl_drawn``, 5 mismatch samples a corner
     - typ 0.28 to 0.52, slow 0.32 to 0.58, fast 0.23 to 0.45 LSB, against
       0.9 LSB
   * - ``array_dnl`` without mismatch, typ
     - 0.12 LSB (0.02 LSB on the schematic)
   * - CPU time
     - 198 to 217 s an ``array_dnl`` run extracted (67 s on the schematic),
       19.6 CPU-minutes and 11.7 minutes on two cores for the whole run
   * - Planted fault (a binary unit on the wrong drain)
     - caught by LVS

``array_dnl`` feeds the gate line from a pmos mirror of a 0.75 uA bench
source, drives the dump cascode from a copy of the bias generator's vcas
branch and cascode A from a copy of the booster, holds every unit gate on the
line as in a calibration, and for the figures above stepped the code from 255
to 0, 200 ns a code (it has since become a DC sweep, see DNL as a DC sweep). A
pedestal of 32 unit copies on the summing node keeps cascode A above 0.5 uA,
so that the lowest codes settle within their step. It adds a constant to
every code and leaves each step as it is. The row's mismatch samples run at
the typical corner, as the locked row is written, and slow and fast were run
by ``signoff sim --corner slow,fast --samples 5``.

First drawn array, DNL of 4.3 LSB without mismatch
   Drain strips crossed their own gates, and drain and gate tracks and lines
   ran side by side 0.42 um apart, which gave 60 to 110 fF from each steered
   drain to the gate network, 2.1 pF in all. Every steering step moved those
   drains by the dump to sum difference and left the gate line a glitch that
   outlasted the 200 ns step. With these capacitors taken out of the
   netlist the same run gave 0.22 LSB. Drains and gates now have their own
   regions and channels, which leaves at most 3.0 fF a drain.

Lowest codes did not settle in 200 ns
   Each steered drain's wiring is charged from the summing node whenever its
   cell steers: 80 fF with tracks and lines at 0.42 um, 43 fF at 0.84 um,
   against about 2 fF in the schematic. At codes 1 to 3 the output loop
   runs on 16 to 50 nA and rang for several hundred ns, and code 1 read 0.5
   to 0.7 LSB low. Drain tracks and lines stand 0.84 um apart, and the bench
   has the pedestal.

Gates of neighbouring cells coupled
   Poly of neighbouring units 0.25 um apart, with gate tracks and lines side
   by side, gave 8 fF between neighbouring cells and 1.3 pF in all. At the
   hand-over the unselected gates fall to vss and would pull the line with
   them. The unit pitch went from 1.3 to 1.6 um for the poly and metal1
   shields, and the other shields were added, which leaves 58 fF.

Minimum area, latch-up and spacing errors
   Lone via pads were under the minimum metal area and are longer now. The
   middle of the array was more than 20 um from a substrate tie (LU.b), so a
   tap runs under every source rail. Rail ends and the boost diodes stood too
   close to the ring and were moved.

Thick-oxide hold-off device in the switch groups
   ``dac_switch`` changed Mg1 to 0.23 um, Mg2 to 0.15 um and the hold-off
   device Mgd to a thick-oxide device of 0.3 by 0.45 um. Mgd is drawn by the
   kit's ``sg13_hv_nmos`` generator with its defaults, and Magic grows the
   ThickGateOx marker 0.27 um around its diffusion. At the old device pitch
   of 1.2 um the marker's edge would have crossed the thin neighbours'
   diffusion (TGO.b wants 0.27 um), so Mgd's neighbours stand 1.55 um off,
   and the column and the ring are 0.7 um wider. The vss rail over the
   column moved away from the sum rail, which took the summing node from
   34 to 28 fF.

Giant junction on the gate line, open
   Magic's extraction gives a device whose source and drain are one net the
   whole metal1 area of that net as its source junction. One dummy on vss
   gets 1,860 um2, which is harmless, and one charge-compensation device of a
   switch group (``XMgc``, both ends on the gate line) gets 203 um2 and
   1.9 mm, about 0.4 pF of junction on the gate line in the extracted
   netlist, which the drawn device does not have. Magic finds a single
   terminal when both sides are on one net, and ext2spice gives the missing
   one the net's metal1 area, whatever the local wiring: a test cell with
   the two sides joined by a short metal1 piece before the line, as the
   switch group has them under its gate-line plate, and one whose join
   reaches the line on metal2 alone both got it. No drawing of the dummy
   avoids it while both its ends are on the gate line, and it is left as
   extracted.

With ``dac_array`` drawn, ``signoff/scout_bias.toml`` gives it its layout, so
every whole-circuit row simulates the extraction (the run log names only
``bias_gen`` and ``dac_control`` as schematics), and the top level lost the
estimates of the gate line, the summing node and ``iout``. At typ without
mismatch, with the switch groups as first drawn, the whole-circuit ``dnl``
bench gave 0.54 LSB, at code 1, from the low-code settling above, against
0.05 LSB on the schematic, and ``calibrate`` gave ``done`` 8.53 us after
``en`` with 1.982 uA (-0.9%) at ``done``. Its later windows fall after the
end of that deck's run, so its other figures were not measured.

DNL as a DC sweep
-----------------

``dnl`` and ``array_dnl`` solve every code as a DC operating point. A ``dc``
sweep of a visit index from -1 to 255 in quarter steps reaches each code
once, each point starting from the last, and ``measure.py`` reads the whole
visits from 0 and sorts them by code. The codes are visited so that exactly
one steering pair changes from one code to the next: the binary bits run in
reflected Gray order within each segment count, and a segment is added after
every eighth visit. The pedestal, the loads, every unit gate on the line and
the dump cascode are as in the transient benches. DNL is a static figure,
and the transient staircase of 200 ns a code took 3.5 to 4.5 minutes a run
here and about 8 in CI, and added the gate line's settling to every step.

The bench drives both lines of each steering pair. In ``dnl`` the control's
steering drivers are held, because a driver's output is a rail in every DC
state and the drivers' trip points stopped Newton between codes, as did
pairs that changed together in binary order. Every failed point costs a new
operating point from scratch, which took minutes, and which ngspice may end
in its transient fallback. The lines of a pair cross 0.4 V above the sum
node. Crossing at half the supply left a cell with both switches off and its
drain on leakage at the slow corner, and a pair that made before it broke
shorted the dump to the sum near code 255, where the dump carries half a
unit. Newton failed in both.

The core's zero-current state is a DC solution too. ``dnl`` starts Newton
from the running state's node voltages at the locked corner of its supply,
as the array loop benches do, and allows it 1,000 iterations for the first
point (about 340 at slow). ``measure.py`` fails a run whose unit current, the
line's current into the 48-unit replica, lies outside half to twice 15.7 nA
at code 0 or 255, whose gate line moves by more than 0.1 mV over the codes,
or whose line current moves by more than 0.1%. A first point that ngspice
reached through its transient fallback still carried the bias loop's
capacitor currents: at slow sample 1 the line current read 0.80 uA at code 0
and 0.68 uA from the next point on. The sweep therefore holds code 0 for one
visit before it is read.

Development runs of the former transient benches against the DC sweeps,
from ``signoff sim`` with ``--samples 0`` at typ and ``--samples 6`` at slow;
the transient decks at slow sample 6 ran on the same models, seed and
netlists:

.. list-table::
   :header-rows: 1

   * - Bench, run
     - Transient, worst step
     - DC sweep, worst step
   * - ``dnl``, typ, no mismatch
     - 0.112 LSB at code 255
     - 0.0008 LSB
   * - ``dnl``, slow sample 6
     - 0.997 LSB at code 184
     - 0.869 LSB at code 184
   * - ``array_dnl``, typ, no mismatch
     - 0.121 LSB at code 255
     - 0.0008 LSB
   * - ``array_dnl``, slow sample 6
     - 0.605 LSB at code 104
     - 0.542 LSB at code 104

The LSB agrees within 0.02% and every step within 0.13 LSB. The differences
are the transient benches' own. Each steering step kicks the gate line by
tens of microvolts, and the line recovers over microseconds: at slow sample
6 the transient line sat 18 uV below its DC value at code 184 and 2 uV above
at 183, which put 1.3 nA on the output. The transient steps that add a
segment read 0.06 to 0.09 LSB lower on average (0.13 at most, growing with
the code), and code 255, read first and 2 us after power-up, read 0.11 to
0.12 LSB high. The other slow samples of ``dnl`` read 0.23 to 0.62 LSB, and
those of ``array_dnl`` 0.34 to 0.53 LSB. Runs of one sample along different
paths agree within 0.004 LSB.

Slow sample 6 of ``dnl``, 0.997 LSB in CI, is a mismatch step with the
transient error on top. Code 184 adds segment 22 and drops the 4-2-1 units:
segment 22 carries 7.47 LSB, the lowest of the 31 (their sigma is 0.21 LSB),
and the binary units together 7.34 LSB, so the step is 0.13 LSB and its DNL
-0.87 LSB. The transient bench read it 0.13 LSB lower. The DC figure meets
0.9 LSB with 0.03 LSB to spare.

The extraction holds capacitance only, so the DC figure of the drawn array
sees the layout through its extracted devices alone, and the wiring's
coupling and settling stay with ``array_settle`` and the hand-over rows.

Run times of single runs on this machine while other work ran:

.. list-table::
   :header-rows: 1

   * - Bench
     - Transient
     - DC sweep
   * - ``dnl``
     - 225 s typ, 260 s slow sample 6
     - 55 s typ and fast, 62 to 100 s slow samples 1 to 6
   * - ``array_dnl``
     - 206 s typ, 233 s slow sample 6
     - 65 s typ, 79 to 86 s slow samples 1 to 6

A point whose Newton iterations fail is solved again from scratch by gmin
stepping. At slow this happened in one of six ``dnl`` runs, which took
100 s, and in four of six ``array_dnl`` runs.

Real-number model
-----------------

``model/scout_bias_model.sv`` (module ``scout_bias_model``) is the analog
part of the IP as its equations, around the logic itself
(``rtl/scout_bias_logic.sv`` and the kit's cell models), for Icarus. Each
ramp is held as its voltage at the last event and its slope; when a ramp's
current changes the model solves when it crosses its comparator's threshold
and schedules that event, so a calibration takes about 50 ms. Parameters
come from ``+scout_bias_params=FILE`` (one ``name = value`` a line, SI units;
a name left out keeps its built-in value, an unknown name or an unread line
stops the run), and ``+scout_bias_seed=N`` draws the mismatch; the module
parameters ``PARAMS`` and ``SEED`` stand in for the two plusargs where a
bench holds several chips. The built-in values are those of
``model/params_typ.txt``, which the model bench writes; the known-answer tests
of the model run an ideal chip of the design's own figures
(``tests/cases/model_ideal.txt``).

.. list-table:: Equations
   :header-rows: 1

   * - Block
     - Model
     - Parameters
   * - Bias generator
     - array current zero while ``pwr`` is low, rising as
       1 - exp(-(t - t_pwr) ln 100 / t_bias) after ``pwr`` rises, read at
       each event, so a ramp keeps the share it had at its release; the
       boost's shape is left out
     - t_bias
   * - Array
     - I = i_zero + sum of the cells with steering and gate line both high:
       segment i_seg = 8 i_unit (1 + sigma_unit / sqrt 8 z), binary cell
       2^b i_unit (1 + sigma_unit / sqrt 2^b z), rounding cell rnd_ratio
       i_unit (1 + sigma_unit / sqrt 2 z)
     - i_unit, i_zero, rnd_ratio, sigma_unit
   * - Steering
     - into ``ramp_dac`` while ``rampsel`` and ``cal``; into ``iout`` at
       out_ratio I while ``outsel``
     - out_ratio
   * - Ramps
     - v = vdd - v_res while ``rst_ramp``, then dv/dt = -(I + i_leak) / C;
       ``ramp_ref`` takes ref_ratio iref while ``ref_on``
     - c_ref, c_dac, i_leak_ref, i_leak_dac, v_res_ref, v_res_dac, ref_ratio
   * - Comparators
     - threshold vref (as sampled when ``samp`` falls) + vos; fires
       td0 + tdk / slope after its ramp crosses it, td0 after ``samp`` falls
       if the ramp is already below; low while ``samp`` or with ``cal`` low;
       unknown if released without an auto-zero since ``cal`` rose
     - td0_ref, td0_dac, tdk_ref, tdk_dac, vos_ref, vos_dac, sigma_vos
   * - Arbiter
     - grants the first request, never both; ``req_ref`` is the reference
       comparator's output
     - none
   * - Output
     - iout = I_f + (I_0 - I_f) exp(-(t - t_0) / tau_out) from each change
       of its target I_f, the hand-over among them
     - tau_out

An unknown control line gives an unknown comparator output and a NaN
``iout``, so the reset test sees it at the pins.

The logic's own bench (``tb/logic_bench_tb.sv``) holds one chip a case, 34
in all, each through its own sequence at once. For every search it works
out the end from the chip's parameters and drawn cells by its own
arithmetic: for each trial bit the two comparators' firing times after the
release, a grant later than 16 cycles as a timeout that clears the bit, a
reference comparator within 4 cycles as a stuck ``vref``, and an end at 0
or 255 as a fail. Where the two times of a decision, or a time and a cycle
edge, lie within 2 ps, both ways are allowed, since the model's events fall
on the simulator's 1 ps grid; at 20 uA with the built-in values the first
trial is such a tie (codes 127 and 128). A passing search must also end
within 10 us of its start (12 us for the slow reference of case 24), take at
least 5 us (a wake-up takes 2.2), and give ``iout`` within 0.1% of the
code's current at ``done``.

.. list-table:: Cases of the logic's bench
   :header-rows: 1

   * - Case
     - Condition
     - Expected
   * - 1 to 5
     - ``iref`` 18 to 22 uA
     - the bench's code
   * - 6 to 13
     - mismatch seeds 1 to 8, ``iref`` 18.5 to 22 uA
     - the bench's code
   * - 14 to 16, 18
     - both comparators at 40 ns for 0.8 V/us; the reference path or the
       dac path 20 ns slower (18 with seed 9)
     - the bench's code
   * - 17
     - offsets, residues and leakage of the two ramps apart
     - the bench's code
   * - 19, 20
     - vdd 1.08 and 1.32 V
     - the bench's code
   * - 21, 22, 23
     - ``iref`` missing; ``vref`` at vdd; the reference comparator at
       850 ns, past the timeout
     - ``fail``
   * - 24
     - the reference comparator at 775 ns, in the timeout's last cycle
     - the bench's code
   * - 25
     - ``recal`` after ``done``
     - a second search, the same code
   * - 26, 27
     - ``en`` falls in the first search, or in a ``recal``'s search with a
       new ``iref``, and rises again
     - a new search, no kept code
   * - 28
     - ``rst_n`` in a search, released with ``en`` high
     - outputs cleared, a new search
   * - 29
     - sleep and wake with a kept code, ``iref`` changed in sleep
     - ``iout`` off in sleep; no search, the same code within 3 us
   * - 30, 31
     - ``en`` after a failed search; ``recal`` after one
     - a new search
   * - 32
     - reference comparator at 0.16 us
     - ``fail``
   * - 33, 34
     - searches that end at 255 and at 0, every step in time
     - ``fail``

The reset test (``tb/logic_reset_tb.sv``) holds four chips whose inputs,
``rst_n`` among them, are unknown or toggling every 7 ns before the reset,
the real ones through NaN and both supply ends: one keeps them toggling into
``rst_n`` and then calibrates, recalibrates and wakes; one holds ``en`` high
through the reset; one takes ``rst_n`` in a search and one in hold, with
``en``, ``recal`` or the clock unknown while it is low. From ``rst_n``
falling on, every clock edge and output change counts an unknown ``done``,
``fail`` or ``code``, or a NaN ``iout``, and a chip that does not reach
``done`` counts too.

``tests/test_model.py`` runs the one-calibration bench
(``tb/model_calibrate_tb.sv``, ``make model-vvp``) against known codes and
against parameter files that must stop the run.

``make logic-bench`` (the command bench ``logic``) builds both with iverilog
and runs them in vvp, and ``tb/bench_figures.sh`` prints ``failures`` and
``reset_unknowns``, failing on a figure missing, repeated or not a number.
The planted fault ``tests/faults/logic_timeout_short.patch`` times a step
out one cycle early; the bench reads ``failures = 2`` with it (case 24,
``fail`` high and code 0), development run by hand on a patched copy.

.. list-table:: Logic bench (development run, 2026-12-21)
   :header-rows: 1

   * - Figure
     - Result
   * - ``logic.failures``, 34 cases
     - 0
   * - ``logic.reset_unknowns``, 4 chips
     - 0
   * - Wall time, build and both runs
     - about 5 s

String case never matched in Icarus
   A ``case`` on the parameter's name compared a string with literals of
   their own widths and stopped vvp with an operand width error. The names
   are matched by an ``if`` chain.

Cancelled comparator events still fired
   A comparator event scheduled by ``fork ... join_none`` from an automatic
   task kept the task's variables shared between its threads in Icarus, so
   an event that a later change had replaced fired as well. Each wake-up is
   now a delayed write of a new tag, and the update that it starts acts on
   the time alone, so a stale one changes nothing.

Parameter names starting with r lost their first letter
   Icarus reads the escape ``"\r"`` as a plain ``r``, so the reader took
   every ``r`` at the start or end of a line for white space and stopped at
   ``nd_ratio``. The carriage return is matched by its code.

String parameters of a generate loop empty
   A ``string`` module parameter given from a constant function or a
   ternary of strings reached the instance empty or did not elaborate. The
   bench passes the file name as a packed vector, which Icarus keeps.

Recal after a failed search read the old done
   The bench waited for ``done`` straight after the ``recal`` pulse, found
   it still high from the failed search and read a search of 0.04 us. A
   ``recal`` case now waits ten cycles and checks that ``done`` has fallen
   first.

Bench blind to the early check and the end codes
   Trial changes to the sequencer, one at a time on a copy, found no case
   that failed with the early window shortened to 3 cycles or with either
   end code no longer failing, and none that failed with the timeout one
   cycle short, since case 24's grants came at 740 ns. Cases 32 to 34 were
   added and case 24 moved to 775 ns; each of the four changes now fails
   one case, as do a swapped keep bit (66 failures), a valid flag kept
   through a ``recal`` (case 27) and, in the reset test, ``outsel`` left out
   of the reset (112 unknowns).

Slow-corner search ended at code 192 in the model
   The model first held the array current at zero until t_bias and then
   stepped it to its final value. At slow t_bias is 3.29 us (within 1%),
   later than the first release at 2.2 us, where the transistors' current is
   already at 96%: the model's first two trials saw no current and kept their
   bits, and its search ended at 192 against the transistors' 160 (model
   bench, slow, development run). The current now rises first-order from
   ``pwr``, within 1% at t_bias, and the logic bench's expected search takes
   both the full current and the least share it can have at each release
   (44 + 6 s cycles after ``pwr`` for step s).

Model parameters
----------------

The ``model`` bench (``benches/model.py``, a command bench) measures the
model's parameters at the corner it is given with seven decks of its own,
three at a time, each on one thread, and writes them to ``params.txt`` in the
model's format. It then runs the model's one-calibration bench on them, and
one calibration of the whole circuit as transistors (the drawn array
extracted, the logic co-simulated, the output held at the corner's vout and
read over the 100 ns from ``done``), and prints ``agreement_pct``, the
difference of the two outputs at ``done`` over the transistors'.

.. list-table:: Decks of the model bench
   :header-rows: 1

   * - Deck
     - Circuit
     - Parameters
   * - ``model_array``
     - bias generator, array and control, every code a DC solution: codes 255,
       128, 128 with the rounding cell, 0, through cascode B into ``ramp_dac``
       at vref with the dump on, as while calibrating, then through cascode A
       into ``iout`` at the corner's vout with ``cal`` low, as at ``done``
     - ``i_unit`` = (I(255) - I(0)) / 255, ``i_zero``, ``rnd_ratio`` and
       ``out_ratio`` at code 128
   * - ``model_leakage``
     - as ``ramp_leakage``, ramps held at mid-swing, iref 20 and 22 uA, the
       array's ``ramp_dac`` pin held apart
     - ``ref_ratio`` from the two currents, ``i_leak_ref``, ``i_leak_dac``
   * - ``model_ramps``
     - as ``ramp_errors``, released at the operating currents (20 uA from
       iref, 2 uA off ``ramp_dac``), then with 20 and 2 uA more
     - ``c_ref``, ``c_dac`` from the added slope, so leakage drops out;
       ``v_res`` such that the model's ramp crosses vref when the transistor
       ramp did
   * - ``model_comparator``
     - two comparators on 2 pF ramps into the arbiter, at 0.8, 1.2 and
       0.1 V/us
     - ``td0``, ``tdk``, ``vos`` of each path
   * - ``model_settle``
     - bias generator, array and control at code 121 from ``pwr`` with its
       1 us boost, hand-over at 6 us in the sequencer's order
     - ``t_bias``: ``pwr`` to the ramp current within 1% for good;
       ``tau_out``: the output's time into 1% after the hand-over over ln 100
   * - ``model_units``
     - 128 units on one gate line, the kit's mismatch sections in place of
       the corner's, one run
     - ``sigma_unit``
   * - ``model_calibrate``
     - the whole circuit, as ``calibrate``, vout at the corner's level
     - the transistors' output, code and time at ``done``

``sigma_vos`` is no simulation of the bench: it is the ``comparator_offset``
row's figure, the sigma of 10 mismatch samples in the local CI run of 8fc5acd
(0.088, 0.098 and 0.124 mV at typ, slow and fast).

The parameters, from ``signoff sim signoff/scout_bias.toml model --corner
CORNER --samples 0`` (development runs, benches of d7310aa; drawn array
extracted, other blocks schematic). ``model/params_typ.txt``,
``params_slow.txt`` and ``params_fast.txt`` hold them as the bench wrote them.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - typ
     - slow
     - fast
   * - ``t_bias``
     - us
     - 1.807
     - 3.286
     - 1.732
   * - ``i_unit``
     - nA
     - 16.42
     - 12.57
     - 22.06
   * - ``i_zero``
     - pA
     - 0.64
     - 0.09
     - 51.3
   * - ``rnd_ratio``
     -
     - 0.486
     - 0.475
     - 0.493
   * - ``out_ratio``
     -
     - 0.99992
     - 0.99986
     - 1.0034
   * - ``tau_out``
     - ns
     - 75.4
     - 71.0
     - 75.1
   * - ``ref_ratio``
     -
     - 0.99991
     - 0.99983
     - 0.99988
   * - ``c_ref``
     - pF
     - 20.50
     - 22.50
     - 18.51
   * - ``c_dac``
     - pF
     - 2.045
     - 2.244
     - 1.846
   * - ``i_leak_ref``
     - nA
     - 13.8
     - 15.8
     - -12.7
   * - ``i_leak_dac``
     - pA
     - -22
     - 20
     - -2989
   * - ``v_res_ref``
     - mV
     - 1.67
     - 2.33
     - 1.52
   * - ``v_res_dac``
     - mV
     - 1.09
     - 1.85
     - 0.44
   * - ``td0_ref``, ``td0_dac``
     - ns
     - 7.21
     - 9.29
     - 7.27
   * - ``tdk_ref``, ``tdk_dac``
     - mV
     - 3.31
     - 1.21
     - 3.89
   * - ``vos_ref``, ``vos_dac``
     - mV
     - 0.247
     - -1.123
     - 2.402
   * - ``sigma_unit``
     - %
     - 4.66
     - 5.42
     - 3.90
   * - ``sigma_vos``
     - mV
     - 0.088
     - 0.098
     - 0.124

``i_leak_ref`` holds the 20 MOhm source resistance of the bench's reference
(about 13 nA at typ) beside the ramp's own leakage; at fast the reset
switches' leakage from vdd outweighs it, so both ramps are charged, not
discharged.

.. list-table:: Model against transistors, model bench, development runs
   :header-rows: 1

   * - Corner
     - Model: code, output at done
     - Transistors: code, output at done
     - ``agreement_pct``
   * - typ
     - 121, 1.9941 uA
     - 121, 1.9966 uA
     - 0.12
   * - slow
     - 158, 1.9919 uA
     - 160, 2.0164 uA
     - 1.21
   * - fast
     - 90, 2.0031 uA
     - 90, 2.0093 uA
     - 0.31

``model_match`` is judged at typ only. The slow row is from a run with the
model's first-order start-up (the first runs, with the current stepping up at
``t_bias``, ended at 192; see "Slow-corner search ended at code 192 in the
model" above). At slow the transistors end two codes above the model, as
their calibration does (+0.82% at done); the model does not explain those
two codes (open).
At fast both end at code 90 and the transistors' output is 0.31% higher than
the model's.

Comparator delay is no 1/slope law
   Through 0.8 and 1.2 V/us the delay fits td0 + tdk / slope with
   td0 = 7.21 ns and tdk = 3.07 mV at typ, which gives 30.8 ns at 0.1 V/us,
   where the comparator takes 8.1 ns. ``tdk`` and ``vos`` enter the model
   only as tdk - vos for a ramp of one slope, so ``vos`` is read as
   ``comparator_paths`` reads the offset (the line of crossing error against
   slope through 1.2 and 0.1 V/us, at zero slope, sign turned to "positive
   fires early"), and ``tdk`` is the fitted coefficient plus ``vos``: the
   model's delay at 0.8 and 1.2 V/us is the measured one. The same circuit
   sits on both paths, so their figures are equal without mismatch.

Settling window cut by the hand-over
   ``model_settle`` first named the middle of the control edges as the times
   of ``pwr`` and the hand-over, and the first sample of the hand-over fell
   inside the window where the ramp current must stay within 1%: the bench
   failed with the current outside its band. The times are now the starts
   of the edges. The output spikes to about 4 uA when the dump turns off 250 ns
   after the hand-over, and that recovery sets ``tau_out``; the output is
   within 1% 0.35 us after the hand-over, 0.35 us before ``done``.

Output at done above the model's at fast
   With cascode A read with ``cal`` high, as while calibrating, the
   transistors' output at ``done`` at fast was 0.65% above the model's at the
   same code (90). ``cal`` falls at the hand-over, and with it the dump and
   the comparator bias taps; the bias generator's line then carries 0.34% more
   current at fast, 0.001% more at typ. ``model_array`` now reads cascode A
   with ``cal`` low, ``out_ratio`` is 1.0034 at fast, and the difference is
   0.31%. The unselected cells' gates, off the line at ``done``, stay on it
   in the DC sweep.

Measure levels in a control section
   ``meas ... when v(ramp_ref)={vdd-0.05}`` inside ``.control`` is not
   evaluated and the measure fails. The levels are ``.csparam`` values.

Planted fault: the gate line's boost mirror
   ``tests/faults/bias_boost_mirror.patch`` gives the boost mirror m=22 in
   place of m=225. ``t_bias`` moves from 1.81 to 4.91 us, past the first
   ramp, and the array current is at about 84% when the first ramp is
   released. With the model's first step at ``t_bias`` the model kept every
   high bit and ended at 240 against the transistors' 128, so the fault
   first aimed at ``model_match``. With the first-order start-up the model
   follows the transistors (both at 128, 2.107 and 2.111 uA, agreement
   0.18%, model bench, typ, development run on a copy with the patch), so
   ``model_match`` no longer catches it. The fault now aims at
   ``model_function``, the model's own calibrated error at typ against 3%,
   which the patch takes to +5.4%: the slip reaches the row through the
   model's parameter ``t_bias``. It costs one model bench run, about
   3 minutes.

The model bench took 2 min 53 s wall and 5 min 23 s of CPU at typ (3 min 33
s and 2 min 49 s at slow and fast), on a machine shared with other runs;
the whole-circuit calibration is most of it (3 min 21 s alone).

Accuracy of the model over 1,002 chips
   ``make model-accuracy`` (outside CI; needs matplotlib) calibrates the model
   1,002 times: chip k has mismatch seed k + 1 (units, segments, comparator
   offsets with ``sigma_unit`` and ``sigma_vos``), the parameters of corner
   k mod 3, which is how supply, process and temperature (-20, 27, 85 C)
   enter, and a reference current stepped over 18 to 22 uA within each
   corner. It prints the error at ``done`` against iref / 10 and draws
   ``doc/model_accuracy.png``. Run of 2026-12-21 on the parameters above,
   with the model's first-order start-up:

   .. list-table::
      :header-rows: 1

      * - Chips
        - Mean
        - 3 sigma
      * - all 1,002
        - +0.10%
        - 1.09%
      * - typ, 334
        - -0.06%
        - 0.77%
      * - slow, 334
        - -0.06%
        - 0.64%
      * - fast, 334
        - +0.43%
        - 1.03%

   No chip set ``fail``; the worst chip read +1.12%. The model leaves out
   what the transistors add at slow (two codes at the nominal chip, above)
   and 0.31% at fast, so the transistors' own spread, 10 samples a corner in
   the ``accuracy`` row, stays the figure that is judged.
