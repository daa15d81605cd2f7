* code lines of the DNL decks, each a steering pair through 200 Ohm, and the code at each visit
* The sweep of visit from 0 to 255 reaches every code once, and exactly one pair changes from one visit
* to the next, the binary bits in reflected Gray order within each segment count. Pairs that changed
* together, in binary order, failed Newton at some codes, and ngspice's fallback, a new operating point
* from scratch, took minutes a code and may land in the bias generator's zero-current state.

Vvisit visit 0 0
.func ramp(x) {min(max(x, 0), 1)}

* The two lines of a pair cross 0.4 V above the sum node, where both switches of the cell conduct a
* little at every corner. Crossing at half the supply left the drain on leakage at the slow corner, and a
* pair that made before it broke shorted the dump to the sum near code 255, where the dump carries half
* a unit; Newton failed in both.
Bcross cross 0 v = v(sum) + 0.4

.subckt steering_pair state cross steer steer_b
Bsteer steer_source 0 v = v(cross) * ramp(2 * v(state)) + ({vdd} - v(cross)) * ramp(2 * v(state) - 1)
Rsteer steer_source steer 200
Bsteer_b steer_b_source 0 v = v(cross) * ramp(2 - 2 * v(state)) + ({vdd} - v(cross)) * ramp(1 - 2 * v(state))
Rsteer_b steer_b_source steer_b 200
.ends steering_pair

* segment i steers to the sum from visit 8 i + 8
.subckt segment_line visit cross steer steer_b index=0
Bstate state 0 v = ramp(v(visit) - 8 * {index} - 7)
Xpair state cross steer steer_b steering_pair
.ends segment_line

* a Gray bit of weight w is high for the visits from w to 3 w - 1 of every 4 w
.subckt gray_line visit cross steer steer_b weight=1
Bstate state 0 v = min(ramp(v(visit) - 4 * {weight} * floor(v(visit) / {weight} / 4) - {weight} + 1),
+ ramp(3 * {weight} + 4 * {weight} * floor(v(visit) / {weight} / 4) - v(visit)))
Xpair state cross steer steer_b steering_pair
.ends gray_line

Xbin0 visit cross bin_0 bin_b_0 gray_line weight=1
Xbin1 visit cross bin_1 bin_b_1 gray_line weight=2
Xbin2 visit cross bin_2 bin_b_2 gray_line weight=4
Xseg0 visit cross seg_0 seg_b_0 segment_line index=0
Xseg1 visit cross seg_1 seg_b_1 segment_line index=1
Xseg2 visit cross seg_2 seg_b_2 segment_line index=2
Xseg3 visit cross seg_3 seg_b_3 segment_line index=3
Xseg4 visit cross seg_4 seg_b_4 segment_line index=4
Xseg5 visit cross seg_5 seg_b_5 segment_line index=5
Xseg6 visit cross seg_6 seg_b_6 segment_line index=6
Xseg7 visit cross seg_7 seg_b_7 segment_line index=7
Xseg8 visit cross seg_8 seg_b_8 segment_line index=8
Xseg9 visit cross seg_9 seg_b_9 segment_line index=9
Xseg10 visit cross seg_10 seg_b_10 segment_line index=10
Xseg11 visit cross seg_11 seg_b_11 segment_line index=11
Xseg12 visit cross seg_12 seg_b_12 segment_line index=12
Xseg13 visit cross seg_13 seg_b_13 segment_line index=13
Xseg14 visit cross seg_14 seg_b_14 segment_line index=14
Xseg15 visit cross seg_15 seg_b_15 segment_line index=15
Xseg16 visit cross seg_16 seg_b_16 segment_line index=16
Xseg17 visit cross seg_17 seg_b_17 segment_line index=17
Xseg18 visit cross seg_18 seg_b_18 segment_line index=18
Xseg19 visit cross seg_19 seg_b_19 segment_line index=19
Xseg20 visit cross seg_20 seg_b_20 segment_line index=20
Xseg21 visit cross seg_21 seg_b_21 segment_line index=21
Xseg22 visit cross seg_22 seg_b_22 segment_line index=22
Xseg23 visit cross seg_23 seg_b_23 segment_line index=23
Xseg24 visit cross seg_24 seg_b_24 segment_line index=24
Xseg25 visit cross seg_25 seg_b_25 segment_line index=25
Xseg26 visit cross seg_26 seg_b_26 segment_line index=26
Xseg27 visit cross seg_27 seg_b_27 segment_line index=27
Xseg28 visit cross seg_28 seg_b_28 segment_line index=28
Xseg29 visit cross seg_29 seg_b_29 segment_line index=29
Xseg30 visit cross seg_30 seg_b_30 segment_line index=30

* the code at each visit
Bcode code 0 v = 8 * floor(v(visit) / 8 + 1 / 16) + v(xbin0.state) + 2 * v(xbin1.state) + 4 * v(xbin2.state)
