scout-bias datasheet
====================

scout-bias is a self-calibrating bias current DAC on IHP SG13G2. It sinks
2 uA, one tenth of a 20 uA reference current, into a receiver's bias node
between 0.4 and 0.8 V, and sets its own 8-bit code at every start-up.

The calibration is a current-to-time ratio. The reference current discharges
10C (20 pF) on ``ramp_ref`` and the DAC discharges C (2 pF) on ``ramp_dac``,
both through 0.4 V from the supply to ``vref``. Two auto-zeroed comparators
and an arbiter tell which ramp crossed first, and a successive-approximation
search sets the code. At the final code the two slopes are equal, so the
comparators' slope-dependent delay cancels. A rounding cell of half an LSB
centres the error, the current is handed from ``ramp_dac`` to ``iout``, the
unselected cells' gates are switched off the gate line, and the comparators,
ramps and reference branch power down. ``done`` rises once the output is
within 0.1% of its final value.

Block diagram
-------------

::

             vdd                                    vref (vdd - 0.4 V)
              |                                       |
 iref --[ref cascode]--+-- 10C --+-- ramp_ref --[cmp A]--+
                       |         |                       +--[arbiter]--[logic: sequencer, SAR]--> done, fail, code
                       |   reset switches 10:1           |               |
                       +-- C ----+-- ramp_dac --[cmp B]--+               | seg, bin, rnd, phases
                                 |                                       |
      +--------------------------+---------------------------+           |
      | dac_array: 31 segments of 8 units, binary 4-2-1,     |<----------+
      | rounding half unit, steering, regulated cascodes     |--> iout (0.4 to 0.8 V)
      +--------------------------+---------------------------+
                                 | gate line, vcas
                          +--------------+
                          |   bias_gen   |  beta multiplier, amplifier, start-up, x16 boost
                          +--------------+

The logic is two blocks: a sequencer behind a thick-oxide header, off in
hold and sleep, and a small always-on hold block that keeps the code,
``done``, ``fail`` and the lines the analog blocks need. In hold the free
clock reaches one gate's input.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ``vdd``, ``vss``
     - supply
     - 1.08 to 1.32 V
   * - ``iout``
     - analog out
     - sinks 2 uA after calibration, from 0.4 to 0.8 V
   * - ``iref``
     - analog in
     - the reference current, 20 uA sunk by the source; parked at vss while the reference branch is off
   * - ``vref``
     - analog in
     - ramp threshold, vdd - 0.4 V
   * - ``clk``
     - in
     - free-running clock, 20 MHz
   * - ``rst_n``
     - in
     - asynchronous reset; clears the kept code
   * - ``en``
     - in
     - rising edge calibrates, or wakes with a valid kept code; falling edge sleeps
   * - ``recal``
     - in
     - a pulse while enabled starts a new calibration from power-down
   * - ``done``
     - out
     - the calibration or wake-up has ended and the output is valid
   * - ``fail``
     - out
     - with ``done``: a ramp timeout, a reference comparator that fired within 5 cycles of a release, or a code of 0 or 255
   * - ``code[7:0]``
     - out
     - the trial code while a search runs, then the kept code; valid with ``done``

Operating conditions
--------------------

The figures hold over these conditions; the benches feed every input through
the source impedance given.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
     - Source impedance in the benches
   * - Supply
     - 1.08 to 1.32 V
     - ideal, 50 ns ramp
   * - Temperature
     - -20 to 85 C
     -
   * - Clock
     - 20 MHz, uninterrupted through a calibration
     - 200 Ohm, 1 ns edges
   * - ``iref``
     - 20 uA (the model covers 18 to 22 uA)
     - 20 MOhm with 0.5 pF
   * - ``vref``
     - vdd - 0.4 V
     - 10 kOhm with 1 pF
   * - ``iout`` voltage
     - 0.4 to 0.8 V
     - 1 kOhm with 1 pF (a receiver's mirror gate)
   * - ``rst_n``, ``en``, ``recal``
     - logic levels at vdd
     - 200 Ohm, 1 ns edges

The clock is 20 MHz, the most that the power-up allows: its 40 cycles must
last 2 us. Enable to done stays within 10 us at 20 MHz at every locked
corner; a slower clock lengthens the search, and at 17.5 MHz enable to done
misses 10 us at the slow corner. A stopped or interrupted clock during a
calibration is not detected.

Calibration sequence
--------------------

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
     - What happens
   * - Wake
     - 1 to 2
     - an ``en`` or ``recal`` edge opens the clock gate; the header turns on and the sequencer's reset lets go
   * - Power-up
     - 40 (boost in the first 20)
     - bias generator started; gate line within 0.3%
   * - Each of the 8 steps: reset and auto-zero
     - 4
     - ramps at vdd, comparators auto-zeroed against ``vref``, trial code applied
   * - Each step: ramp
     - 16 at most
     - both ramps released together; the first grant, synchronised in 2 cycles, decides the bit; none within 16 cycles is a timeout
   * - Finish
     - 14
     - rounding cell on, hand-over to ``iout``, unselected gates off the line, dump off, line settled; ``done``

Enable to done takes about 101 cycles plus the eight ramps, each rounded up to
the next edge: 8.4 to 9.1 us at 20 MHz over the locked corners. A ``recal``
from a running circuit first holds ``pwr`` low for 4 cycles, so every search
starts from power-down. With a valid kept code, ``en`` wakes in 1 to 2 cycles
without a search: the bias stays up in sleep and only the output cascode
settles. The kept code is not corrected for a change of temperature since its
calibration, so the output drifts with the unit current; a ``recal`` restores
it.

Results
-------

Each figure is the worst over the locked corners (typ: tt, 1.2 V, 27 C;
slow: ss, 1.08 V, -20 C, worst-case passives, output at 0.4 V; fast: ff,
1.32 V, 85 C, best-case passives, output at 0.8 V) and, where the row asks,
over its mismatch samples. The view says what was simulated: "extracted"
where the bench holds the drawn array (the reduced view of its extraction,
every other block schematic), "schematic" for block benches, and "configured
netlists" for benches of the logic and the model. A row in
``signoff/pending`` is not met or not measured; the pending list gives its
reason and best figure.

.. include:: results.rst

Power and current in each state
-------------------------------

From the local run of ``.ci/run`` on a clean clone of 29aba80 (2026-12-22),
the drawn array extracted. The output's own 2 uA is not counted.

.. list-table::
   :header-rows: 1

   * - State
     - typ
     - slow
     - fast
     - Source
   * - Calibrating, analog blocks, en to done
     - 50.6 uW
     - 34.1 uW
     - 73.3 uW
     - power bench, logic co-simulated
   * - Calibrating, logic read off the kit's typical Liberty
     - 74.1 uW
     -
     -
     - power bench: the logic's gate-level switching through the same calibration, read by ``sta``
   * - Calibrating, whole, logic as transistors
     - not measured
     -
     -
     - the logic as kit-cell transistors takes about three hours a calibration; with the Liberty
       figure above the whole is 124.7 uW against 170 uW
   * - Hold, clock running
     - 1.285 uA
     - 0.958 uA
     - 2.716 uA
     - power bench: analog blocks co-simulated, the hold block as the flow leaves it in kit-cell
       transistors (20.4 nA, 2.4 nA and 0.856 uA of it), the header off
   * - Sleep with a kept code, analog blocks
     - 1.208 uA
     - 0.910 uA
     - 1.787 uA
     - wake-up bench; the hold block adds its hold leakage above
   * - Powered down: bias generator; each comparator
     - 0.22 nA; 3.6 nA
     - 0.06 nA; 1.0 nA
     - 6.53 nA; 9.20 nA
     - block benches; the whole circuit powered down is not measured as one

Curves
------

Every plot but the model's and the layout's is drawn by ``make datasheet``
(``doc/plots.py``) from the data files of one sign-off run, the local run of
``.ci/run`` on a clean clone of 29aba80, named on the plot; the committed PNGs
were made by ``python3 doc/plots.py RUN "local CI run of 29aba80" doc``. The
model's histogram is made by ``make model-accuracy`` and the layout's by
``make picture``.

.. image:: calibration.png

A calibration at typ: both ramps, the code pins and the output up to 0.5 us
past ``done`` (dashed). The code pins show each trial code through the
search and keep the final code after it.

.. image:: linearity.png

DNL and INL of the array with its bias over the 256 codes, at typ, the 20
mismatch samples of the ``dnl`` row.

.. image:: output_range.png

The output against its voltage with the calibrated code held, swept at
0.1 V/us after a wake-up.

.. image:: wakeup.png

A wake-up with the kept code after 0.5 us of sleep; the row reads the output
2 us after ``en`` (dashed). A longer sleep gives a larger error.

.. image:: model_accuracy.png

The real-number model's calibrated error over 1,002 chips: unit and
comparator mismatch, ``iref`` from 18 to 22 uA, and the parameters of the
three corners (``make model-accuracy``, run of 2026-12-21 on
``model/params_*.txt``): mean +0.10%, 3 sigma 1.09%, worst +1.12%. The model
leaves out what the transistors add at slow (two codes at the nominal chip,
+0.82% against the model's -0.4%) and 0.31% at fast, so the transistors'
own spread, the ``accuracy`` row above, is the judged figure.

.. image:: dac_array.png

The drawn DAC array (``make picture``).

What is not covered
-------------------

- The calibration power with the logic as kit-cell transistors through a
  whole calibration: the logic alone runs at about 18 CPU-minutes a simulated
  microsecond and stops with 'timestep too small'. The row stands in
  ``signoff/pending`` with the analog blocks' figure and the Liberty
  estimate.
- Noise: ngspice's devices are silent in transient, and the output's noise is
  not estimated.
- A stopped or interrupted clock during a calibration is not detected.
- A change of temperature after calibration: the kept code is not corrected,
  and the output drifts with the unit current until a ``recal``.
- The powered-down current of the whole circuit is not measured as one; the
  blocks' figures are.
- The model leaves out the bias generator's start-up shape, the boost, the
  comparators' metastability and any supply or temperature change during a
  run; its parameters come from the typical corner's block benches unless
  another parameter file is given.
- Only the drawn array is extracted; every other block is simulated as its
  schematic with estimated wire loads.
