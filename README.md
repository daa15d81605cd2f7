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

The figures below come from `signoff sim` runs made while this version was
built, one bench at a time on 2026-12-21 (development runs), each named with
its view: the schematic, or the drawn array extracted (the whole-circuit
benches simulate the reduced view of Magic's extraction, `make extract`, with
every other block schematic). The corners are the locked ones: typ (tt,
1.2 V, 27 C), slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). Mismatch
figures are from the CI run named under the table. Every item that is known
not to be met stands in `signoff/pending`, with its figure.

| Figure | Limit | Result | Where | View |
|---|---|---|---|---|
| Calibrated output error at done | within 3% | -0.23%, +0.89%, +0.47% | typ, slow, fast | extracted |
| Enable to done | at most 10 us | 8.93, 9.08, 8.43 us | typ, slow, fast | extracted |
| Output at done against 3 us later | within 0.1% | +0.08%, -0.06%, +0.10% | typ, slow, fast | extracted |
| Array output 300 ns after the dump turns off | within 0.2% | +0.00%, -0.24% (pending), +0.12% | typ, slow, fast | extracted |
| `recal` from a running circuit, read at the second done | within 3%, `fail` low | -0.08%, +0.82%, +1.13% | typ, slow, fast | extracted |
| Output shift over 1.08 to 1.32 V, code from 1.2 V | at most 1.5% | 0.02%, 0.13%, 0.81% | typ, slow, fast | extracted |
| Output error 2 us after wake-up | at most 3% | 0.25% | typ | extracted |
| Supply current in hold, logic as kit cells | at most 3 uA | 2.86 uA (analog 1.96, hold block 0.90, header 0.0005) | fast | extracted |
| Analog blocks' power while calibrating | at most 170 uW with the logic | 73.3 uW at fast, the logic not simulated (pending) | fast | extracted |
| DNL of the array with its bias, no mismatch (DC sweep) | at most 0.9 LSB | 0.002, 0.005 LSB | slow, fast | extracted |
| DNL of the drawn array alone, no mismatch (DC sweep) | at most 0.9 LSB | 0.001 LSB | typ | extracted |
| Bias generator powered down | at most 10 nA | 0.21, 0.06, 6.49 nA | typ, slow, fast | schematic |
| Array output loop phase margin | at least 60 deg | 63.7 deg | fast | extracted |

The `recal` figure at slow is from this design; the one at typ from a run
before the dump's pull-down, and the one at fast from a run before the
powered-down changes of the bias generator as well. The crossing runs, with
both ends of the clock range, are in the design notes (Crossing runs).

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

CPU time of the calibration bench on the extracted array is about 5 to 6
minutes a run (2.2 on the schematic), of the DNL bench, a DC sweep, about 1
to 1.5, of the recal bench about 12, and of the power bench about 5 (the
co-simulated circuit, then the hold block's kit cells for 2 us). A local run
of `.ci/run` on a clean clone of 0a9d098 (2026-12-21, 8 cores shared with two
other simulations) had finished the 33 calibration runs and the 63 DNL runs
after about 57 minutes and the remaining benches were still running at 67
minutes, so CI is well over the 30 minutes on 8 cores aimed at; the
calibration runs with mismatch dominate.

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
