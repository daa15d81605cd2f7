.subckt arbiter_switch vdd vss vdd_arb cal
* The arbiter decides only while calibrating. On vdd its eight kit cells leaked 33 nA in hold at the
* fast corner; behind this switch they leak nothing, and their grants fall to vss with the sequencer off.
XMn cal_b cal vss vss sg13_lv_nmos w=0.15u l=0.13u
XMp cal_b cal vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMh vdd_arb cal_b vdd vdd sg13_hv_pmos w=4u l=0.4u  ; thick oxide, as the sequencer's header: 0.1 nA off, 5 kOhm on at slow
XCd vdd_arb vss cap_cmim w=26u l=26u  ; 1 pF carries a decision's charge, then recharges in 5 ns
.ends arbiter_switch
