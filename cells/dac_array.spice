.subckt dac_switch vdd vss unit_gate unit_drain vgate sum dump steer steer_b gate_on gate_off

* steering, as in a calibration
XMa sum steer unit_drain vss sg13_lv_nmos w=0.5u l=0.13u  ; 126 nA a segment at a few mV
XMd dump steer_b unit_drain vss sg13_lv_nmos w=0.5u l=0.13u

* gate switch, a series pair off the line
* The middle node is lifted by the guard once the pair is off, so the switch on the line sees its gate
* below both terminals. A single off switch leaks 0.33 nA from the line at 85 C, which the replica
* loses only in hold, where calibration cannot see it.
XMg1 vgate gate_on line_mid vss sg13_lv_nmos w=0.23u l=0.13u
XMg2 line_mid gate_on unit_gate vss sg13_lv_nmos w=0.15u l=0.13u
XMgg vdd gate_off line_mid vss sg13_lv_nmos w=0.15u l=0.13u  ; guard follower, no pmos in the array
XMgd unit_gate gate_off vss vss sg13_hv_nmos w=0.3u l=0.45u  ; unit held off; thick oxide, as a thin one leaks 0.2 nA off the line at 85 C while it is on the line
XMgc vgate gate_off vgate vss sg13_lv_nmos w=0.15u l=0.13u
.ends dac_switch

.subckt dac_array vdd vss vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b
+ seg_0 seg_b_0 seg_1 seg_b_1 seg_2 seg_b_2 seg_3 seg_b_3 seg_4 seg_b_4 seg_5 seg_b_5
+ seg_6 seg_b_6 seg_7 seg_b_7 seg_8 seg_b_8 seg_9 seg_b_9 seg_10 seg_b_10 seg_11 seg_b_11
+ seg_12 seg_b_12 seg_13 seg_b_13 seg_14 seg_b_14 seg_15 seg_b_15 seg_16 seg_b_16 seg_17 seg_b_17
+ seg_18 seg_b_18 seg_19 seg_b_19 seg_20 seg_b_20 seg_21 seg_b_21 seg_22 seg_b_22 seg_23 seg_b_23
+ seg_24 seg_b_24 seg_25 seg_b_25 seg_26 seg_b_26 seg_27 seg_b_27 seg_28 seg_b_28 seg_29 seg_b_29
+ seg_30 seg_b_30 bin_0 bin_b_0 bin_1 bin_b_1 bin_2 bin_b_2 rnd rnd_b gseg_0 gseg_b_0
+ gseg_1 gseg_b_1 gseg_2 gseg_b_2 gseg_3 gseg_b_3 gseg_4 gseg_b_4 gseg_5 gseg_b_5 gseg_6 gseg_b_6
+ gseg_7 gseg_b_7 gseg_8 gseg_b_8 gseg_9 gseg_b_9 gseg_10 gseg_b_10 gseg_11 gseg_b_11 gseg_12 gseg_b_12
+ gseg_13 gseg_b_13 gseg_14 gseg_b_14 gseg_15 gseg_b_15 gseg_16 gseg_b_16 gseg_17 gseg_b_17 gseg_18 gseg_b_18
+ gseg_19 gseg_b_19 gseg_20 gseg_b_20 gseg_21 gseg_b_21 gseg_22 gseg_b_22 gseg_23 gseg_b_23 gseg_24 gseg_b_24
+ gseg_25 gseg_b_25 gseg_26 gseg_b_26 gseg_27 gseg_b_27 gseg_28 gseg_b_28 gseg_29 gseg_b_29 gseg_30 gseg_b_30
+ gbin_0 gbin_b_0 gbin_1 gbin_b_1 gbin_2 gbin_b_2 grnd grnd_b

* gate line: diode replica, boost diode, sleep pull-down
XMrep vgate vgate vss vss sg13_lv_nmos w=0.5u l=10u m=48  ; 48 units take 0.75 uA, so a unit is 15.7 nA
XMbd boost_drain vgate vss vss sg13_lv_nmos w=5.3u l=2.5u m=24  ; a quarter of the replica's length, W set for equal Vgs at 16x current since short devices here have a higher threshold
XMbs vgate boost boost_drain vss sg13_lv_nmos w=4u l=0.13u  ; boost diode switch, 12 uA at under 30 mV
XMpd vgate pwr_b vss vss sg13_lv_nmos w=1u l=0.13u  ; line starts every power-up from vss

* unary segments, 8 units each
* m copies share one mismatch draw, right for a segment whose units always switch together
XMs0 drain_0 gate_0 vss vss sg13_lv_nmos w=0.5u l=10u m=8  ; W at least 0.5u for 1% width error, L for 6% unit sigma at -20 C
Xsw0 vdd vss gate_0 drain_0 vgate sum dump seg_0 seg_b_0 gseg_0 gseg_b_0 dac_switch
XMs1 drain_1 gate_1 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw1 vdd vss gate_1 drain_1 vgate sum dump seg_1 seg_b_1 gseg_1 gseg_b_1 dac_switch
XMs2 drain_2 gate_2 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw2 vdd vss gate_2 drain_2 vgate sum dump seg_2 seg_b_2 gseg_2 gseg_b_2 dac_switch
XMs3 drain_3 gate_3 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw3 vdd vss gate_3 drain_3 vgate sum dump seg_3 seg_b_3 gseg_3 gseg_b_3 dac_switch
XMs4 drain_4 gate_4 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw4 vdd vss gate_4 drain_4 vgate sum dump seg_4 seg_b_4 gseg_4 gseg_b_4 dac_switch
XMs5 drain_5 gate_5 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw5 vdd vss gate_5 drain_5 vgate sum dump seg_5 seg_b_5 gseg_5 gseg_b_5 dac_switch
XMs6 drain_6 gate_6 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw6 vdd vss gate_6 drain_6 vgate sum dump seg_6 seg_b_6 gseg_6 gseg_b_6 dac_switch
XMs7 drain_7 gate_7 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw7 vdd vss gate_7 drain_7 vgate sum dump seg_7 seg_b_7 gseg_7 gseg_b_7 dac_switch
XMs8 drain_8 gate_8 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw8 vdd vss gate_8 drain_8 vgate sum dump seg_8 seg_b_8 gseg_8 gseg_b_8 dac_switch
XMs9 drain_9 gate_9 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw9 vdd vss gate_9 drain_9 vgate sum dump seg_9 seg_b_9 gseg_9 gseg_b_9 dac_switch
XMs10 drain_10 gate_10 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw10 vdd vss gate_10 drain_10 vgate sum dump seg_10 seg_b_10 gseg_10 gseg_b_10 dac_switch
XMs11 drain_11 gate_11 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw11 vdd vss gate_11 drain_11 vgate sum dump seg_11 seg_b_11 gseg_11 gseg_b_11 dac_switch
XMs12 drain_12 gate_12 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw12 vdd vss gate_12 drain_12 vgate sum dump seg_12 seg_b_12 gseg_12 gseg_b_12 dac_switch
XMs13 drain_13 gate_13 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw13 vdd vss gate_13 drain_13 vgate sum dump seg_13 seg_b_13 gseg_13 gseg_b_13 dac_switch
XMs14 drain_14 gate_14 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw14 vdd vss gate_14 drain_14 vgate sum dump seg_14 seg_b_14 gseg_14 gseg_b_14 dac_switch
XMs15 drain_15 gate_15 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw15 vdd vss gate_15 drain_15 vgate sum dump seg_15 seg_b_15 gseg_15 gseg_b_15 dac_switch
XMs16 drain_16 gate_16 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw16 vdd vss gate_16 drain_16 vgate sum dump seg_16 seg_b_16 gseg_16 gseg_b_16 dac_switch
XMs17 drain_17 gate_17 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw17 vdd vss gate_17 drain_17 vgate sum dump seg_17 seg_b_17 gseg_17 gseg_b_17 dac_switch
XMs18 drain_18 gate_18 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw18 vdd vss gate_18 drain_18 vgate sum dump seg_18 seg_b_18 gseg_18 gseg_b_18 dac_switch
XMs19 drain_19 gate_19 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw19 vdd vss gate_19 drain_19 vgate sum dump seg_19 seg_b_19 gseg_19 gseg_b_19 dac_switch
XMs20 drain_20 gate_20 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw20 vdd vss gate_20 drain_20 vgate sum dump seg_20 seg_b_20 gseg_20 gseg_b_20 dac_switch
XMs21 drain_21 gate_21 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw21 vdd vss gate_21 drain_21 vgate sum dump seg_21 seg_b_21 gseg_21 gseg_b_21 dac_switch
XMs22 drain_22 gate_22 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw22 vdd vss gate_22 drain_22 vgate sum dump seg_22 seg_b_22 gseg_22 gseg_b_22 dac_switch
XMs23 drain_23 gate_23 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw23 vdd vss gate_23 drain_23 vgate sum dump seg_23 seg_b_23 gseg_23 gseg_b_23 dac_switch
XMs24 drain_24 gate_24 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw24 vdd vss gate_24 drain_24 vgate sum dump seg_24 seg_b_24 gseg_24 gseg_b_24 dac_switch
XMs25 drain_25 gate_25 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw25 vdd vss gate_25 drain_25 vgate sum dump seg_25 seg_b_25 gseg_25 gseg_b_25 dac_switch
XMs26 drain_26 gate_26 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw26 vdd vss gate_26 drain_26 vgate sum dump seg_26 seg_b_26 gseg_26 gseg_b_26 dac_switch
XMs27 drain_27 gate_27 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw27 vdd vss gate_27 drain_27 vgate sum dump seg_27 seg_b_27 gseg_27 gseg_b_27 dac_switch
XMs28 drain_28 gate_28 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw28 vdd vss gate_28 drain_28 vgate sum dump seg_28 seg_b_28 gseg_28 gseg_b_28 dac_switch
XMs29 drain_29 gate_29 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw29 vdd vss gate_29 drain_29 vgate sum dump seg_29 seg_b_29 gseg_29 gseg_b_29 dac_switch
XMs30 drain_30 gate_30 vss vss sg13_lv_nmos w=0.5u l=10u m=8
Xsw30 vdd vss gate_30 drain_30 vgate sum dump seg_30 seg_b_30 gseg_30 gseg_b_30 dac_switch

* binary 4, 2, 1 units
XMs_b2 drain_b2 gate_b2 vss vss sg13_lv_nmos w=0.5u l=10u m=4
Xsw_b2 vdd vss gate_b2 drain_b2 vgate sum dump bin_2 bin_b_2 gbin_2 gbin_b_2 dac_switch
XMs_b1 drain_b1 gate_b1 vss vss sg13_lv_nmos w=0.5u l=10u m=2
Xsw_b1 vdd vss gate_b1 drain_b1 vgate sum dump bin_1 bin_b_1 gbin_1 gbin_b_1 dac_switch
XMs_b0 drain_b0 gate_b0 vss vss sg13_lv_nmos w=0.5u l=10u m=1
Xsw_b0 vdd vss gate_b0 drain_b0 vgate sum dump bin_0 bin_b_0 gbin_0 gbin_b_0 dac_switch

* rounding cell, half a unit
XMr1 round_mid gate_r vss vss sg13_lv_nmos w=0.5u l=10u  ; two units in series give half the current
XMr2 drain_r gate_r round_mid vss sg13_lv_nmos w=0.5u l=10u
Xsw_r vdd vss gate_r drain_r vgate sum dump rnd rnd_b grnd grnd_b dac_switch

* output cascodes
XMca iout gate_a sum vss sg13_lv_nmos w=2u l=0.5u  ; A: sum to iout, 0.2 V of headroom at iout = 0.4 V
XMcb ramp_dac gate_b sum vss sg13_lv_nmos w=2u l=0.5u  ; B: sum to ramp_dac, same size as A so the hand-over keeps the sum node
XMcd vdd gate_d dump vss sg13_lv_nmos w=2u l=0.5u  ; dump keeps an unselected cell's drain near the sum while calibrating
.ends dac_array
