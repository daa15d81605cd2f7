model_leakage: reference cascode ratio and ramp leakage at mid-swing, in the ramp phase's state
.options method=gear reltol=1e-4

* ramps forced at mid-swing through ammeters; the reference current swept from 20 to 22 uA
* The array's ramp_dac pin is held apart, on its own source, so that ramp_dac's meter reads the ramp's
* own leakage; the array's current at code 0 is the model's i_zero, from model_array.
Vdd vdd 0 {vdd}
.csparam iref_low=20u iref_high=22u
Iref iref 0 20u
Rref iref 0 20meg
Cref iref 0 0.5p
Vforce_ref force_ref 0 {vdd-0.2}
Vsense_ref force_ref ramp_ref 0
Vforce_dac force_dac 0 {vdd-0.2}
Vsense_dac force_dac ramp_dac 0
Varray_ramp array_ramp 0 {vdd-0.2}
Vrefsrc vref_src 0 {vdd-0.4}
Rvref vref_src vref 10k
Cvref vref 0 1p

* controls through kit buffers as the logic's drivers give them
Vpwr pwr_src 0 {vdd}
Vcal cal_src 0 {vdd}
Vrst rst_src 0 0
Vaz az_src 0 0
Vsamp samp_src 0 0
Rpwr pwr_src pwr_in 200
Rcal cal_src cal_in 200
Rrst rst_src rst_in 200
Raz az_src az_in 200
Rsamp samp_src samp_in 200
Xdpwr pwr pwr_in vdd 0 sg13g2_buf_1
Xdcal cal cal_in vdd 0 sg13g2_buf_1
Xdrst rst_ramp rst_in vdd 0 sg13g2_buf_1
Xdaz az az_in vdd 0 sg13g2_buf_1
Xdsamp samp samp_in vdd 0 sg13g2_buf_1
Vlow low 0 0

* blocks: the array at code 0 leaves only its cascode b on ramp_dac
Xbias vdd 0 pwr low cal vgate vcas icmp_a icmp_b loop loop bias_gen
xarray vdd 0 vgate sum iout array_ramp gate_a gate_b gate_d dump low pwr_b low xseg_b_0 low xseg_b_1 low
+ xseg_b_2 low xseg_b_3 low xseg_b_4 low xseg_b_5 low xseg_b_6 low xseg_b_7 low xseg_b_8 low
+ xseg_b_9 low xseg_b_10 low xseg_b_11 low xseg_b_12 low xseg_b_13 low xseg_b_14 low xseg_b_15 low
+ xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low xseg_b_20 low xseg_b_21 low xseg_b_22 low
+ xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low xseg_b_27 low xseg_b_28 low xseg_b_29 low
+ xseg_b_30 low xbin_b_0 low xbin_b_1 low xbin_b_2 low xrnd_b cal xgseg_b_0 cal xgseg_b_1 cal
+ xgseg_b_2 cal xgseg_b_3 cal xgseg_b_4 cal xgseg_b_5 cal xgseg_b_6 cal xgseg_b_7 cal xgseg_b_8 cal
+ xgseg_b_9 cal xgseg_b_10 cal xgseg_b_11 cal xgseg_b_12 cal xgseg_b_13 cal xgseg_b_14 cal
+ xgseg_b_15 cal xgseg_b_16 cal xgseg_b_17 cal xgseg_b_18 cal xgseg_b_19 cal xgseg_b_20 cal
+ xgseg_b_21 cal xgseg_b_22 cal xgseg_b_23 cal xgseg_b_24 cal xgseg_b_25 cal xgseg_b_26 cal
+ xgseg_b_27 cal xgseg_b_28 cal xgseg_b_29 cal xgseg_b_30 cal xgbin_b_0 cal xgbin_b_1 cal xgbin_b_2
+ cal xgrnd_b dac_array
xcontrol vdd 0 vgate vcas sum pwr pwr_b low cal cal gate_a gate_b gate_d dump array_loop array_loop low
+ xseg_b_0 low xseg_b_1 low xseg_b_2 low xseg_b_3 low xseg_b_4 low xseg_b_5 low xseg_b_6 low
+ xseg_b_7 low xseg_b_8 low xseg_b_9 low xseg_b_10 low xseg_b_11 low xseg_b_12 low xseg_b_13 low
+ xseg_b_14 low xseg_b_15 low xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low xseg_b_20 low
+ xseg_b_21 low xseg_b_22 low xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low xseg_b_27 low
+ xseg_b_28 low xseg_b_29 low xseg_b_30 low xbin_b_0 low xbin_b_1 low xbin_b_2 low xrnd_b cal
+ xgseg_b_0 cal xgseg_b_1 cal xgseg_b_2 cal xgseg_b_3 cal xgseg_b_4 cal xgseg_b_5 cal xgseg_b_6 cal
+ xgseg_b_7 cal xgseg_b_8 cal xgseg_b_9 cal xgseg_b_10 cal xgseg_b_11 cal xgseg_b_12 cal xgseg_b_13
+ cal xgseg_b_14 cal xgseg_b_15 cal xgseg_b_16 cal xgseg_b_17 cal xgseg_b_18 cal xgseg_b_19 cal
+ xgseg_b_20 cal xgseg_b_21 cal xgseg_b_22 cal xgseg_b_23 cal xgseg_b_24 cal xgseg_b_25 cal
+ xgseg_b_26 cal xgseg_b_27 cal xgseg_b_28 cal xgseg_b_29 cal xgseg_b_30 cal xgbin_b_0 cal
+ xgbin_b_1 cal xgbin_b_2 cal xgrnd_b dac_control
Vout iout 0 {vout}
Xramps vdd 0 ramp_ref ramp_dac iref vref vcas rst_ramp cal samp az ramps
Xcmpa vdd 0 ramp_ref vref req_ref az samp cal icmp_a comparator
Xcmpb vdd 0 ramp_dac vref req_dac az samp cal icmp_b comparator
Xarb vdd 0 req_ref req_dac gnt_ref gnt_dac arbiter
Cw_ramp_ref ramp_ref 0 100f
Cw_ramp_dac ramp_dac 0 10f

.control
option num_threads=1
let iref_step = iref_high - iref_low
dc Iref $&iref_low $&iref_high $&iref_step
meas dc ref_low find i(vsense_ref) at=$&iref_low
meas dc ref_high find i(vsense_ref) at=$&iref_high
meas dc dac_low find i(vsense_dac) at=$&iref_low
echo "iref_low = $&iref_low"
echo "iref_high = $&iref_high"
.endc
.end
