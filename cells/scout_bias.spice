.subckt scout_bias_core vdd vss iout iref vref gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp
+ az samp rampsel outsel rnd seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10
+ seg_11 seg_12 seg_13 seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24
+ seg_25 seg_26 seg_27 seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4
+ gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17
+ gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29
+ gseg_30 gbin_0 gbin_1 gbin_2 grnd

* analog blocks
Xbias vdd vss pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
Xarray vdd vss vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b seg_0 seg_b_0 seg_1 seg_b_1
+ seg_2 seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5 seg_6 seg_b_6 seg_7 seg_b_7 seg_8 seg_b_8
+ seg_9 seg_b_9 seg_10 seg_b_10 seg_11 seg_b_11 seg_12 seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14
+ seg_15 seg_b_15 seg_16 seg_b_16 seg_17 seg_b_17 seg_18 seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20
+ seg_21 seg_b_21 seg_22 seg_b_22 seg_23 seg_b_23 seg_24 seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26
+ seg_27 seg_b_27 seg_28 seg_b_28 seg_29 seg_b_29 seg_30 seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2
+ bin_b_2 rnd rnd_b gseg_0 gseg_b_0 gseg_1 gseg_b_1 gseg_2 gseg_b_2 gseg_3 gseg_b_3 gseg_4 gseg_b_4
+ gseg_5 gseg_b_5 gseg_6 gseg_b_6 gseg_7 gseg_b_7 gseg_8 gseg_b_8 gseg_9 gseg_b_9 gseg_10 gseg_b_10
+ gseg_11 gseg_b_11 gseg_12 gseg_b_12 gseg_13 gseg_b_13 gseg_14 gseg_b_14 gseg_15 gseg_b_15 gseg_16
+ gseg_b_16 gseg_17 gseg_b_17 gseg_18 gseg_b_18 gseg_19 gseg_b_19 gseg_20 gseg_b_20 gseg_21
+ gseg_b_21 gseg_22 gseg_b_22 gseg_23 gseg_b_23 gseg_24 gseg_b_24 gseg_25 gseg_b_25 gseg_26
+ gseg_b_26 gseg_27 gseg_b_27 gseg_28 gseg_b_28 gseg_29 gseg_b_29 gseg_30 gseg_b_30 gbin_0 gbin_b_0
+ gbin_1 gbin_b_1 gbin_2 gbin_b_2 grnd grnd_b dac_array
Xcontrol vdd vss vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump array_loop
+ array_loop seg_0 seg_b_0 seg_1 seg_b_1 seg_2 seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5
+ seg_6 seg_b_6 seg_7 seg_b_7 seg_8 seg_b_8 seg_9 seg_b_9 seg_10 seg_b_10 seg_11 seg_b_11 seg_12
+ seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14 seg_15 seg_b_15 seg_16 seg_b_16 seg_17 seg_b_17 seg_18
+ seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20 seg_21 seg_b_21 seg_22 seg_b_22 seg_23 seg_b_23 seg_24
+ seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26 seg_27 seg_b_27 seg_28 seg_b_28 seg_29 seg_b_29 seg_30
+ seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2 bin_b_2 rnd rnd_b gseg_0 gseg_b_0 gseg_1 gseg_b_1
+ gseg_2 gseg_b_2 gseg_3 gseg_b_3 gseg_4 gseg_b_4 gseg_5 gseg_b_5 gseg_6 gseg_b_6 gseg_7 gseg_b_7
+ gseg_8 gseg_b_8 gseg_9 gseg_b_9 gseg_10 gseg_b_10 gseg_11 gseg_b_11 gseg_12 gseg_b_12 gseg_13
+ gseg_b_13 gseg_14 gseg_b_14 gseg_15 gseg_b_15 gseg_16 gseg_b_16 gseg_17 gseg_b_17 gseg_18
+ gseg_b_18 gseg_19 gseg_b_19 gseg_20 gseg_b_20 gseg_21 gseg_b_21 gseg_22 gseg_b_22 gseg_23
+ gseg_b_23 gseg_24 gseg_b_24 gseg_25 gseg_b_25 gseg_26 gseg_b_26 gseg_27 gseg_b_27 gseg_28
+ gseg_b_28 gseg_29 gseg_b_29 gseg_30 gseg_b_30 gbin_0 gbin_b_0 gbin_1 gbin_b_1 gbin_2 gbin_b_2 grnd
+ grnd_b dac_control
Xramps vdd vss ramp_ref ramp_dac iref vref vcas rst_ramp ref_on samp az ramps
Xcmpa vdd vss ramp_ref vref req_ref az samp cal icmp_a comparator
Xcmpb vdd vss ramp_dac vref req_dac az samp cal icmp_b comparator
Xarb vdd vss req_ref req_dac gnt_ref gnt_dac arbiter

* estimated wire loads
* The drawn array's extraction holds the gate line, the summing node and iout up to its edge, so their
* estimates (60, 30 and 40 fF) are gone. The summing node keeps its short run out to the booster.
Cw_sum sum vss 5f  ; from the array's edge to the booster in dac_control
Cw_vcas vcas vss 30f
Cw_ramp_ref ramp_ref vss 100f  ; ten times ramp_dac's, kept so in the drawing
Cw_ramp_dac ramp_dac vss 10f
Cw_iref iref vss 20f
Cw_vref vref vss 30f
Cw_icmp_a icmp_a vss 10f
Cw_icmp_b icmp_b vss 10f
Cw_req_ref req_ref vss 5f
Cw_req_dac req_dac vss 5f
Cw_rst_ramp rst_ramp vss 20f
Cw_az az vss 20f
Cw_samp samp vss 20f
.ends scout_bias_core

.subckt scout_bias vdd vss iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3
+ code_4 code_5 code_6 code_7
Xcore vdd vss iout iref vref gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp rampsel
+ outsel rnd seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10 seg_11 seg_12 seg_13
+ seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24 seg_25 seg_26 seg_27
+ seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7
+ gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17 gseg_18 gseg_19
+ gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29 gseg_30 gbin_0
+ gbin_1 gbin_2 grnd scout_bias_core
Xlogic vdd vss clk rst_n en recal gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp
+ rampsel outsel rnd done fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10
+ seg_11 seg_12 seg_13 seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24
+ seg_25 seg_26 seg_27 seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4
+ gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17
+ gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29
+ gseg_30 gbin_0 gbin_1 gbin_2 grnd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias_logic
.ends scout_bias

.subckt scout_bias_gates vdd vss iout iref vref clk rst_n en recal done fail code_0 code_1 code_2
+ code_3 code_4 code_5 code_6 code_7
Xcore vdd vss iout iref vref gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp rampsel
+ outsel rnd seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10 seg_11 seg_12 seg_13
+ seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24 seg_25 seg_26 seg_27
+ seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7
+ gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17 gseg_18 gseg_19
+ gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29 gseg_30 gbin_0
+ gbin_1 gbin_2 grnd scout_bias_core
Xlogic vdd vss clk rst_n en recal gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp
+ rampsel outsel rnd done fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10
+ seg_11 seg_12 seg_13 seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24
+ seg_25 seg_26 seg_27 seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4
+ gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17
+ gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29
+ gseg_30 gbin_0 gbin_1 gbin_2 grnd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias_logic_gates
.ends scout_bias_gates

* the logic co-simulated in icarus; the gate-level view comes from yosys at build time
.subckt scout_bias_logic vdd vss clk rst_n en recal gnt_ref gnt_dac req_ref pwr boost cal ref_on
+ rst_ramp az samp rampsel outsel rnd done fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7
+ seg_8 seg_9 seg_10 seg_11 seg_12 seg_13 seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21
+ seg_22 seg_23 seg_24 seg_25 seg_26 seg_27 seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1
+ gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14
+ gseg_15 gseg_16 gseg_17 gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26
+ gseg_27 gseg_28 gseg_29 gseg_30 gbin_0 gbin_1 gbin_2 grnd code_0 code_1 code_2 code_3 code_4
+ code_5 code_6 code_7
* one threshold at mid-supply (vlogic, set by each deck): a band between two thresholds reads as x, and an x clock
* edge clocks the flops twice; the bridges are referred to ground, so vss must be 0 V
ain [clk rst_n en recal gnt_ref gnt_dac req_ref] [clk_d rst_n_d en_d recal_d gnt_ref_d gnt_dac_d req_ref_d] logic_in
.model logic_in adc_bridge(in_low={0.5*vlogic} in_high={0.5*vlogic} rise_delay=10p fall_delay=10p)
* icarus runs the rtl (make logic builds the vvp); ivlng fills the output ports in order
acore [clk_d rst_n_d en_d recal_d gnt_ref_d gnt_dac_d req_ref_d] [pwr_d boost_d cal_d ref_on_d
+ rst_ramp_d az_d samp_d rampsel_d outsel_d rnd_d done_d fail_d seg_0_d seg_1_d seg_2_d seg_3_d
+ seg_4_d seg_5_d seg_6_d seg_7_d seg_8_d seg_9_d seg_10_d seg_11_d seg_12_d seg_13_d seg_14_d
+ seg_15_d seg_16_d seg_17_d seg_18_d seg_19_d seg_20_d seg_21_d seg_22_d seg_23_d seg_24_d seg_25_d
+ seg_26_d seg_27_d seg_28_d seg_29_d seg_30_d gseg_0_d gseg_1_d gseg_2_d gseg_3_d gseg_4_d gseg_5_d
+ gseg_6_d gseg_7_d gseg_8_d gseg_9_d gseg_10_d gseg_11_d gseg_12_d gseg_13_d gseg_14_d gseg_15_d
+ gseg_16_d gseg_17_d gseg_18_d gseg_19_d gseg_20_d gseg_21_d gseg_22_d gseg_23_d gseg_24_d
+ gseg_25_d gseg_26_d gseg_27_d gseg_28_d gseg_29_d gseg_30_d bin_0_d bin_1_d bin_2_d gbin_0_d
+ gbin_1_d gbin_2_d grnd_d code_0_d code_1_d code_2_d code_3_d code_4_d code_5_d code_6_d code_7_d]
+ logic_core
.model logic_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/scout_bias_logic.vvp"] delay=10p)
* outputs at the rails with 100 ps edges
aout [pwr_d boost_d cal_d ref_on_d rst_ramp_d az_d samp_d rampsel_d outsel_d rnd_d done_d fail_d
+ seg_0_d seg_1_d seg_2_d seg_3_d seg_4_d seg_5_d seg_6_d seg_7_d seg_8_d seg_9_d seg_10_d seg_11_d
+ seg_12_d seg_13_d seg_14_d seg_15_d seg_16_d seg_17_d seg_18_d seg_19_d seg_20_d seg_21_d seg_22_d
+ seg_23_d seg_24_d seg_25_d seg_26_d seg_27_d seg_28_d seg_29_d seg_30_d gseg_0_d gseg_1_d gseg_2_d
+ gseg_3_d gseg_4_d gseg_5_d gseg_6_d gseg_7_d gseg_8_d gseg_9_d gseg_10_d gseg_11_d gseg_12_d
+ gseg_13_d gseg_14_d gseg_15_d gseg_16_d gseg_17_d gseg_18_d gseg_19_d gseg_20_d gseg_21_d
+ gseg_22_d gseg_23_d gseg_24_d gseg_25_d gseg_26_d gseg_27_d gseg_28_d gseg_29_d gseg_30_d bin_0_d
+ bin_1_d bin_2_d gbin_0_d gbin_1_d gbin_2_d grnd_d code_0_d code_1_d code_2_d code_3_d code_4_d
+ code_5_d code_6_d code_7_d] [pwr boost cal ref_on rst_ramp az samp rampsel outsel rnd done fail
+ seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10 seg_11 seg_12 seg_13 seg_14
+ seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24 seg_25 seg_26 seg_27 seg_28
+ seg_29 seg_30 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10
+ gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17 gseg_18 gseg_19 gseg_20 gseg_21 gseg_22
+ gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29 gseg_30 bin_0 bin_1 bin_2 gbin_0 gbin_1
+ gbin_2 grnd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vlogic} out_undef={0.5*vlogic} t_rise=100p t_fall=100p input_load=1f)
.ends scout_bias_logic
