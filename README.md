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
valid code powers everything down. The kept code is not corrected for a
change of temperature since its calibration, so the output drifts with the
unit current; a `recal` restores it.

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
| clk | in | 20 MHz, free-running; calibration needs it uninterrupted, and a stopped clock is not detected |
| rst_n | in | asynchronous reset, clears the kept code |
| en | in | rising edge calibrates, or wakes with a valid kept code; falling edge sleeps |
| recal | in | a pulse starts a new calibration while enabled |
| done, fail | out | the search or wake-up has ended; with done, fail marks a timeout or a code of 0 or 255 |
| code[7:0] | out | the trial code while a search runs, then the kept code; valid with done |

## Results

The table is made by `make results` (`doc/results.py`) from one sign-off run's
`spec/values.csv`, with each row's limit from the configurations; the
datasheet includes the same table. The view says what was simulated:
"extracted array" where the bench holds the drawn array (the reduced view of
Magic's extraction, `make extract`, every other block schematic; signoff's
own table calls these "schematic", the name it gives every row of a models
configuration), "schematic" for block benches without the array,
"extracted" for the drawn array's own configuration, and "logic or flow" for
the logic's bench in Icarus and its OpenROAD flow. The corners are the locked ones: typ (tt, 1.2 V, 27 C),
slow (ss, 1.08 V, -20 C) and fast (ff, 1.32 V, 85 C). "Worst" is the value
closest to, or furthest past, its limit. Every item that is not met or not
built stands in `signoff/pending` with its figure. That run ended `SIGNOFF
OPEN` for the whole circuit, whose open rows are `cal_power` (not measured
with the logic as transistors) and `handover_settle` (-0.24% at slow against
0.2%), and `SIGNOFF PASS` for the drawn array. The crossing runs are in the
design notes (Crossing runs).

<!-- results: made by doc/results.py -->
Made by `doc/results.py` from the local run of .ci/run on a clean clone of 29aba80 (2026-12-22, 8 cores, 1,498 s).

| Row | Limit | Unit | Worst | Where | Range | View | Status |
|---|---|---|---|---|---|---|---|
| Calibrated output error against iref/10, typical corner | -3 to 3 | % | -0.2109 | typ | -0.2109 to -0.2109 | extracted array | met |
| Calibrated output error against iref/10, every corner | -3 to 3 | % | 0.9119 | slow | -0.2109 to 0.9119 | extracted array | met |
| Calibrated output error under mismatch, every corner | -3 to 3 | % | 0.6935 | fast sample 10 | -0.5677 to 0.6935 | extracted array | met |
| Calibrated output error under mismatch (stretch) | -1.5 to 1.5 | % | 0.6935 | fast sample 10 | -0.5677 to 0.6935 | extracted array | met (stretch) |
| Enable to done | at most 10 | us | 9.075 | slow | 8.425 to 9.075 | extracted array | met |
| Enable to done (stretch) | at most 5 | us | 9.075 | slow | 8.425 to 9.075 | extracted array | missed (stretch) |
| DNL of the array under mismatch | at most 0.9 | LSB | 0.6807 | slow sample 6 | 0.1849 to 0.6807 | extracted array | met |
| Output error 2 us after wake-up, against its final value (after 0.5 us of sleep) | at most 3 | % | 0.4554 | slow | 0.1135 to 0.4554 | extracted array | met |
| Output shift over 1.08 to 1.32 V, code held from 1.2 V | at most 1.5 | % | 0.8012 | fast | 0.01974 to 0.8012 | extracted array | met |
| Power during calibration | at most 170 | uW | none |  |  |  | not measured (pending) |
| Supply current after calibration, output current excluded | at most 3 | uA | 2.716 | fast | 0.9583 to 2.716 | extracted array | met |
| Bias generator start-up, supply ramp or enable to within 5% of final | at most 2 | us | 1.486 | fast | 1.312 to 1.486 | schematic | met |
| Phase margin of the bias generator loop | at least 60 | deg | 71.63 | fast | 71.63 to 75.23 | schematic | met |
| Model against transistors, calibrated output | at most 1 | % | 0.1154 | typ | 0.1154 to 0.1154 | extracted array | met |
| Failures of the logic's self-checking bench around the model | at most 0 |  | 0 | typ | 0 to 0 | logic or flow | met |
| Unknown outputs after reset, Icarus | at most 0 |  | 0 | typ | 0 to 0 | logic or flow | met |
| Routing violations of the logic's flow | at most 0 |  | 0 | typ | 0 to 0 | logic or flow | met |
| Worst setup or hold slack, slow corner, 5% derate | at least 0 | ns | 0.1924 | typ | 0.1924 to 0.1924 | logic or flow | met |
| Worst setup or hold slack, fast corner, 5% derate | at least 0 | ns | 0.047 | typ | 0.047 to 0.047 | logic or flow | met |
| fail with the reference current missing | at least 1 |  | 1 | typ | 1 to 1 | extracted array | met |
| fail with vref stuck at the supply | at least 1 |  | 1 | typ | 1 to 1 | extracted array | met |
| Output error at the second done after a recal pulse from the running circuit | -3 to 3 | % | 0.8296 | slow | -0.1566 to 0.8296 | extracted array | met |
| fail after a recal pulse from the running circuit | at most 0 |  | 0 | typ | 0 to 0 | extracted array | met |
| Output error from the ramp capacitance ratio, with every load | -0.2 to 0.2 | % | -0.1454 | slow | -0.1454 to 0.0238 | extracted array | met |
| Output error from reset injection and IR drop, the difference of the two ramps | -0.1 to 0.1 | % | -0.008058 | typ | -0.008058 to 0.0002705 | extracted array | met |
| Output error from ramp leakage, the difference per farad of the two ramps | -0.1 to 0.1 | % | 0.01472 | fast | -9.021e-06 to 0.01472 | extracted array | met |
| Comparator delay at 0.8 V/us | at most 40 | ns | 12.63 | slow | 8.839 to 12.63 | schematic | met |
| Comparator delay at 0.8 V/us with its bias 40% low | at most 40 | ns | 14.55 | slow ibias_current=0.6u | 10.21 to 14.55 | schematic | met |
| Comparator supply current while on | at most 10 | uA | 8.597 | typ | 8.597 to 8.597 | schematic | met |
| Comparator delay change from 0.8 to 1.2 V/us | at most 2 | ns | 1.169 | typ | 0.4571 to 1.169 | schematic | met |
| Comparator load on its ramp | at most 30 | fF | 28.52 | slow | 28.27 to 28.52 | schematic | met |
| Comparator supply current powered down | at most 10 | nA | 9.204 | fast | 0.9769 to 9.204 | schematic | met |
| Comparator residual offset after auto-zero, sigma | at most 0.3 | mV | 0.1242 | fast, sigma of 10 samples | 0.08831 to 0.1242 | schematic | met |
| Offset and delay difference of the two timing paths, 3 sigma | -1.08 to 1.08 | ns | -0.7617 | fast, 3sigma of 10 samples | -0.7617 to 0.5955 | schematic | met |
| Bias generator supply current in hold, output excluded | at most 0.45 | uA | 0.3624 | typ | 0.3624 to 0.3624 | schematic | met |
| Line sensitivity of the array bias current | -4 to 4 | %/V | -1.904 | slow | -1.904 to 0.4887 | schematic | met |
| Bias generator supply current powered down | at most 10 | nA | 6.531 | fast | 0.05544 to 6.531 | schematic | met |
| Phase margin of the array's output regulation loop, worst of cascodes A and B at codes 64 and 255 | at least 60 | deg | 62.47 | fast | 62.47 to 65.9 | extracted array | met |
| Output settling to 0.1% after a 0.4 V step on iout | at most 200 | ns | 130.4 | slow | 119.5 to 130.4 | extracted array | met |
| Arbiter grants the first of two requests 50 ps apart, reference first | at least 1 |  | 1 | typ | 1 to 1 | schematic | met |
| Arbiter grants the first of two requests 50 ps apart, dac first | at least 1 |  | 1 | typ | 1 to 1 | schematic | met |
| Arbiter never grants both | at most 0 |  | 0 | typ | 0 to 0 | schematic | met |
| Co-simulated logic finds the scripted code | 103 to 103 |  | 103 | typ | 103 to 103 | schematic | met |
| Array output 300 ns after the dump turns off, against its value 2.5 us later | -0.2 to 0.2 | % | -0.2445 | slow | -0.2445 to 0.1071 | extracted array | missed (pending) |
| Model's calibrated output error against iref/10, on the parameters of the model bench | -3 to 3 | % | -0.2725 | typ | -0.2725 to -0.2725 | extracted array | met |
| Output at done against its value 3 us later | -0.1 to 0.1 | % | 0.08172 | fast | -0.06957 to 0.08172 | extracted array | met |
| DNL of the drawn array alone, extracted, under mismatch | at most 0.9 | LSB | 0.4635 | typ sample 1 | 0.2928 to 0.4635 | extracted | met |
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
| `make crossings` | the block and whole-circuit benches at the crossings of the ranges, and a calibration there at 17.5 MHz, outside CI; results in the design notes |
| `make picture` | redraws `doc/dac_array.png` from that layout with KLayout |
| `make flow` | both logic blocks through the kit's stock OpenROAD flow (`flow/run.sh`), routed and timed at slow and fast, into `build/flow` |
| `make logic-bench` | the logic's self-checking bench and reset test around the model, in Icarus |
| `make model-vvp` | builds the model's one-calibration bench, `build/model/model_calibrate.vvp` (`+iref=`, `+scout_bias_params=`, `+scout_bias_seed=`) |
| `make model-accuracy` | 1,002 model calibrations over mismatch, `iref` and the three corners' parameters, outside CI; writes `doc/model_accuracy.png` |
| `make datasheet` | the datasheet's curves from a sign-off run (`DATASHEET_RUN`, `DATASHEET_LABEL`, `DATASHEET_OUT`), into `build/datasheet` unless told |
| `make results` | the results table of this README and of the datasheet from the same run |
| `make test` | the unit tests of the measures, the logic's Icarus smoke bench, `signoff run` whole on `signoff/scout_bias.toml` and `signoff/scout_bias_array.toml` after printing `signoff/pending`, and the datasheet's curves from that run into `build/datasheet`; `.ci/run` calls it |

Run times in the local `.ci/run` of 29aba80 on a clean clone (8 cores,
1,498 s in all, of which 1,279 s for the rows of `signoff/scout_bias.toml`
and 98 s for its faults), read from the run folders' file times, with eight
runs in parallel: a calibration on the extracted array 2.1 minutes at the
median, a DNL sweep 0.4 minutes (1.4 at the most; the DNL bench lets a run
take 45 minutes, signoff's default is 30), `recal` 3.3 to 3.4, the wake-up
bench 3.0 (its output sweep included), the other whole-circuit benches 1.7 to
2.5, the power bench 3.7 to 4.0, the model bench 2.1 and the flow bench 2.0.
That is within the 30 minutes on 8 cores that the specification aims at. The
run of 7ade2cf took 2,894 s on the same benches with the design before the
hold-current changes, its calibrations 3.6 minutes and one DNL sweep 22.5.
Calibrations of that earlier design's analog blocks, run here on the day of
the 29aba80 run, took about 2 minutes each as well, so most of the gain is
the machine's and not the design's; the margin under 30 minutes is thin on a
slower machine. The design notes (Sign-off over its 30 minutes) say where
the time goes.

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
