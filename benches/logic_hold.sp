logic_hold: the hold block's kit cells as the flow leaves them, driven into hold with the calibrated code, clock running, and the header off
.include build/logic/scout_bias_hold_routed.spice
.include cells/seq_header.spice
* the code of the circuit run, as trial_N_level parameters, written by the power bench
.include logic_hold_code.inc
.options method=gear reltol=1e-4

* The sequencer's side of the hold block is driven as a search that ends at the given code: phase
* lines released at 240 ns, code and held lines loaded at 300 ns, kept at 460 ns, the search cleared
* at 510 ns and the sequencer put to sleep at 610 ns; from 700 ns its outputs are low, as they are
* powered down. A whole calibration of both blocks as kit cells takes about 17 CPU-minutes a simulated
* microsecond, three hours a corner.
Vdd vdd_src 0 pwl(0 0 50n {vdd})
Vsupply vdd_src vdd 0
Vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clk_src clk 200
Cclk clk 0 10f
Vrst_n rst_n 0 pwl(0 0 100n 0 101n {vdd})
Ven en 0 pwl(0 0 150n 0 151n {vdd})
Vrecal recal 0 pwl(0 0)
Vboost_n boost_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vcal_n cal_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vref_on_n ref_on_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vrst_ramp_n rst_ramp_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vaz_n az_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vsamp_n samp_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vrampsel_n rampsel_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vline_n line_n 0 pwl(0 0 240n 0 241n {vdd} 700n {vdd} 701n 0)
Vtrial_n_0 trial_n_0 0 pwl(0 0 300n 0 301n {vdd*(1-trial_0_level)} 700n {vdd*(1-trial_0_level)} 701n 0)
Vtrial_n_1 trial_n_1 0 pwl(0 0 300n 0 301n {vdd*(1-trial_1_level)} 700n {vdd*(1-trial_1_level)} 701n 0)
Vtrial_n_2 trial_n_2 0 pwl(0 0 300n 0 301n {vdd*(1-trial_2_level)} 700n {vdd*(1-trial_2_level)} 701n 0)
Vtrial_n_3 trial_n_3 0 pwl(0 0 300n 0 301n {vdd*(1-trial_3_level)} 700n {vdd*(1-trial_3_level)} 701n 0)
Vtrial_n_4 trial_n_4 0 pwl(0 0 300n 0 301n {vdd*(1-trial_4_level)} 700n {vdd*(1-trial_4_level)} 701n 0)
Vtrial_n_5 trial_n_5 0 pwl(0 0 300n 0 301n {vdd*(1-trial_5_level)} 700n {vdd*(1-trial_5_level)} 701n 0)
Vtrial_n_6 trial_n_6 0 pwl(0 0 300n 0 301n {vdd*(1-trial_6_level)} 700n {vdd*(1-trial_6_level)} 701n 0)
Vtrial_n_7 trial_n_7 0 pwl(0 0 300n 0 301n {vdd*(1-trial_7_level)} 700n {vdd*(1-trial_7_level)} 701n 0)
Vuse_trial use_trial 0 pwl(0 0 300n 0 301n {vdd} 460n {vdd} 461n 0)
Vsleep sleep 0 pwl(0 0 610n 0 611n {vdd} 700n {vdd} 701n 0)
Vclear clear 0 pwl(0 0 510n 0 511n {vdd} 560n {vdd} 561n 0)
Vpwr_next pwr_next 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Voutsel_next outsel_next 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Vrnd_next rnd_next 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Vdone_next done_next 0 pwl(0 0 300n 0 301n {vdd} 700n {vdd} 701n 0)
Vfail_next fail_next 0 pwl(0 0)

Xhold vdd 0 clk rst_n en recal pwr boost cal ref_on rst_ramp az samp rampsel outsel rnd done
+ fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10 seg_11 seg_12 seg_13
+ seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24 seg_25 seg_26 seg_27
+ seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7
+ gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17 gseg_18 gseg_19
+ gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29 gseg_30 gbin_0
+ gbin_1 gbin_2 grnd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 seq_clk seq_rst_n
+ seq_sleep wake boost_n cal_n ref_on_n rst_ramp_n az_n samp_n rampsel_n line_n trial_n_0 trial_n_1
+ trial_n_2 trial_n_3 trial_n_4 trial_n_5 trial_n_6 trial_n_7 use_trial sleep clear pwr_next outsel_next
+ rnd_next done_next fail_next scout_bias_hold_routed

* outputs, a small gate load each; in hold they are static
Cpwr pwr 0 2f
Cboost boost 0 2f
Ccal cal 0 2f
Cref_on ref_on 0 2f
Crst_ramp rst_ramp 0 2f
Caz az 0 2f
Csamp samp 0 2f
Crampsel rampsel 0 2f
Coutsel outsel 0 2f
Crnd rnd 0 2f
Cdone done 0 2f
Cfail fail 0 2f
Cseg_0 seg_0 0 2f
Cseg_1 seg_1 0 2f
Cseg_2 seg_2 0 2f
Cseg_3 seg_3 0 2f
Cseg_4 seg_4 0 2f
Cseg_5 seg_5 0 2f
Cseg_6 seg_6 0 2f
Cseg_7 seg_7 0 2f
Cseg_8 seg_8 0 2f
Cseg_9 seg_9 0 2f
Cseg_10 seg_10 0 2f
Cseg_11 seg_11 0 2f
Cseg_12 seg_12 0 2f
Cseg_13 seg_13 0 2f
Cseg_14 seg_14 0 2f
Cseg_15 seg_15 0 2f
Cseg_16 seg_16 0 2f
Cseg_17 seg_17 0 2f
Cseg_18 seg_18 0 2f
Cseg_19 seg_19 0 2f
Cseg_20 seg_20 0 2f
Cseg_21 seg_21 0 2f
Cseg_22 seg_22 0 2f
Cseg_23 seg_23 0 2f
Cseg_24 seg_24 0 2f
Cseg_25 seg_25 0 2f
Cseg_26 seg_26 0 2f
Cseg_27 seg_27 0 2f
Cseg_28 seg_28 0 2f
Cseg_29 seg_29 0 2f
Cseg_30 seg_30 0 2f
Cbin_0 bin_0 0 2f
Cbin_1 bin_1 0 2f
Cbin_2 bin_2 0 2f
Cgseg_0 gseg_0 0 2f
Cgseg_1 gseg_1 0 2f
Cgseg_2 gseg_2 0 2f
Cgseg_3 gseg_3 0 2f
Cgseg_4 gseg_4 0 2f
Cgseg_5 gseg_5 0 2f
Cgseg_6 gseg_6 0 2f
Cgseg_7 gseg_7 0 2f
Cgseg_8 gseg_8 0 2f
Cgseg_9 gseg_9 0 2f
Cgseg_10 gseg_10 0 2f
Cgseg_11 gseg_11 0 2f
Cgseg_12 gseg_12 0 2f
Cgseg_13 gseg_13 0 2f
Cgseg_14 gseg_14 0 2f
Cgseg_15 gseg_15 0 2f
Cgseg_16 gseg_16 0 2f
Cgseg_17 gseg_17 0 2f
Cgseg_18 gseg_18 0 2f
Cgseg_19 gseg_19 0 2f
Cgseg_20 gseg_20 0 2f
Cgseg_21 gseg_21 0 2f
Cgseg_22 gseg_22 0 2f
Cgseg_23 gseg_23 0 2f
Cgseg_24 gseg_24 0 2f
Cgseg_25 gseg_25 0 2f
Cgseg_26 gseg_26 0 2f
Cgseg_27 gseg_27 0 2f
Cgseg_28 gseg_28 0 2f
Cgseg_29 gseg_29 0 2f
Cgseg_30 gseg_30 0 2f
Cgbin_0 gbin_0 0 2f
Cgbin_1 gbin_1 0 2f
Cgbin_2 gbin_2 0 2f
Cgrnd grnd 0 2f
Ccode_0 code_0 0 2f
Ccode_1 code_1 0 2f
Ccode_2 code_2 0 2f
Ccode_3 code_3 0 2f
Ccode_4 code_4 0 2f
Ccode_5 code_5 0 2f
Ccode_6 code_6 0 2f
Ccode_7 code_7 0 2f
Cseq_clk seq_clk 0 2f
Cseq_rst_n seq_rst_n 0 2f
Cseq_sleep seq_sleep 0 2f
Cwake wake 0 2f

* the header off with the sequencer's supply at vss, the most that the powered-down sequencer can draw
Vheader vdd_header 0 {vdd}
Vdead dead_supply 0 0
Xheader vdd_header 0 dead_supply vdd_header seq_header

.control
option num_threads=1
save i(vsupply) i(vheader) v(done)
tran 10n 2u
meas tran i_hold avg i(vsupply) from=1.2u to=2u
meas tran i_header avg i(vheader) from=1.2u to=2u
meas tran done_level find v(done) at=1.9u
.endc
.end
