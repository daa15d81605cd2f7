model_settle: the bias generator with the array from pwr through the boost, then the hand-over to iout
* code 121 held with every cell on the line while calibrating, as the logic's power-up and finish give
* it: pwr at 0.1 us with a 1 us boost, ramp current read on ramp_dac at vref; at 6 us the output on
* with the rounding cell and the ramp cascode let go, the line released a cycle later and the dump off
* five cycles after the hand-over
.options method=gear reltol=1e-4

Vdd vdd 0 {vdd}
Vpwr pwr_src 0 pwl(0 0 0.1u 0 0.101u {vdd})
Rpwr pwr_src pwr 200
Vboost boost_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 1.1u {vdd} 1.101u 0)
Rboost boost_src boost 200
Vcal cal_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 6.25u {vdd} 6.251u 0)
Rcal cal_src cal 200
Vrampsel rampsel_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 6u {vdd} 6.001u 0)
Rrampsel rampsel_src rampsel 200
Voutsel outsel_src 0 pwl(0 0 6u 0 6.001u {vdd})
Routsel outsel_src outsel 200
Vline line_src 0 pwl(0 0 0.1u 0 0.101u {vdd} 6.05u {vdd} 6.051u 0)
Rline line_src line 200
Vhigh high 0 {vdd}
Vlow low 0 0
Vramp ramp_src 0 {vdd-0.4}
Vmeter ramp_src ramp_dac 0
Vout out_src 0 {vout}
Rout out_src out_mid 1k
Vsense out_mid iout 0
Cout iout 0 1p
.csparam pwr_at=0.1u handover_at=6u

Xbias vdd 0 pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
Xdiode_a icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
Xdiode_b icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u
Xarray vdd 0 vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b high xseg_b_0 high xseg_b_1
+ high xseg_b_2 high xseg_b_3 high xseg_b_4 high xseg_b_5 high xseg_b_6 high xseg_b_7 high xseg_b_8
+ high xseg_b_9 high xseg_b_10 high xseg_b_11 high xseg_b_12 high xseg_b_13 high xseg_b_14 low
+ xseg_b_15 low xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low xseg_b_20 low xseg_b_21 low
+ xseg_b_22 low xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low xseg_b_27 low xseg_b_28 low
+ xseg_b_29 low xseg_b_30 high xbin_b_0 low xbin_b_1 low xbin_b_2 outsel xrnd_b high xgseg_b_0 high
+ xgseg_b_1 high xgseg_b_2 high xgseg_b_3 high xgseg_b_4 high xgseg_b_5 high xgseg_b_6 high
+ xgseg_b_7 high xgseg_b_8 high xgseg_b_9 high xgseg_b_10 high xgseg_b_11 high xgseg_b_12 high
+ xgseg_b_13 high xgseg_b_14 line xgseg_b_15 line xgseg_b_16 line xgseg_b_17 line xgseg_b_18 line
+ xgseg_b_19 line xgseg_b_20 line xgseg_b_21 line xgseg_b_22 line xgseg_b_23 line xgseg_b_24 line
+ xgseg_b_25 line xgseg_b_26 line xgseg_b_27 line xgseg_b_28 line xgseg_b_29 line xgseg_b_30 high
+ xgbin_b_0 line xgbin_b_1 line xgbin_b_2 high xgrnd_b dac_array
Xcontrol vdd 0 vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump loop loop high
+ xseg_b_0 high xseg_b_1 high xseg_b_2 high xseg_b_3 high xseg_b_4 high xseg_b_5 high xseg_b_6 high
+ xseg_b_7 high xseg_b_8 high xseg_b_9 high xseg_b_10 high xseg_b_11 high xseg_b_12 high xseg_b_13
+ high xseg_b_14 low xseg_b_15 low xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low
+ xseg_b_20 low xseg_b_21 low xseg_b_22 low xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low
+ xseg_b_27 low xseg_b_28 low xseg_b_29 low xseg_b_30 high xbin_b_0 low xbin_b_1 low xbin_b_2
+ outsel xrnd_b high xgseg_b_0 high xgseg_b_1 high xgseg_b_2 high xgseg_b_3 high xgseg_b_4 high
+ xgseg_b_5 high xgseg_b_6 high xgseg_b_7 high xgseg_b_8 high xgseg_b_9 high xgseg_b_10 high
+ xgseg_b_11 high xgseg_b_12 high xgseg_b_13 high xgseg_b_14 line xgseg_b_15 line xgseg_b_16 line
+ xgseg_b_17 line xgseg_b_18 line xgseg_b_19 line xgseg_b_20 line xgseg_b_21 line xgseg_b_22 line
+ xgseg_b_23 line xgseg_b_24 line xgseg_b_25 line xgseg_b_26 line xgseg_b_27 line xgseg_b_28 line
+ xgseg_b_29 line xgseg_b_30 high xgbin_b_0 line xgbin_b_1 line xgbin_b_2 high xgrnd_b dac_control
* wire loads as in scout_bias, whose drawn array holds the gate line's
Cw_sum sum 0 5f
Cw_vcas vcas 0 30f

.control
option num_threads=1
save i(vmeter) i(vsense)
tran 5n 7.5u

* final values: the ramp current before the hand-over, the output 1.3 us after it
meas tran ramp_final avg i(vmeter) from=5.8u to=6u
meas tran out_final avg i(vsense) from=7.3u to=7.5u
echo "pwr_at = $&pwr_at"
echo "handover_at = $&handover_at"
set wr_singlescale
set wr_vecnames
wrdata model_settle_wave.txt i(vmeter) i(vsense)
.endc
.end
