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

Beside the transistors, `model/scout_bias_model.sv` is a timed, real-number
model of the analog blocks around the logic itself, with the IP's ports, for a
chip's simulation in Icarus. Its parameters come from block simulations that
the `model` bench makes at the corner (`model/params_typ.txt` at typ), and that
bench holds the model's calibrated output to the transistors'. The logic has its
own self-checking bench and reset test around the model, and each logic block
goes through the kit's stock OpenROAD flow (`flow/`). The datasheet is
`doc/datasheet.rst`.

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

The table is made by `make results` (`doc/results.py`) from one sign-off run's
`spec/values.csv`, with each row's limit from the configurations; the
datasheet includes the same table. The view says what was simulated:
"extracted" where the bench holds the drawn array (the reduced view of
Magic's extraction, `make extract`, every other block schematic), "schematic"
for block benches, and "configured netlists" for benches of the logic, its
flow and the model. The corners are the locked ones: typ (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). "Worst" is the value
closest to, or furthest past, its limit. Every item that is not met or not
built stands in `signoff/pending` with its figure. The crossing runs, with
both ends of the clock range, are in the design notes (Crossing runs).

<!-- results: made by doc/results.py -->
<!-- end of results -->

## Building and testing

The project needs ngspice 45, Icarus Verilog, yosys, OpenROAD with its flow
scripts under `$FLOW_HOME`, OpenSTA (`sta`), Magic, Netgen, KLayout, Python 3
with pytest and matplotlib, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off;
`SIGNOFF OPEN` means that every failing item stands in `signoff/pending`.

| Command | What it does |
|---|---|
| `make calibrate` | builds the logic and runs one calibration of the whole circuit at the typical corner, printing the error, the time to done, the code and fail |
| `make layout` | draws the DAC array in Magic (`layout/dac_array.tcl`, the kit's device generators) into `build/layout` |
| `make extract` | extracts the drawn array (`signoff extract`) and writes the reduced view that the whole-circuit benches simulate (`layout/reduce_extracted.py`) |
| `make crossings` | the block and whole-circuit benches at the crossings of the ranges and at both ends of the clock range, outside CI; results in the design notes |
| `make picture` | redraws `doc/dac_array.png` from that layout with KLayout |
| `make flow` | both logic blocks through the kit's stock OpenROAD flow (`flow/run.sh`), routed and timed at slow and fast, into `build/flow` |
| `make logic-bench` | the logic's self-checking bench and reset test around the model, in Icarus |
| `make model-vvp` | builds the model's one-calibration bench, `build/model/model_calibrate.vvp` (`+iref=`, `+scout_bias_params=`, `+scout_bias_seed=`) |
| `make model-accuracy` | 1,002 model calibrations over mismatch, `iref` and the three corners' parameters, outside CI; writes `doc/model_accuracy.png` |
| `make datasheet` | the datasheet's curves from a sign-off run (`DATASHEET_RUN`, `DATASHEET_LABEL`, `DATASHEET_OUT`), into `build/datasheet` unless told |
| `make results` | the results table of this README and of the datasheet from the same run |
| `make test` | the unit tests of the measures, the logic's Icarus smoke bench, `signoff run` whole on `signoff/scout_bias.toml` and `signoff/scout_bias_array.toml` after printing `signoff/pending`, and the datasheet's curves from that run into `build/datasheet`; `.ci/run` calls it |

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
| model/ | the real-number model, its parameter files at the three corners (written by the model bench), its make fragment and the accuracy run |
| tb/ | the logic's Icarus smoke bench, its self-checking bench and reset test around the model, the model's one-calibration bench, and the gate-level bench that records the logic's switching for the power bench |
| flow/ | the OpenROAD flow script, each logic block's configuration and SDC, and the routed timing and report scripts |
| layout/ | the Magic script of the drawn DAC array and the KLayout script of its picture |
| signoff/ | the configurations (whole circuit, drawn array), the copies of the locked limits and `pending` |
| doc/ | datasheet with its curves, design review, design notes, and the scripts of the curves and the results table |
| tests/ | unit tests of the measures, test inputs in `cases/`, and the planted faults in `faults/` |
