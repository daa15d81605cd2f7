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
| clk | in | 20 MHz, free-running; the sequence allows about 17.5 to 20 MHz; calibration needs it uninterrupted, and a stopped clock is not detected |
| rst_n | in | asynchronous reset, clears the kept code |
| en | in | rising edge calibrates, or wakes with a valid kept code; falling edge sleeps |
| recal | in | a pulse starts a new calibration while enabled |
| done, fail | out | the search or wake-up has ended; with done, fail marks a timeout or a code of 0 or 255 |
| code[7:0] | out | kept code |

## Results

The figures below are from a local run of `.ci/run` on a clean clone of
commit 8fc5acd (2026-12-21, 8 cores), read from `build/signoff/*/spec/values.csv`.
The view column says what was simulated: "extracted" where the bench holds
the drawn array (the reduced view of Magic's extraction, `make extract`, with
every other block schematic), "schematic" for the block benches. The corners
are the locked ones: typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and
fast (ff, 1.32 V, 85 C). Three figures are given in corner order. Every item
that is not met or not built stands in `signoff/pending`, with its figure.

| Figure | Limit | Result | View |
|---|---|---|---|
| Calibrated output error at done | within 3% | -0.23%, +0.89%, +0.47% | extracted |
| Same, 10 mismatch samples a corner | within 3% (stretch 1.5%) | -0.55 to +1.00% (fast sample 8) | extracted |
| Enable to done | at most 10 us (stretch 5) | 8.93, 9.08, 8.43 us | extracted |
| Output at done against 3 us later | within 0.1% | +0.08%, -0.06%, +0.10% | extracted |
| Array output 300 ns after the dump turns off | within 0.2% | +0.00%, -0.24% (pending), +0.12% | extracted |
| `recal` from a running circuit, read at the second done | within 3%, `fail` low | -0.17%, +0.82%, +0.46%, `fail` low | extracted |
| `fail` with `iref` open, with `vref` at vdd | 1 | 1 at every corner, both | extracted |
| Output error 2 us after wake-up | at most 3% | 0.25%, 0.46%, 0.12% | extracted |
| Output shift over 1.08 to 1.32 V, code from 1.2 V | at most 1.5% | 0.02%, 0.19%, 0.81% | extracted |
| DNL, 20 mismatch samples a corner, array with its bias | at most 0.9 LSB | 0.18 to 0.68 LSB (slow sample 6) | extracted |
| DNL of the drawn array alone, 5 mismatch samples at typ | at most 0.9 LSB | 0.29 to 0.46 LSB | extracted |
| Supply current in hold, logic as kit cells | at most 3 uA | 1.32, 0.99, 2.86 uA | extracted |
| Power while calibrating | at most 170 uW | not measured with the logic as transistors (pending); at typ the analog blocks 50.6 uW, and with the logic read off the kit Liberty 124.7 uW | extracted |
| Bias generator start-up | at most 2 us | 1.34, 1.42, 1.48 us | schematic |
| Bias generator loop phase margin | at least 60 deg | 72.8, 75.2, 71.6 deg | schematic |
| Bias generator hold current, typ | at most 0.45 uA | 0.36 uA | schematic |
| Bias generator powered down | at most 10 nA | 0.21, 0.06, 6.49 nA | schematic |
| Bias line sensitivity | within 4 %/V | -0.66, -1.90, +0.49 %/V | schematic |
| Array output loop phase margin | at least 60 deg | 63.3, 65.4, 62.1 deg | extracted |
| Array output settling to 0.1% after a 0.4 V step | at most 200 ns | 116, 132, 117 ns | extracted |
| Ramp ratio error, with every load | within 0.2% | -0.12%, -0.15%, +0.02% | schematic |
| Ramp reset and IR residue, ramp leakage | within 0.1% each | at most 0.008%, 0.015% | schematic |
| Comparator delay at 0.8 V/us, bias 40% low | at most 40 ns | 11.0, 12.6, 8.8 ns; 12.8, 14.5, 10.2 ns | schematic |
| Comparator on, typ; powered down | at most 10 uA; 10 nA | 8.60 uA; 3.6, 1.0, 9.2 nA | schematic |
| Comparator offset after auto-zero, sigma of 10 samples | at most 0.3 mV | 0.088, 0.098, 0.124 mV | schematic |
| Timing path skew, 3 sigma of 10 samples | within 1.08 ns | -0.76 ns at worst | schematic |
| Arbiter: first of two requests 50 ps apart, never both | granted; never | met at every corner | schematic |

The crossing runs, with both ends of the clock range, are in the design
notes (Crossing runs). The hold current at fast, 2.86 uA, is within the
specification's 3 uA but above the 2.7 uA that the revised plan aims at.

## Building and testing

The project needs ngspice 45, Icarus Verilog, yosys, OpenSTA (`sta`), Magic, Netgen,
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

Run times in the local `.ci/run` of 8fc5acd (wall time of each run with eight
in parallel): a calibration on the extracted array about 4 minutes, a DNL
sweep 0.9 minutes at the median and 24 minutes for slow sample 8, where
ngspice falls back to gmin and source stepping at many codes (the DNL bench
lets a run take 45 minutes, signoff's default is 30), `recal` 7, the other whole-circuit benches 3 to 4.5,
and the power bench 6 (the co-simulated circuit, the hold block's kit cells
for 2 us, and at typ the gate-level run in Icarus and `sta`). The whole run
took 49 minutes (2,934 s). The design notes (Sign-off over its 30 minutes)
say where the time goes; CI is over the 30 minutes on 8 cores aimed at.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one leaf block a file, the arbiter as kit-cell SystemVerilog, and the top level `scout_bias.spice` with its co-simulation wrapper |
| benches/ | ngspice decks, the shared bench stimulus, `measure.py`, which turns the decks' raw measures into figures, the power bench `power.py` and its `sta` script |
| rtl/ | the logic, its co-simulation wrapper, the yosys scripts and `logic.mk` |
| tb/ | the logic's Icarus smoke bench, and the gate-level bench that records the logic's switching for the power bench |
| layout/ | the Magic script of the drawn DAC array and the KLayout script of its picture |
| signoff/ | the configurations (whole circuit, drawn array), the copies of the locked limits and `pending` |
| doc/ | design review, design notes and the picture of the drawn array |
| tests/ | unit tests of the measures, and the planted faults in `faults/` |
