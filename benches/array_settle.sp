array_settle: output current after output steps and a segment step, code 128 on cascode A
.include cells/bias_gen.spice
.include cells/dac_array.spice
.include cells/dac_control.spice
.options method=gear reltol=1e-4

* event times: 0.5 us for each output step; 1 us for each segment step, whose tail is the gate line's
.param step_up=0.3u step_down=0.8u segment_off=1.3u segment_on=2.3u run_end=3.3u
.csparam step_up_at={step_up} step_down_at={step_down} segment_off_at={segment_off}
.csparam segment_on_at={segment_on} end_at={run_end}

vsupply vdd 0 {vdd}
vhigh high_source 0 {vdd}
vlow low_source 0 0

* hold state: outsel and rnd high, cal, rampsel and boost low; each cell's gate line follows its steering,
* but the stepped segment stays on the line, as every cell does while the code changes in a calibration
rpwr high_source pwr 200
routsel high_source outsel 200
rrnd high_source rnd 200
rboost low_source boost 200
rcal low_source cal 200
rrampsel low_source rampsel 200

* code 128: seg_0 to seg_14 on, seg_15 switched off and on, the rest off
rcode_on high_source code_on 200
rcode_off low_source code_off 200
vsegment segment_source 0 pwl(0 {vdd} {segment_off} {vdd} {segment_off+1n} 0
+ {segment_on} 0 {segment_on+1n} {vdd})
rsegment segment_source segment 200

* bias generator closed on itself
xbias vdd 0 pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
xmla icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
xmlb icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

* array, its loop joined as in scout_bias, output current read at its pin
xarray vdd 0 vgate sum iout_pin ramp_dac gate_a gate_b gate_d dump boost pwr_b code_on xseg_b_0 code_on
+ xseg_b_1 code_on xseg_b_2 code_on xseg_b_3 code_on xseg_b_4 code_on xseg_b_5 code_on xseg_b_6
+ code_on xseg_b_7 code_on xseg_b_8 code_on xseg_b_9 code_on xseg_b_10 code_on xseg_b_11 code_on
+ xseg_b_12 code_on xseg_b_13 code_on xseg_b_14 segment xseg_b_15 code_off xseg_b_16 code_off
+ xseg_b_17 code_off xseg_b_18 code_off xseg_b_19 code_off xseg_b_20 code_off xseg_b_21 code_off
+ xseg_b_22 code_off xseg_b_23 code_off xseg_b_24 code_off xseg_b_25 code_off xseg_b_26 code_off
+ xseg_b_27 code_off xseg_b_28 code_off xseg_b_29 code_off xseg_b_30 code_off xbin_b_0 code_off
+ xbin_b_1 code_off xbin_b_2 rnd xrnd_b code_on xgseg_b_0 code_on xgseg_b_1 code_on xgseg_b_2
+ code_on xgseg_b_3 code_on xgseg_b_4 code_on xgseg_b_5 code_on xgseg_b_6 code_on xgseg_b_7 code_on
+ xgseg_b_8 code_on xgseg_b_9 code_on xgseg_b_10 code_on xgseg_b_11 code_on xgseg_b_12 code_on
+ xgseg_b_13 code_on xgseg_b_14 code_on xgseg_b_15 code_off xgseg_b_16 code_off xgseg_b_17 code_off
+ xgseg_b_18 code_off xgseg_b_19 code_off xgseg_b_20 code_off xgseg_b_21 code_off xgseg_b_22
+ code_off xgseg_b_23 code_off xgseg_b_24 code_off xgseg_b_25 code_off xgseg_b_26 code_off
+ xgseg_b_27 code_off xgseg_b_28 code_off xgseg_b_29 code_off xgseg_b_30 code_off xgbin_b_0
+ code_off xgbin_b_1 code_off xgbin_b_2 rnd xgrnd_b dac_array
xcontrol vdd 0 vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump array_loop
+ array_loop code_on xseg_b_0 code_on xseg_b_1 code_on xseg_b_2 code_on xseg_b_3 code_on xseg_b_4
+ code_on xseg_b_5 code_on xseg_b_6 code_on xseg_b_7 code_on xseg_b_8 code_on xseg_b_9 code_on
+ xseg_b_10 code_on xseg_b_11 code_on xseg_b_12 code_on xseg_b_13 code_on xseg_b_14 segment
+ xseg_b_15 code_off xseg_b_16 code_off xseg_b_17 code_off xseg_b_18 code_off xseg_b_19 code_off
+ xseg_b_20 code_off xseg_b_21 code_off xseg_b_22 code_off xseg_b_23 code_off xseg_b_24 code_off
+ xseg_b_25 code_off xseg_b_26 code_off xseg_b_27 code_off xseg_b_28 code_off xseg_b_29 code_off
+ xseg_b_30 code_off xbin_b_0 code_off xbin_b_1 code_off xbin_b_2 rnd xrnd_b code_on xgseg_b_0
+ code_on xgseg_b_1 code_on xgseg_b_2 code_on xgseg_b_3 code_on xgseg_b_4 code_on xgseg_b_5 code_on
+ xgseg_b_6 code_on xgseg_b_7 code_on xgseg_b_8 code_on xgseg_b_9 code_on xgseg_b_10 code_on
+ xgseg_b_11 code_on xgseg_b_12 code_on xgseg_b_13 code_on xgseg_b_14 code_on xgseg_b_15 code_off
+ xgseg_b_16 code_off xgseg_b_17 code_off xgseg_b_18 code_off xgseg_b_19 code_off xgseg_b_20
+ code_off xgseg_b_21 code_off xgseg_b_22 code_off xgseg_b_23 code_off xgseg_b_24 code_off
+ xgseg_b_25 code_off xgseg_b_26 code_off xgseg_b_27 code_off xgseg_b_28 code_off xgseg_b_29
+ code_off xgseg_b_30 code_off xgbin_b_0 code_off xgbin_b_1 code_off xgbin_b_2 rnd xgrnd_b dac_control
vsense iout iout_pin 0

* output stepped 0.4 -> 0.8 -> 0.4 V with 1 ns edges, through 1 kOhm and 1 pF
vout_source out_source 0 pwl(0 0.4 {step_up} 0.4 {step_up+1n} 0.8
+ {step_down} 0.8 {step_down+1n} 0.4)
rout out_source iout 1k
xout_load iout 0 cap_cmim w=25.8u l=25.8u

* ramp_dac at rest near the supply with its 2 pF
vramp_source ramp_source 0 {vdd-0.2}
rramp ramp_source ramp_dac 1k
xramp_load ramp_dac 0 cap_cmim w=36.5u l=36.5u

* wire loads as in scout_bias
cw_vcas vcas 0 30f
cw_sum sum 0 5f
cw_ramp_dac ramp_dac 0 10f
cw_loop array_loop 0 5f

* the zero-current state is a valid operating point too; these starting guesses follow the locked
* corners by supply (corner_index is -1 at slow, 1 at fast), since Newton fails from a typical
* guess at slow and the fallback costs 15 s an operating point
.param corner_index={(vdd-1.2)/0.12}
.nodeset v(bias_loop)={0.827+0.193*corner_index} v(xbias.amp_mirror)={0.827+0.193*corner_index}
.nodeset v(xbias.core_x)={0.478-0.151*corner_index} v(xbias.core_y)={0.478-0.151*corner_index}
.nodeset v(xbias.core_x_low)={0.231-0.07*corner_index} v(xbias.core_y_low)={0.231-0.07*corner_index}
.nodeset v(xbias.tail)={0.308-0.045*corner_index} v(xbias.start)=0
.nodeset v(vgate)={0.199-0.07*corner_index} v(vcas)={0.558-0.102*corner_index}
.nodeset v(xcontrol.reg_ref)={0.766+0.175*corner_index} v(sum)={0.228-0.072*corner_index}
.nodeset v(array_loop)={0.56-0.173*corner_index}

.control
option num_threads=1
save i(vsense)
tran 2n $&end_at  ; steps of 2 ns at most; measure.py interpolates the band crossing

* final currents: the mean over the last 100 ns before the next event
let high_from = step_down_at - 100n
let low_from = segment_off_at - 100n
let off_from = segment_on_at - 100n
let on_from = end_at - 100n
meas tran final_high avg i(vsense) from=$&high_from to=$&step_down_at
meas tran final_low avg i(vsense) from=$&low_from to=$&segment_off_at
meas tran final_off avg i(vsense) from=$&off_from to=$&segment_on_at
meas tran final_on avg i(vsense) from=$&on_from to=$&end_at
echo "step_up_at = $&step_up_at"
echo "step_down_at = $&step_down_at"
echo "segment_off_at = $&segment_off_at"
echo "segment_on_at = $&segment_on_at"
echo "end_at = $&end_at"

* the output current for the settling times
set wr_singlescale
set wr_vecnames
wrdata array_settle_wave.txt i(vsense)
.endc
.end
