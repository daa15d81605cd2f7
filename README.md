# scout-bias

scout-bias is a self-calibrating bias current DAC on IHP SG13G2. It sinks
2 uA, one tenth of a 20 uA reference current, into a receiver's bias node
between 0.4 and 0.8 V, and it sets its own 8-bit code at every start-up.
Supply is 1.08 to 1.32 V and temperature -20 to 85 C.

Calibration is a current-to-time ratio. The reference current discharges
10C (20 pF) on `ramp_ref` and the DAC output discharges C (2 pF) on
`ramp_dac`, both from the supply through a 0.4 V swing to `vref`. Two
auto-zeroed comparators and an arbiter tell which ramp crossed first, and a
successive-approximation search sets the code. At the final code the two
slopes are equal, so the comparators see equal overdrive and their delay
cancels. A half-LSB rounding cell then centres the error, the current is
handed from `ramp_dac` to `iout`, the unselected cells' gates are switched
off the gate line, and the comparators, ramps and reference branch power
down. `done` rises 14 cycles after the hand-over begins, once the output has
settled. The output cascode's gate is driven by a one-transistor booster that
holds the array's summing node still, so the output hardly moves between 0.4
and 0.8 V.

The logic is two blocks. A small hold block stays powered and keeps the code,
`done`, `fail` and the lines the analog blocks need in hold; the sequencer
runs the search and is powered down in hold and sleep behind a thick-oxide
header. In hold the free clock reaches one gate's input. Every control line
that an analog block uses comes from one flop.

A step whose ramps do not cross within 16 cycles, a reference comparator that
fires within 5 cycles of a ramp's release (a stuck `vref`; a legal reference
ramp takes at least 0.33 us), or a search that ends at code 0 or 255 sets
`fail` with `done`.

When `en` falls the output turns off and the code is kept. While that code is
valid, the bias generator and the array's gate line stay biased in sleep, so
the next `en` wakes without a search and without a boost, and only the output
cascode has to settle. A code is valid only after a search
that ended without `fail`; any other `en` calibrates, and a sleep without a
valid code powers everything down.

```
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
```

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iout | analog out | sinks 2 uA after calibration into 0.4 to 0.8 V |
| iref | analog in | the bench sinks 20 uA from it; parked at vss while the reference branch is off |
| vref | analog in | ramp threshold, vdd - 0.4 V |
| clk | in | 20 MHz, free-running; calibration needs it uninterrupted, and a stopped clock is not detected |
| rst_n | in | asynchronous reset, clears the kept code |
| en | in | rising edge calibrates, or wakes with a valid kept code; falling edge sleeps |
| recal | in | a pulse starts a new calibration while enabled |
| done, fail | out | the search or wake-up has ended; with done, fail marks a timeout or a code of 0 or 255 |
| code[7:0] | out | kept code |

## Results

All figures below come from one run of `make test` through `.ci/run` on a
clean clone of commit e70f945, on 2026-12-20, which ran
`signoff run signoff/scout_bias.toml` whole. Every figure is from the
schematic (no block is drawn yet), with the kit's models at the three locked
corners: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff,
1.32 V, 85 C). The worst value over the corners and samples is given. The
verdict of that run was `SIGNOFF OPEN`: every failing item stands in
`signoff/pending`.

| Figure | Limit | Result | Where |
|---|---|---|---|
| Calibrated output error, typical corner | within 3% | -0.35% | typ |
| Calibrated output error, every corner | within 3% | -0.35% to +0.28% | all |
| Calibrated output error, 10 mismatch samples a corner | within 3% (stretch 1.5%) | -0.67% to +1.19% | fast sample 10 |
| Enable to done | at most 10 us (stretch 5 us) | 8.53 us | slow |
| DNL, 20 mismatch samples a corner | at most 0.9 LSB | 0.65 LSB | slow sample 15 |
| Output error 2 us after wake-up | at most 3% | 0.22% | slow |
| Output shift over 1.08 to 1.32 V, code from 1.2 V | at most 1.5% | 1.41% | slow |
| Power during calibration | at most 170 uW | not measured (pending) | |
| Supply current in hold | at most 3 uA | not measured (pending) | |
| Bias generator start-up | at most 2 us | 1.48 us | fast |
| Bias generator loop phase margin | at least 60 deg | 72.0 deg | fast |
| Model against transistors | within 1% | not built (pending) | |
| Ramp capacitance ratio, as output error | within 0.2% | -0.14% | slow |
| Reset injection and IR drop residue, as output error | within 0.1% | -0.009% | typ |
| Ramp leakage difference, as output error | within 0.1% | +0.015% | fast |
| Comparator delay at 0.8 V/us, bias 40% low | at most 40 ns | 14.5 ns | slow |
| Comparator offset after auto-zero, sigma of 10 samples | at most 0.3 mV | 0.12 mV | fast |
| Skew of the two timing paths, 3 sigma of 10 samples | within 1.08 ns | -0.76 ns | fast |
| Output regulation loop phase margin | at least 60 deg | 79.4 deg | fast |
| Output settling after a 0.4 V step | at most 200 ns | 99 ns | slow |
| `fail` with `iref` open | 1 | 1 | all |
| Bias generator current powered down | at most 10 nA | 12.5 nA (pending) | fast |

Since that run the DAC array is drawn, and the whole-circuit rows simulate
its extraction. Its own configuration holds the DNL of the drawn array alone,
and its figures are in the design notes, section Array layout.

The power bench, with the logic as kit-cell transistors, does not complete
yet (see `signoff/pending` and the design notes). The co-simulated wake-up
bench of the same run gives the analog blocks alone, without the logic: 57.0,
38.5 and 84.5 uW while calibrating, 1.30, 0.98 and 1.99 uA in hold, and 1.22,
0.92 and 1.88 uA asleep with a kept code, at typ, slow and fast. The `signoff`
run also noted that the operating points of `ramp_errors` and `ramp_leakage`
converged only through ngspice's transient fallback.

## Building and testing

The project needs ngspice 45, Icarus Verilog, yosys, Magic, Netgen,
KLayout, Python 3 with pytest, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make calibrate` | builds the logic and runs one calibration of the whole circuit at the typical corner, printing the error, the time to done, the code and fail |
| `make layout` | draws the DAC array in Magic (`layout/dac_array.tcl`, the kit's device generators) into `build/layout` |
| `make extract` | extracts the drawn array (`signoff extract`) and writes the reduced view that the whole-circuit benches simulate (`layout/reduce_extracted.py`) |
| `make crossings` | the block and whole-circuit benches at the crossings of the ranges and at both ends of the clock range, outside CI; results in the design notes |
| `make picture` | redraws `doc/dac_array.png` from that layout with KLayout |
| `make test` | the unit tests of the measures, the logic's Icarus smoke bench, and `signoff run` whole on `signoff/scout_bias.toml` and `signoff/scout_bias_array.toml`, after printing `signoff/pending`; `.ci/run` calls it |

CPU time of that run, by bench (ngspice runs on one thread each; the run
used 8 cores):

| Bench | Runs | s a run | CPU minutes |
|---|---|---|---|
| calibrate | 33 | 109 | 60.0 |
| dnl | 60 | 63 | 63.4 |
| comparator_paths | 30 | 30 | 15.2 |
| wakeup | 3 | 125 | 6.2 |
| supply | 3 | 108 | 5.4 |
| iref_open | 3 | 87 | 4.3 |
| power | 3 | stops, see `signoff/pending` | about 7, estimated: the fast run ends at its 5-minute limit |
| ramp_errors | 3 | 38 | 1.9 |
| comparator_delay | 6 | 10 | 1.0 |
| array_settle, array_stability, startup, stability | 3 each | 1 to 12 | 1.6 |
| bias_dc, ramp_leakage, arbiter, logic_cosim | 1 to 3 each | 2 to 9 | 0.8 |
| all benches | 166 | | about 167 |

The whole `.ci/run`, with the package installs and the build, took 1,314 s
of wall time.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, the arbiter as kit-cell SystemVerilog, and the top level `scout_bias.spice` with its co-simulation wrapper |
| benches/ | ngspice decks, the shared bench stimulus, and `measure.py`, which turns the decks' raw measures into figures |
| rtl/ | the logic, its co-simulation wrapper, the yosys scripts and `logic.mk` |
| tb/ | the logic's Icarus smoke bench |
| layout/ | the Magic script of the drawn DAC array and the KLayout script of its picture |
| signoff/ | the configurations (whole circuit, drawn array), the copies of the locked limits and `pending` |
| doc/ | design review, design notes and the picture of the drawn array |
| tests/ | unit tests of the measures, and the planted faults in `faults/` |
