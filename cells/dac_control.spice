.subckt dac_driver vdd vss steer steer_b gate_on gate_off
* 70 of these inverters stay powered in hold, each with one device off
XMsn steer_b steer vss vss sg13_hv_nmos w=0.3u l=0.45u  ; off for each unselected cell in hold; thick oxide leaks a hundredth of a thin one, and falls in 0.65 ns at slow
XMsp steer_b steer vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; off for each selected cell in hold, and a longer pmos leaks a tenth
XMgn gate_off gate_on vss vss sg13_hv_nmos w=0.3u l=0.45u  ; as XMsn
XMgp gate_off gate_on vdd vdd sg13_lv_pmos w=0.15u l=2u  ; slow rise: the pull-down and guard wait until the gate switches are off, else they draw charge off the line through them
.ends dac_driver

.subckt dac_control vdd vss vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump booster_out cascode_drive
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

* steering and gate switch drivers
Xdrv_seg_0 vdd vss seg_0 seg_b_0 gseg_0 gseg_b_0 dac_driver
Xdrv_seg_1 vdd vss seg_1 seg_b_1 gseg_1 gseg_b_1 dac_driver
Xdrv_seg_2 vdd vss seg_2 seg_b_2 gseg_2 gseg_b_2 dac_driver
Xdrv_seg_3 vdd vss seg_3 seg_b_3 gseg_3 gseg_b_3 dac_driver
Xdrv_seg_4 vdd vss seg_4 seg_b_4 gseg_4 gseg_b_4 dac_driver
Xdrv_seg_5 vdd vss seg_5 seg_b_5 gseg_5 gseg_b_5 dac_driver
Xdrv_seg_6 vdd vss seg_6 seg_b_6 gseg_6 gseg_b_6 dac_driver
Xdrv_seg_7 vdd vss seg_7 seg_b_7 gseg_7 gseg_b_7 dac_driver
Xdrv_seg_8 vdd vss seg_8 seg_b_8 gseg_8 gseg_b_8 dac_driver
Xdrv_seg_9 vdd vss seg_9 seg_b_9 gseg_9 gseg_b_9 dac_driver
Xdrv_seg_10 vdd vss seg_10 seg_b_10 gseg_10 gseg_b_10 dac_driver
Xdrv_seg_11 vdd vss seg_11 seg_b_11 gseg_11 gseg_b_11 dac_driver
Xdrv_seg_12 vdd vss seg_12 seg_b_12 gseg_12 gseg_b_12 dac_driver
Xdrv_seg_13 vdd vss seg_13 seg_b_13 gseg_13 gseg_b_13 dac_driver
Xdrv_seg_14 vdd vss seg_14 seg_b_14 gseg_14 gseg_b_14 dac_driver
Xdrv_seg_15 vdd vss seg_15 seg_b_15 gseg_15 gseg_b_15 dac_driver
Xdrv_seg_16 vdd vss seg_16 seg_b_16 gseg_16 gseg_b_16 dac_driver
Xdrv_seg_17 vdd vss seg_17 seg_b_17 gseg_17 gseg_b_17 dac_driver
Xdrv_seg_18 vdd vss seg_18 seg_b_18 gseg_18 gseg_b_18 dac_driver
Xdrv_seg_19 vdd vss seg_19 seg_b_19 gseg_19 gseg_b_19 dac_driver
Xdrv_seg_20 vdd vss seg_20 seg_b_20 gseg_20 gseg_b_20 dac_driver
Xdrv_seg_21 vdd vss seg_21 seg_b_21 gseg_21 gseg_b_21 dac_driver
Xdrv_seg_22 vdd vss seg_22 seg_b_22 gseg_22 gseg_b_22 dac_driver
Xdrv_seg_23 vdd vss seg_23 seg_b_23 gseg_23 gseg_b_23 dac_driver
Xdrv_seg_24 vdd vss seg_24 seg_b_24 gseg_24 gseg_b_24 dac_driver
Xdrv_seg_25 vdd vss seg_25 seg_b_25 gseg_25 gseg_b_25 dac_driver
Xdrv_seg_26 vdd vss seg_26 seg_b_26 gseg_26 gseg_b_26 dac_driver
Xdrv_seg_27 vdd vss seg_27 seg_b_27 gseg_27 gseg_b_27 dac_driver
Xdrv_seg_28 vdd vss seg_28 seg_b_28 gseg_28 gseg_b_28 dac_driver
Xdrv_seg_29 vdd vss seg_29 seg_b_29 gseg_29 gseg_b_29 dac_driver
Xdrv_seg_30 vdd vss seg_30 seg_b_30 gseg_30 gseg_b_30 dac_driver
Xdrv_bin_0 vdd vss bin_0 bin_b_0 gbin_0 gbin_b_0 dac_driver
Xdrv_bin_1 vdd vss bin_1 bin_b_1 gbin_1 gbin_b_1 dac_driver
Xdrv_bin_2 vdd vss bin_2 bin_b_2 gbin_2 gbin_b_2 dac_driver
Xdrv_rnd vdd vss rnd rnd_b grnd grnd_b dac_driver

* sleep pull-down driver
XMpwn pwr_b pwr vss vss sg13_lv_nmos w=0.15u l=0.13u
XMpwp pwr_b pwr vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; off in hold, as XMsp

* sum regulation
* A unit's current rises about 0.5% for each 10 mV on its drain, even at L = 10 um, so the selected
* cascode's gate is driven by a one-transistor booster that holds the sum node at a unit's Vgs.
* booster_out and cascode_drive are joined by the level above; the stability bench breaks the loop there.
XMrr reg_ref vgate vss vss sg13_lv_nmos w=0.5u l=10u m=2  ; 31 nA, a copy of two units, mirrored twice into the load
XMrd reg_ref reg_ref vdd vdd sg13_lv_pmos w=0.5u l=4u
XMrl booster_out reg_ref vdd vdd sg13_lv_pmos w=0.5u l=4u m=2  ; booster load, 63 nA
XMrb booster_out sum vss vss sg13_lv_nmos w=0.5u l=2.5u  ; four units' W/L in a short gate, so the sum node stays light and the loop fast
XCrb booster_out vss cap_cmim w=3u l=3u  ; 14 fF doubles the dominant pole's capacitance: crossover near 10 MHz, margin kept with the sum node's wire

* cascode gate select, one logic line each
XMon outsel_b outsel vss vss sg13_lv_nmos w=0.15u l=0.13u
XMop outsel_b outsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMtan gate_a outsel cascode_drive vss sg13_lv_nmos w=0.5u l=0.13u
XMtap gate_a outsel_b cascode_drive vdd sg13_lv_pmos w=0.5u l=0.13u
XMpa gate_a outsel_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMrn rampsel_b rampsel vss vss sg13_lv_nmos w=0.15u l=0.13u
XMrp rampsel_b rampsel vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMtbn gate_b rampsel cascode_drive vss sg13_lv_nmos w=0.5u l=0.13u
XMtbp gate_b rampsel_b cascode_drive vdd sg13_lv_pmos w=0.5u l=0.13u
* B's gate is let down at a unit's current at the hand-over, so the booster sees the sum node sag
* and raises A's gate as B turns off; a hard pull-down dropped the sum node 136 mV, and a floating
* gate left the booster no error to act on at the slow corner. The dump's edge clears it.
XMsb gate_b rampsel_b handover_tail vss sg13_lv_nmos w=0.15u l=0.13u
XMsu handover_tail vgate vss vss sg13_lv_nmos w=0.5u l=10u  ; one unit, 16 nA, under the booster's 63 nA slew
XMpb gate_b cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XMcn cal_b cal vss vss sg13_lv_nmos w=0.15u l=0.13u
XMcp cal_b cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u

XMtdn gate_d cal vcas vss sg13_lv_nmos w=0.5u l=0.13u
XMtdp gate_d cal_b vcas vdd sg13_lv_pmos w=0.5u l=0.13u
XMpdd gate_d cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* dump to vss in hold
* Left floating, the dump and the unselected drains were pulled down over a microsecond by the off
* units' leakage at 85 C (1.15 nA a unit at ff), and the drain wiring drew that slow edge out of the
* selected drains. Held on its cascode with a keep-alive, it passed that leakage and added 0.28 uA
* to the hold current at fast.
XMpdump dump cal_b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends dac_control
