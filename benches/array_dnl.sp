array_dnl: the drawn array alone, every code in turn
* every unit gate stays on the line and the dump cascode is on, as in a calibration. Cascode A carries
* the sum to iout under a bench copy of the booster, and the codes fall from 255 to 0, 200 ns each, after 2 us

.param code_start=2u code_period=200n

Vdd vdd 0 {vdd}
Vhigh high_source 0 {vdd}
Vlow low_source 0 0

* gate line from a pmos mirror of the bench's 0.75 uA, as ibias_dac
Iline line_ref 0 0.75u
XMline_diode line_ref line_ref vdd vdd sg13_lv_pmos w=2u l=4u  ; long, so the 0.3 V drain difference moves the copy little
XMline_out vgate line_ref vdd vdd sg13_lv_pmos w=2u l=4u  ; 1:1, 0.75 uA into the replica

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

* a pedestal of 32 unit copies on the sum node keeps cascode A and its regulation above 0.5 uA, so the
* lowest codes settle within their 200 ns. A constant current leaves every step of the staircase as it is.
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

* a code line pair: the steering line and its complement through 200 Ohm, 1 ns edges
.subckt segment_line steer steer_b off_at=1
Vsteer steer_source 0 pwl(0 {vdd} {off_at} {vdd} {off_at+1n} 0)
Rsteer steer_source steer 200
Vsteer_b steer_b_source 0 pwl(0 0 {off_at} 0 {off_at+1n} {vdd})
Rsteer_b steer_b_source steer_b 200
.ends segment_line

.subckt binary_line steer steer_b delay=1 width=1
Vsteer steer_source 0 pulse({vdd} 0 {delay} 1n 1n {width-1n} {2*width})
Rsteer steer_source steer 200
Vsteer_b steer_b_source 0 pulse(0 {vdd} {delay} 1n 1n {width-1n} {2*width})
Rsteer_b steer_b_source steer_b 200
.ends binary_line

* code = 255 - floor((time - code_start) / code_period); segment i steers to the sum from code 8 i + 8
Xbin0 bin_0 bin_b_0 binary_line delay={code_start+code_period} width={code_period}
Xbin1 bin_1 bin_b_1 binary_line delay={code_start+2*code_period} width={2*code_period}
Xbin2 bin_2 bin_b_2 binary_line delay={code_start+4*code_period} width={4*code_period}
Xseg0 seg_0 seg_b_0 segment_line off_at={code_start+248*code_period}
Xseg1 seg_1 seg_b_1 segment_line off_at={code_start+240*code_period}
Xseg2 seg_2 seg_b_2 segment_line off_at={code_start+232*code_period}
Xseg3 seg_3 seg_b_3 segment_line off_at={code_start+224*code_period}
Xseg4 seg_4 seg_b_4 segment_line off_at={code_start+216*code_period}
Xseg5 seg_5 seg_b_5 segment_line off_at={code_start+208*code_period}
Xseg6 seg_6 seg_b_6 segment_line off_at={code_start+200*code_period}
Xseg7 seg_7 seg_b_7 segment_line off_at={code_start+192*code_period}
Xseg8 seg_8 seg_b_8 segment_line off_at={code_start+184*code_period}
Xseg9 seg_9 seg_b_9 segment_line off_at={code_start+176*code_period}
Xseg10 seg_10 seg_b_10 segment_line off_at={code_start+168*code_period}
Xseg11 seg_11 seg_b_11 segment_line off_at={code_start+160*code_period}
Xseg12 seg_12 seg_b_12 segment_line off_at={code_start+152*code_period}
Xseg13 seg_13 seg_b_13 segment_line off_at={code_start+144*code_period}
Xseg14 seg_14 seg_b_14 segment_line off_at={code_start+136*code_period}
Xseg15 seg_15 seg_b_15 segment_line off_at={code_start+128*code_period}
Xseg16 seg_16 seg_b_16 segment_line off_at={code_start+120*code_period}
Xseg17 seg_17 seg_b_17 segment_line off_at={code_start+112*code_period}
Xseg18 seg_18 seg_b_18 segment_line off_at={code_start+104*code_period}
Xseg19 seg_19 seg_b_19 segment_line off_at={code_start+96*code_period}
Xseg20 seg_20 seg_b_20 segment_line off_at={code_start+88*code_period}
Xseg21 seg_21 seg_b_21 segment_line off_at={code_start+80*code_period}
Xseg22 seg_22 seg_b_22 segment_line off_at={code_start+72*code_period}
Xseg23 seg_23 seg_b_23 segment_line off_at={code_start+64*code_period}
Xseg24 seg_24 seg_b_24 segment_line off_at={code_start+56*code_period}
Xseg25 seg_25 seg_b_25 segment_line off_at={code_start+48*code_period}
Xseg26 seg_26 seg_b_26 segment_line off_at={code_start+40*code_period}
Xseg27 seg_27 seg_b_27 segment_line off_at={code_start+32*code_period}
Xseg28 seg_28 seg_b_28 segment_line off_at={code_start+24*code_period}
Xseg29 seg_29 seg_b_29 segment_line off_at={code_start+16*code_period}
Xseg30 seg_30 seg_b_30 segment_line off_at={code_start+8*code_period}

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
