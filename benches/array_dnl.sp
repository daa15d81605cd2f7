array_dnl: the drawn array alone, every code a DC solution
* every unit gate stays on the line and the dump cascode is on, as in a calibration. Cascode A carries
* the sum to iout under a bench copy of the booster.

Vdd vdd 0 {vdd}
Vhigh high_source 0 {vdd}
Vlow low_source 0 0

* gate line from a pmos mirror of the bench's 0.75 uA, as ibias_dac
Iline line_ref 0 0.75u
XMline_diode line_ref line_ref vdd vdd sg13_lv_pmos w=2u l=4u  ; long, so the 0.3 V drain difference moves the copy little
XMline_out line_feed line_ref vdd vdd sg13_lv_pmos w=2u l=4u  ; 1:1, 0.75 uA into the replica
Vline line_feed vgate 0

* dump cascode gate, a copy of the bias generator's vcas branch at its 0.1 uA
Icascode vdd vcas 0.1u
XMcascode vcas vcas cascode_foot 0 sg13_lv_nmos w=0.5u l=2.5u  ; as XM23 of bias_gen
XRcascode cascode_foot 0 0 rhigh w=0.5u l=41u b=19  ; as XR2, 0.27 V
Rgate_d vcas gate_d 200

* booster copy driving cascode A, as dac_control holds the sum node in hold
XMreg_ref reg_ref vgate 0 0 sg13_lv_nmos w=0.5u l=10u m=4  ; four units, 63 nA
XMreg_diode reg_ref reg_ref vdd vdd sg13_lv_pmos w=0.5u l=4u
XMreg_load gate_a reg_ref vdd vdd sg13_lv_pmos w=0.5u l=4u  ; same current as the diode
XMreg_sense gate_a sum 0 0 sg13_lv_nmos w=0.5u l=2.5u  ; four units' W/L, so the sum node sits at the gate line
XCreg gate_a 0 cap_cmim w=3u l=3u  ; 14 fF, as XCrb

* a pedestal of 32 unit copies on the sum node, as in the transient bench, keeps cascode A and its
* regulation above 0.5 uA at the lowest codes. A constant current leaves every step as it is.
XMpedestal sum vgate 0 0 sg13_lv_nmos w=0.5u l=10u m=32  ; 0.5 uA

* static lines through 200 Ohm: B off, every unit gate on, rounding cell to the dump, no boost or sleep
Rgate_b low_source gate_b 200
Rboost low_source boost 200
Rsleep low_source pwr_b 200
Rgates_on high_source gates_on 200
Rgates_off low_source gates_off 200
Rround low_source rnd 200
Rround_b high_source rnd_b 200

* ramp_dac idle at the supply, output held at vout through 1 kOhm and 1 pF
Vramp ramp_dac 0 {vdd}
Vout out_source 0 {vout}
Rout out_source out_mid 1k
Vsense out_mid iout 0
XCout iout 0 cap_cmim w=25.8u l=25.8u  ; 1 pF

* steering pairs from the bench
.include benches/code_lines.inc

Xarray vdd 0 vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b seg_0 seg_b_0 seg_1 seg_b_1 seg_2
+ seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5 seg_6 seg_b_6 seg_7 seg_b_7 seg_8 seg_b_8 seg_9 seg_b_9
+ seg_10 seg_b_10 seg_11 seg_b_11 seg_12 seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14 seg_15 seg_b_15 seg_16
+ seg_b_16 seg_17 seg_b_17 seg_18 seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20 seg_21 seg_b_21 seg_22 seg_b_22
+ seg_23 seg_b_23 seg_24 seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26 seg_27 seg_b_27 seg_28 seg_b_28 seg_29
+ seg_b_29 seg_30 seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2 bin_b_2 rnd rnd_b gates_on gates_off gates_on
+ gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off
+ gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on
+ gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off
+ gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on
+ gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off
+ gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on gates_off gates_on
+ gates_off dac_array

.control
option num_threads=1
save i(vsense) v(code) v(vgate) i(vline)

* A first operating point that ngspice reached only through its transient fallback still carries
* capacitor currents, so the sweep holds code 0 for one visit before it is read.
dc Vvisit -1 255 0.25
set wr_singlescale
set wr_vecnames
wrdata dnl_codes.txt v(code) i(vsense) v(vgate) i(vline)
.endc
.end
