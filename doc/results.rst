.. made by doc/results.py from the local run of .ci/run on a clean clone of 29aba80 (2026-12-22, 8 cores, 1,498 s)

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Worst
     - Where
     - Range
     - View
     - Status
   * - Calibrated output error against iref/10, typical corner
     - -3 to 3
     - %
     - -0.2109
     - typ
     - -0.2109 to -0.2109
     - extracted array
     - met
   * - Calibrated output error against iref/10, every corner
     - -3 to 3
     - %
     - 0.9119
     - slow
     - -0.2109 to 0.9119
     - extracted array
     - met
   * - Calibrated output error under mismatch, every corner
     - -3 to 3
     - %
     - 0.6935
     - fast sample 10
     - -0.5677 to 0.6935
     - extracted array
     - met
   * - Calibrated output error under mismatch (stretch)
     - -1.5 to 1.5
     - %
     - 0.6935
     - fast sample 10
     - -0.5677 to 0.6935
     - extracted array
     - met (stretch)
   * - Enable to done
     - at most 10
     - us
     - 9.075
     - slow
     - 8.425 to 9.075
     - extracted array
     - met
   * - Enable to done (stretch)
     - at most 5
     - us
     - 9.075
     - slow
     - 8.425 to 9.075
     - extracted array
     - missed (stretch)
   * - DNL of the array under mismatch
     - at most 0.9
     - LSB
     - 0.6807
     - slow sample 6
     - 0.1849 to 0.6807
     - extracted array
     - met
   * - Output error 2 us after wake-up, against its final value (after 0.5 us of sleep)
     - at most 3
     - %
     - 0.4554
     - slow
     - 0.1135 to 0.4554
     - extracted array
     - met
   * - Output shift over 1.08 to 1.32 V, code held from 1.2 V
     - at most 1.5
     - %
     - 0.8012
     - fast
     - 0.01974 to 0.8012
     - extracted array
     - met
   * - Power during calibration
     - at most 170
     - uW
     - none
     - 
     - 
     - 
     - not measured (pending)
   * - Supply current after calibration, output current excluded
     - at most 3
     - uA
     - 2.716
     - fast
     - 0.9583 to 2.716
     - extracted array
     - met
   * - Bias generator start-up, supply ramp or enable to within 5% of final
     - at most 2
     - us
     - 1.486
     - fast
     - 1.312 to 1.486
     - schematic
     - met
   * - Phase margin of the bias generator loop
     - at least 60
     - deg
     - 71.63
     - fast
     - 71.63 to 75.23
     - schematic
     - met
   * - Model against transistors, calibrated output
     - at most 1
     - %
     - 0.1154
     - typ
     - 0.1154 to 0.1154
     - extracted array
     - met
   * - Failures of the logic's self-checking bench around the model
     - at most 0
     - 
     - 0
     - typ
     - 0 to 0
     - logic or flow
     - met
   * - Unknown outputs after reset, Icarus
     - at most 0
     - 
     - 0
     - typ
     - 0 to 0
     - logic or flow
     - met
   * - Routing violations of the logic's flow
     - at most 0
     - 
     - 0
     - typ
     - 0 to 0
     - logic or flow
     - met
   * - Worst setup or hold slack, slow corner, 5% derate
     - at least 0
     - ns
     - 0.1924
     - typ
     - 0.1924 to 0.1924
     - logic or flow
     - met
   * - Worst setup or hold slack, fast corner, 5% derate
     - at least 0
     - ns
     - 0.047
     - typ
     - 0.047 to 0.047
     - logic or flow
     - met
   * - fail with the reference current missing
     - at least 1
     - 
     - 1
     - typ
     - 1 to 1
     - extracted array
     - met
   * - fail with vref stuck at the supply
     - at least 1
     - 
     - 1
     - typ
     - 1 to 1
     - extracted array
     - met
   * - Output error at the second done after a recal pulse from the running circuit
     - -3 to 3
     - %
     - 0.8296
     - slow
     - -0.1566 to 0.8296
     - extracted array
     - met
   * - fail after a recal pulse from the running circuit
     - at most 0
     - 
     - 0
     - typ
     - 0 to 0
     - extracted array
     - met
   * - Output error from the ramp capacitance ratio, with every load
     - -0.2 to 0.2
     - %
     - -0.1454
     - slow
     - -0.1454 to 0.0238
     - extracted array
     - met
   * - Output error from reset injection and IR drop, the difference of the two ramps
     - -0.1 to 0.1
     - %
     - -0.008058
     - typ
     - -0.008058 to 0.0002705
     - extracted array
     - met
   * - Output error from ramp leakage, the difference per farad of the two ramps
     - -0.1 to 0.1
     - %
     - 0.01472
     - fast
     - -9.021e-06 to 0.01472
     - extracted array
     - met
   * - Comparator delay at 0.8 V/us
     - at most 40
     - ns
     - 12.63
     - slow
     - 8.839 to 12.63
     - schematic
     - met
   * - Comparator delay at 0.8 V/us with its bias 40% low
     - at most 40
     - ns
     - 14.55
     - slow ibias_current=0.6u
     - 10.21 to 14.55
     - schematic
     - met
   * - Comparator supply current while on
     - at most 10
     - uA
     - 8.597
     - typ
     - 8.597 to 8.597
     - schematic
     - met
   * - Comparator delay change from 0.8 to 1.2 V/us
     - at most 2
     - ns
     - 1.169
     - typ
     - 0.4571 to 1.169
     - schematic
     - met
   * - Comparator load on its ramp
     - at most 30
     - fF
     - 28.52
     - slow
     - 28.27 to 28.52
     - schematic
     - met
   * - Comparator supply current powered down
     - at most 10
     - nA
     - 9.204
     - fast
     - 0.9769 to 9.204
     - schematic
     - met
   * - Comparator residual offset after auto-zero, sigma
     - at most 0.3
     - mV
     - 0.1242
     - fast, sigma of 10 samples
     - 0.08831 to 0.1242
     - schematic
     - met
   * - Offset and delay difference of the two timing paths, 3 sigma
     - -1.08 to 1.08
     - ns
     - -0.7617
     - fast, 3sigma of 10 samples
     - -0.7617 to 0.5955
     - schematic
     - met
   * - Bias generator supply current in hold, output excluded
     - at most 0.45
     - uA
     - 0.3624
     - typ
     - 0.3624 to 0.3624
     - schematic
     - met
   * - Line sensitivity of the array bias current
     - -4 to 4
     - %/V
     - -1.904
     - slow
     - -1.904 to 0.4887
     - schematic
     - met
   * - Bias generator supply current powered down
     - at most 10
     - nA
     - 6.531
     - fast
     - 0.05544 to 6.531
     - schematic
     - met
   * - Phase margin of the array's output regulation loop, worst of cascodes A and B at codes 64 and 255
     - at least 60
     - deg
     - 62.47
     - fast
     - 62.47 to 65.9
     - extracted array
     - met
   * - Output settling to 0.1% after a 0.4 V step on iout
     - at most 200
     - ns
     - 130.4
     - slow
     - 119.5 to 130.4
     - extracted array
     - met
   * - Arbiter grants the first of two requests 50 ps apart, reference first
     - at least 1
     - 
     - 1
     - typ
     - 1 to 1
     - schematic
     - met
   * - Arbiter grants the first of two requests 50 ps apart, dac first
     - at least 1
     - 
     - 1
     - typ
     - 1 to 1
     - schematic
     - met
   * - Arbiter never grants both
     - at most 0
     - 
     - 0
     - typ
     - 0 to 0
     - schematic
     - met
   * - Co-simulated logic finds the scripted code
     - 103 to 103
     - 
     - 103
     - typ
     - 103 to 103
     - schematic
     - met
   * - Array output 300 ns after the dump turns off, against its value 2.5 us later
     - -0.2 to 0.2
     - %
     - -0.2445
     - slow
     - -0.2445 to 0.1071
     - extracted array
     - missed (pending)
   * - Model's calibrated output error against iref/10, on the parameters of the model bench
     - -3 to 3
     - %
     - -0.2725
     - typ
     - -0.2725 to -0.2725
     - extracted array
     - met
   * - Output at done against its value 3 us later
     - -0.1 to 0.1
     - %
     - 0.08172
     - fast
     - -0.06957 to 0.08172
     - extracted array
     - met
   * - DNL of the drawn array alone, extracted, under mismatch
     - at most 0.9
     - LSB
     - 0.4635
     - typ sample 1
     - 0.2928 to 0.4635
     - extracted
     - met
