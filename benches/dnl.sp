dnl: the array with its bias generator and control, every code a DC solution
* every unit gate is on the line and the dump cascode is on, as in a calibration

Vdd vdd 0 {vdd}
Vpwr pwr 0 {vdd}
Vboost boost 0 0
Vcal cal 0 {vdd}
Voutsel outsel 0 {vdd}
Vrampsel rampsel 0 0
Vrnd rnd 0 0
Vgates gates_on 0 {vdd}
Vramp ramp_dac 0 {vdd}
Vout out_src 0 {vout}
Rout out_src out_mid 1k
Vsense out_mid iout 0
Cout iout 0 1p

* steering pairs from the bench
* The control's steering drivers are held on vss, and their outputs left open. A driver's output is a
* rail in every DC state, and their trip points stopped Newton between codes.
.include benches/code_lines.inc

* The core's zero-current state is a DC solution too. These starting guesses follow the locked corners
* by supply (corner_index is -1 at slow, 1 at fast), as in the array loop benches, and Newton reaches
* the running state from them in a few hundred iterations; the measure checks the unit current.
.param corner_index={(vdd-1.2)/0.12}
.nodeset v(bias_loop)={0.827+0.193*corner_index} v(xbias.amp_mirror)={0.827+0.193*corner_index}
.nodeset v(xbias.core_x)={0.478-0.151*corner_index} v(xbias.core_y)={0.478-0.151*corner_index}
.nodeset v(xbias.core_x_low)={0.231-0.07*corner_index} v(xbias.core_y_low)={0.231-0.07*corner_index}
.nodeset v(xbias.tail)={0.308-0.045*corner_index} v(xbias.start)=0
.nodeset v(vgate)={0.199-0.07*corner_index} v(vcas)={0.558-0.102*corner_index}
.nodeset v(xcontrol.reg_ref)={0.766+0.175*corner_index} v(sum)={0.228-0.072*corner_index}

* bias generator, its line current metered
Xbias vdd 0 pwr boost cal line_feed vcas icmp_a icmp_b bias_loop bias_loop bias_gen
Vline line_feed vgate 0

* a pedestal of 32 unit copies on the sum node, as in the transient bench, keeps cascode A and its
* regulation above 0.5 uA at the lowest codes. A constant current leaves every step as it is.
XMpedestal sum vgate 0 0 sg13_lv_nmos w=0.5u l=10u m=32  ; 0.5 uA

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

* comparator bias diodes as loads
XMla icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
XMlb icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

.control
option num_threads=1

* Newton needs about 340 iterations from the guesses at the slow corner; after the default 100, gmin
* stepping took about eight times as long.
option itl1=1000
save i(vsense) v(code) v(vgate) i(vline)

* A first operating point that ngspice reached only through its transient fallback still carries
* capacitor currents, so the sweep holds code 0 for one visit before it is read.
dc Vvisit -1 255 0.25
set wr_singlescale
set wr_vecnames
wrdata dnl_codes.txt v(code) i(vsense) v(vgate) i(vline)
.endc
.end
