.subckt bias_gen vdd vss pwr boost cal ibias_dac vcas icmp_a icmp_b amplifier_out mirror_gate

* control inverters
XMpwr_p power_low pwr vdd vdd sg13_lv_pmos w=0.3u l=0.5u  ; off in hold, and a longer pmos leaks a tenth
XMpwr_n power_low pwr vss vss sg13_lv_nmos w=0.15u l=0.13u
XMboost_p boost_low boost vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMboost_n boost_low boost vss vss sg13_lv_nmos w=0.15u l=0.13u
XMcal_p cal_low cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMcal_n cal_low cal vss vss sg13_lv_nmos w=0.15u l=0.13u

* beta multiplier core, two diodes high so the amplifier can use an nmos pair
XM1 core_x core_x core_x_low vss sg13_lv_nmos w=1u l=2u
XM2 core_x_low core_x_low vss vss sg13_lv_nmos w=0.5u l=5u m=2
XM3 core_y core_y core_y_low vss sg13_lv_nmos w=1u l=2u
XM4 core_y_low core_y_low degen vss sg13_lv_nmos w=0.5u l=5u m=16  ; K = 8
XR1 degen vss vss rppd w=0.5u l=32u b=39  ; sets 0.1 uA
XM5 core_x mirror_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=2
XM6 core_y mirror_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=2

* amplifier holding core_x on core_y
XM7 tail_foot core_x_low vss vss sg13_lv_nmos w=0.5u l=5u  ; 0.05 uA
XM42 tail pwr tail_foot vss sg13_lv_nmos w=0.5u l=0.13u  ; stacks XM7, which leaks 1.7 nA at the fast corner with its gate at vss
XM38 tail_boost core_x_low vss vss sg13_lv_nmos w=0.5u l=5u m=3  ; x4 tail in boost, so the loop slews the boost gates
XM39 tail boost tail_boost vss sg13_lv_nmos w=0.5u l=0.13u
XM8 amp_mirror core_y tail vss sg13_lv_nmos w=2u l=1u
XM9 amplifier_out core_x tail vss sg13_lv_nmos w=2u l=1u
XM10 amp_mirror amp_mirror vdd vdd sg13_lv_pmos w=0.5u l=4u  ; same density as the mirror units
XM11 amplifier_out amp_mirror vdd vdd sg13_lv_pmos w=0.5u l=4u
XC1 amplifier_out vdd cap_cmim w=20u l=20u  ; dominant pole, to vdd so the mirror gates follow supply steps

* start-up kicked by pwr, released once core_x is up
XC2 pwr start cap_cmim w=10u l=10u
XM12 start core_x vss vss sg13_lv_nmos w=1u l=1u  ; gate on two diodes, so a weak leakage-fed core does not release it
XM13 start power_low vss vss sg13_lv_nmos w=0.15u l=0.13u
XM14 mirror_gate start kick_foot vss sg13_lv_nmos w=0.15u l=5u  ; weak, a few uA
XM43 kick_foot pwr vss vss sg13_lv_nmos w=0.3u l=0.13u  ; stacks XM14, which leaks 2.7 nA at the fast corner with its gate at vss

* power down
XM15 mirror_gate pwr vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XM16 vcas power_low vss vss sg13_lv_nmos w=0.3u l=0.13u
XM40 core_x power_low vss vss sg13_lv_nmos w=0.15u l=0.13u  ; core discharged in sleep, so every wake-up starts alike
XM41 core_y power_low vss vss sg13_lv_nmos w=0.15u l=0.13u

* array gate line current, x16 in boost
XM17 line_source mirror_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=15  ; 0.75 uA
XM18 line_source boost_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=225  ; 11.25 uA, same unit as XM17 for the x16 ratio
XM36 ibias_dac pwr line_switch vss sg13_lv_nmos w=1u l=0.13u  ; stacks the mirror leakage when off; half width, as the gate tunnelling from pwr joins the line
XM44 line_switch pwr line_source vss sg13_lv_nmos w=1u l=0.13u  ; a pair, since one leaks 4.3 nA at the fast corner with 1.3 V across it
XM37 ibias_dac power_low vss vss sg13_lv_nmos w=0.3u l=0.13u
XM19 boost_gate boost mirror_gate vss sg13_lv_nmos w=0.3u l=0.13u
XM20 boost_gate boost_low mirror_gate vdd sg13_lv_pmos w=0.3u l=0.13u
XM21 boost_gate boost vdd vdd sg13_lv_pmos w=0.3u l=0.13u

* cascode gate
XM22 vcas mirror_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=2  ; 0.1 uA
XM23 vcas vcas cascode_foot vss sg13_lv_nmos w=0.5u l=2.5u  ; tracks the array cascode within 6 mV over corners
XR2 cascode_foot vss vss rhigh w=0.5u l=41u b=19  ; 0.27 V, centres the cascode source near 0.22 V

* cascode gate boost: x16 current into a x16 replica so vcas charges at its final level
XM31 vcas boost_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=30
XM32 vcas vcas boost_foot vss sg13_lv_nmos w=0.5u l=2.5u m=15
XM33 boost_foot boost boost_resistor vss sg13_lv_nmos w=2u l=0.13u
XR3 boost_resistor vss vss rhigh w=0.5u l=55u  ; XR2 over 15

* comparator bias, gated by cal
XM24 comparator_unit comparator_gate vdd vdd sg13_lv_pmos w=0.5u l=2u m=2
* comparator tap isolated from the mirror gate while off
* Its channel collapsing at the end of a calibration kicked the mirror gate 0.86 mV, and the loop took
* 2 us to settle it. The pair's middle node is pulled to vss once it is off, so the switch on the
* mirror gate sees its gate above both terminals and leaks nothing into it at 85 C. Powered down, the
* guard lets go and the tap is pulled to vdd, so neither the pair nor XM24 has the supply across it.
XMcs1 mirror_gate cal_low isolation_mid vdd sg13_lv_pmos w=0.22u l=0.13u
XMcs2 isolation_mid cal_low comparator_gate vdd sg13_lv_pmos w=0.15u l=0.13u
XMcg isolation_mid cal_slow vss vss sg13_hv_nmos w=0.3u l=0.45u  ; thick oxide: a thin one leaks 1 nA off the mirror gate at 85 C while calibrating
XMcd mirror_gate cal mirror_gate vdd sg13_lv_pmos w=0.15u l=0.13u  ; takes back XMcs1's channel charge
XMcu comparator_gate pwr vdd vdd sg13_hv_pmos w=0.3u l=0.4u  ; thick oxide, as it sits on the mirror gate while calibrating
XMsn cal_slow cal vss vss sg13_lv_nmos w=0.15u l=0.13u
XMsp cal_slow cal slow_top vdd sg13_lv_pmos w=0.15u l=2u  ; slow rise: the guard waits until the pair is off
XMsq slow_top power_low vdd vdd sg13_lv_pmos w=0.15u l=0.5u  ; guard off while powered down
XMso cal_slow power_low vss vss sg13_lv_nmos w=0.15u l=0.13u
XM25 comparator_diode cal_low comparator_unit vdd sg13_lv_pmos w=0.3u l=0.13u
XM26 comparator_diode comparator_diode vss vss sg13_lv_nmos w=1u l=2u
XM34 comparator_diode cal_low vss vss sg13_lv_nmos w=0.3u l=0.13u  ; stops the x7 mirror amplifying the switch leakage
XM27 comparator_leg comparator_diode vss vss sg13_lv_nmos w=1u l=2u m=7  ; x7, not x10, for the drain-voltage gain of l=2u
XM35 comparator_mirror cal comparator_leg vss sg13_lv_nmos w=0.5u l=0.13u  ; XM27 leaks 80 nA at the fast corner with its gate at vss
XM28 comparator_mirror comparator_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XM29 icmp_a comparator_mirror vdd vdd sg13_lv_pmos w=2u l=1u
XM30 icmp_b comparator_mirror vdd vdd sg13_lv_pmos w=2u l=1u
.ends
