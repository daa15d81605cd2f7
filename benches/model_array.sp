model_array: the array with its bias generator and control at codes 255, 128 and 0, each a DC solution
* every unit gate is on the line; the array's current is read into ramp_dac held at vref through
* cascode B with the dump cascode on, as in a calibration, then into iout held at the corner's vout
* through cascode A with cal low, as at done

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vboost boost 0 0
Vcal cal 0 {vdd}
Voutsel outsel 0 0
Vrampsel rampsel 0 {vdd}
Vgates gates_on 0 {vdd}
Vramp ramp_src 0 {vdd-0.4}
Vmeter ramp_src ramp_dac 0
Vout out_src 0 {vout}
Rout out_src out_mid 1k
Vsense out_mid iout 0
Cout iout 0 1p
.csparam supply={vdd}

* code lines, each a steering pair through 200 Ohm
* A sweep of visit from 0 to 39 takes the code from 255 down to 0, one pair changing at a time as in
* the DNL decks: code 255 at visit 1, 128 at 19, 128 with the rounding cell at 20, 128 again at 21,
* and 0 at 39. The pair's two lines cross 0.4 V above the sum node, where both switches conduct a little.
Vvisit visit 0 0
.func ramp(x) {min(max(x, 0), 1)}
Bcross cross 0 v = v(sum) + 0.4

.subckt model_pair state cross steer steer_b
Bsteer steer_source 0 v = v(cross) * ramp(2 * v(state)) + ({vdd} - v(cross)) * ramp(2 * v(state) - 1)
Rsteer steer_source steer 200
Bsteer_b steer_b_source 0 v = v(cross) * ramp(2 - 2 * v(state)) + ({vdd} - v(cross)) * ramp(1 - 2 * v(state))
Rsteer_b steer_b_source steer_b 200
.ends model_pair

* a line on until visit `off`, off one visit later
.subckt model_line visit cross steer steer_b off=1
Bstate state 0 v = 1 - ramp(v(visit) - {off})
Xpair state cross steer steer_b model_pair
.ends model_line

Xseg_0 visit cross seg_0 seg_b_0 model_line off=36
Xseg_1 visit cross seg_1 seg_b_1 model_line off=35
Xseg_2 visit cross seg_2 seg_b_2 model_line off=34
Xseg_3 visit cross seg_3 seg_b_3 model_line off=33
Xseg_4 visit cross seg_4 seg_b_4 model_line off=32
Xseg_5 visit cross seg_5 seg_b_5 model_line off=31
Xseg_6 visit cross seg_6 seg_b_6 model_line off=30
Xseg_7 visit cross seg_7 seg_b_7 model_line off=29
Xseg_8 visit cross seg_8 seg_b_8 model_line off=28
Xseg_9 visit cross seg_9 seg_b_9 model_line off=27
Xseg_10 visit cross seg_10 seg_b_10 model_line off=26
Xseg_11 visit cross seg_11 seg_b_11 model_line off=25
Xseg_12 visit cross seg_12 seg_b_12 model_line off=24
Xseg_13 visit cross seg_13 seg_b_13 model_line off=23
Xseg_14 visit cross seg_14 seg_b_14 model_line off=22
Xseg_15 visit cross seg_15 seg_b_15 model_line off=21
Xseg_16 visit cross seg_16 seg_b_16 model_line off=18
Xseg_17 visit cross seg_17 seg_b_17 model_line off=17
Xseg_18 visit cross seg_18 seg_b_18 model_line off=16
Xseg_19 visit cross seg_19 seg_b_19 model_line off=15
Xseg_20 visit cross seg_20 seg_b_20 model_line off=14
Xseg_21 visit cross seg_21 seg_b_21 model_line off=13
Xseg_22 visit cross seg_22 seg_b_22 model_line off=12
Xseg_23 visit cross seg_23 seg_b_23 model_line off=11
Xseg_24 visit cross seg_24 seg_b_24 model_line off=10
Xseg_25 visit cross seg_25 seg_b_25 model_line off=9
Xseg_26 visit cross seg_26 seg_b_26 model_line off=8
Xseg_27 visit cross seg_27 seg_b_27 model_line off=7
Xseg_28 visit cross seg_28 seg_b_28 model_line off=6
Xseg_29 visit cross seg_29 seg_b_29 model_line off=5
Xseg_30 visit cross seg_30 seg_b_30 model_line off=4
Xbin_0 visit cross bin_0 bin_b_0 model_line off=1
Xbin_1 visit cross bin_1 bin_b_1 model_line off=2
Xbin_2 visit cross bin_2 bin_b_2 model_line off=3
Brnd_state rnd_state 0 v = ramp(v(visit) - 19) - ramp(v(visit) - 20)
Xrnd rnd_state cross rnd rnd_b model_pair

* the core's zero-current state is a DC solution too: starting guesses at the locked corner of the
* supply, as in the DNL decks (corner_index is -1 at slow, 1 at fast)
.param corner_index={(vdd-1.2)/0.12}
.nodeset v(bias_loop)={0.827+0.193*corner_index} v(xbias.amp_mirror)={0.827+0.193*corner_index}
.nodeset v(xbias.core_x)={0.478-0.151*corner_index} v(xbias.core_y)={0.478-0.151*corner_index}
.nodeset v(xbias.core_x_low)={0.231-0.07*corner_index} v(xbias.core_y_low)={0.231-0.07*corner_index}
.nodeset v(xbias.tail)={0.308-0.045*corner_index} v(xbias.start)=0
.nodeset v(vgate)={0.199-0.07*corner_index} v(vcas)={0.558-0.102*corner_index}
.nodeset v(xcontrol.reg_ref)={0.766+0.175*corner_index} v(sum)={0.228-0.072*corner_index}

* blocks
Xbias vdd 0 pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
Xarray vdd 0 vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b seg_0 seg_b_0 seg_1 seg_b_1 seg_2
+ seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5 seg_6 seg_b_6 seg_7 seg_b_7 seg_8 seg_b_8 seg_9 seg_b_9
+ seg_10 seg_b_10 seg_11 seg_b_11 seg_12 seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14 seg_15 seg_b_15 seg_16
+ seg_b_16 seg_17 seg_b_17 seg_18 seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20 seg_21 seg_b_21 seg_22 seg_b_22
+ seg_23 seg_b_23 seg_24 seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26 seg_27 seg_b_27 seg_28 seg_b_28 seg_29
+ seg_b_29 seg_30 seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2 bin_b_2 rnd rnd_b gates_on gseg_b_0 gates_on
+ gseg_b_1 gates_on gseg_b_2 gates_on gseg_b_3 gates_on gseg_b_4 gates_on gseg_b_5 gates_on gseg_b_6 gates_on
+ gseg_b_7 gates_on gseg_b_8 gates_on gseg_b_9 gates_on gseg_b_10 gates_on gseg_b_11 gates_on gseg_b_12
+ gates_on gseg_b_13 gates_on gseg_b_14 gates_on gseg_b_15 gates_on gseg_b_16 gates_on gseg_b_17 gates_on
+ gseg_b_18 gates_on gseg_b_19 gates_on gseg_b_20 gates_on gseg_b_21 gates_on gseg_b_22 gates_on gseg_b_23
+ gates_on gseg_b_24 gates_on gseg_b_25 gates_on gseg_b_26 gates_on gseg_b_27 gates_on gseg_b_28 gates_on
+ gseg_b_29 gates_on gseg_b_30 gates_on gbin_b_0 gates_on gbin_b_1 gates_on gbin_b_2 gates_on grnd_b dac_array
Xcontrol vdd 0 vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump array_loop array_loop 0
+ held_seg_b_0 0 held_seg_b_1 0 held_seg_b_2 0 held_seg_b_3 0 held_seg_b_4 0 held_seg_b_5 0 held_seg_b_6 0
+ held_seg_b_7 0 held_seg_b_8 0 held_seg_b_9 0 held_seg_b_10 0 held_seg_b_11 0 held_seg_b_12 0 held_seg_b_13 0
+ held_seg_b_14 0 held_seg_b_15 0 held_seg_b_16 0 held_seg_b_17 0 held_seg_b_18 0 held_seg_b_19 0
+ held_seg_b_20 0 held_seg_b_21 0 held_seg_b_22 0 held_seg_b_23 0 held_seg_b_24 0 held_seg_b_25 0
+ held_seg_b_26 0 held_seg_b_27 0 held_seg_b_28 0 held_seg_b_29 0 held_seg_b_30 0 held_bin_b_0 0 held_bin_b_1
+ 0 held_bin_b_2 rnd rnd_b gates_on gseg_b_0 gates_on gseg_b_1 gates_on gseg_b_2 gates_on gseg_b_3 gates_on
+ gseg_b_4 gates_on gseg_b_5 gates_on gseg_b_6 gates_on gseg_b_7 gates_on gseg_b_8 gates_on gseg_b_9 gates_on
+ gseg_b_10 gates_on gseg_b_11 gates_on gseg_b_12 gates_on gseg_b_13 gates_on gseg_b_14 gates_on gseg_b_15
+ gates_on gseg_b_16 gates_on gseg_b_17 gates_on gseg_b_18 gates_on gseg_b_19 gates_on gseg_b_20 gates_on
+ gseg_b_21 gates_on gseg_b_22 gates_on gseg_b_23 gates_on gseg_b_24 gates_on gseg_b_25 gates_on gseg_b_26
+ gates_on gseg_b_27 gates_on gseg_b_28 gates_on gseg_b_29 gates_on gseg_b_30 gates_on gbin_b_0 gates_on
+ gbin_b_1 gates_on gbin_b_2 gates_on grnd_b dac_control
Cw_vcas vcas 0 30f
Cw_sum sum 0 5f
XMla icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
XMlb icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

.control
option num_threads=1
option itl1=1000
save i(vmeter) i(vsense)

* cascode b on ramp_dac at vref
dc Vvisit 0 39 0.25
meas dc b_255 find i(vmeter) at=1
meas dc b_128 find i(vmeter) at=19
meas dc b_128_rnd find i(vmeter) at=20
meas dc b_128_again find i(vmeter) at=21
meas dc b_0 find i(vmeter) at=39

* cascode a on iout at the corner's vout, cal low as at done: the dump and the comparator bias off
* The bias generator's line moves when cal falls, +0.34% at fast, which the output at done carries.
alter vrampsel dc=0
alter voutsel dc=$&supply
alter vcal dc=0
dc Vvisit 0 39 0.25
meas dc a_255 find i(vsense) at=1
meas dc a_128 find i(vsense) at=19
meas dc a_128_rnd find i(vsense) at=20
meas dc a_0 find i(vsense) at=39
.endc
.end
