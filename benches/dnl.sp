dnl: the array with its bias generator, every code in turn
* each code holds for 200 ns with the dump cascode on and every unit gate on the line, as in a
* calibration, from code 255 down to 0 after 2 us of power-up; coming down, no step starts the output
* loop from its rail at code 0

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

* code lines: code = 255 - floor((time - 2 us) / 200 ns), 1 ns edges
Vbin0 bin_0 0 pulse({vdd} 0 2200n 1n 1n 199n 400n)
Vbin1 bin_1 0 pulse({vdd} 0 2400n 1n 1n 399n 800n)
Vbin2 bin_2 0 pulse({vdd} 0 2800n 1n 1n 799n 1600n)
Vseg0 seg_0 0 pwl(0 {vdd} 51600n {vdd} 51601n 0)
Vseg1 seg_1 0 pwl(0 {vdd} 50000n {vdd} 50001n 0)
Vseg2 seg_2 0 pwl(0 {vdd} 48400n {vdd} 48401n 0)
Vseg3 seg_3 0 pwl(0 {vdd} 46800n {vdd} 46801n 0)
Vseg4 seg_4 0 pwl(0 {vdd} 45200n {vdd} 45201n 0)
Vseg5 seg_5 0 pwl(0 {vdd} 43600n {vdd} 43601n 0)
Vseg6 seg_6 0 pwl(0 {vdd} 42000n {vdd} 42001n 0)
Vseg7 seg_7 0 pwl(0 {vdd} 40400n {vdd} 40401n 0)
Vseg8 seg_8 0 pwl(0 {vdd} 38800n {vdd} 38801n 0)
Vseg9 seg_9 0 pwl(0 {vdd} 37200n {vdd} 37201n 0)
Vseg10 seg_10 0 pwl(0 {vdd} 35600n {vdd} 35601n 0)
Vseg11 seg_11 0 pwl(0 {vdd} 34000n {vdd} 34001n 0)
Vseg12 seg_12 0 pwl(0 {vdd} 32400n {vdd} 32401n 0)
Vseg13 seg_13 0 pwl(0 {vdd} 30800n {vdd} 30801n 0)
Vseg14 seg_14 0 pwl(0 {vdd} 29200n {vdd} 29201n 0)
Vseg15 seg_15 0 pwl(0 {vdd} 27600n {vdd} 27601n 0)
Vseg16 seg_16 0 pwl(0 {vdd} 26000n {vdd} 26001n 0)
Vseg17 seg_17 0 pwl(0 {vdd} 24400n {vdd} 24401n 0)
Vseg18 seg_18 0 pwl(0 {vdd} 22800n {vdd} 22801n 0)
Vseg19 seg_19 0 pwl(0 {vdd} 21200n {vdd} 21201n 0)
Vseg20 seg_20 0 pwl(0 {vdd} 19600n {vdd} 19601n 0)
Vseg21 seg_21 0 pwl(0 {vdd} 18000n {vdd} 18001n 0)
Vseg22 seg_22 0 pwl(0 {vdd} 16400n {vdd} 16401n 0)
Vseg23 seg_23 0 pwl(0 {vdd} 14800n {vdd} 14801n 0)
Vseg24 seg_24 0 pwl(0 {vdd} 13200n {vdd} 13201n 0)
Vseg25 seg_25 0 pwl(0 {vdd} 11600n {vdd} 11601n 0)
Vseg26 seg_26 0 pwl(0 {vdd} 10000n {vdd} 10001n 0)
Vseg27 seg_27 0 pwl(0 {vdd} 8400n {vdd} 8401n 0)
Vseg28 seg_28 0 pwl(0 {vdd} 6800n {vdd} 6801n 0)
Vseg29 seg_29 0 pwl(0 {vdd} 5200n {vdd} 5201n 0)
Vseg30 seg_30 0 pwl(0 {vdd} 3600n {vdd} 3601n 0)

Xbias vdd 0 pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
* a pedestal of 32 unit copies on the sum node keeps cascode A and its regulation above 0.5 uA, so the
* lowest codes settle within their 200 ns with the drawn drains' wiring. A constant current leaves every
* step of the staircase as it is.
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
Xcontrol vdd 0 vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump array_loop array_loop seg_0
+ seg_b_0 seg_1 seg_b_1 seg_2 seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5 seg_6 seg_b_6 seg_7 seg_b_7
+ seg_8 seg_b_8 seg_9 seg_b_9 seg_10 seg_b_10 seg_11 seg_b_11 seg_12 seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14
+ seg_15 seg_b_15 seg_16 seg_b_16 seg_17 seg_b_17 seg_18 seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20 seg_21
+ seg_b_21 seg_22 seg_b_22 seg_23 seg_b_23 seg_24 seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26 seg_27 seg_b_27
+ seg_28 seg_b_28 seg_29 seg_b_29 seg_30 seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2 bin_b_2 rnd rnd_b gates_on
+ gseg_b_0 gates_on gseg_b_1 gates_on gseg_b_2 gates_on gseg_b_3 gates_on gseg_b_4 gates_on gseg_b_5 gates_on
+ gseg_b_6 gates_on gseg_b_7 gates_on gseg_b_8 gates_on gseg_b_9 gates_on gseg_b_10 gates_on gseg_b_11
+ gates_on gseg_b_12 gates_on gseg_b_13 gates_on gseg_b_14 gates_on gseg_b_15 gates_on gseg_b_16 gates_on
+ gseg_b_17 gates_on gseg_b_18 gates_on gseg_b_19 gates_on gseg_b_20 gates_on gseg_b_21 gates_on gseg_b_22
+ gates_on gseg_b_23 gates_on gseg_b_24 gates_on gseg_b_25 gates_on gseg_b_26 gates_on gseg_b_27 gates_on
+ gseg_b_28 gates_on gseg_b_29 gates_on gseg_b_30 gates_on gbin_b_0 gates_on gbin_b_1 gates_on gbin_b_2
+ gates_on grnd_b dac_control
Cw_vcas vcas 0 30f

* comparator bias diodes as loads
XMla icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
XMlb icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

.control
save i(vsense)
tran 10n 53.2u
echo "code_start = 2e-6"
echo "code_period = 200e-9"
echo "code_first = 255"
set wr_singlescale
set wr_vecnames
wrdata dnl_wave.txt i(vsense)
.endc
.end
