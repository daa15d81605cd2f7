model_comparator: delay and offset of the two comparator paths at three ramp slopes, into the arbiter
.options method=gear reltol=1e-4
.csparam half={vdd/2}

* supplies
Vsupply vdd 0 dc {vdd}
Vbench bench 0 dc {vdd}

* shared reference, 10 kOhm with 1 pF
Vrefsource vref_source 0 dc {vdd-0.4}
Rref vref_source vref 10k
Cref vref 0 1p

* comparator bias, 1 uA each from a pmos mirror
Ibias bias_in 0 dc 1u
Rbias bias_in bench 100meg
XMbd bias_in bias_in bench bench sg13_lv_pmos w=2u l=2u
XMba ibias_a bias_in bench bench sg13_lv_pmos w=2u l=2u
XMbb ibias_b bias_in bench bench sg13_lv_pmos w=2u l=2u

* control from kit buffers, 200 Ohm and 1 ns edges
* step 1 at 0.8 V/us: reset to 500 ns, az falls at 400, samp at 450
* step 2 at 1.2 V/us: reset from 1150, az falls at 1250, samp at 1300, ramps released at 1350
* step 3 at 0.1 V/us: reset from 1850, az falls at 1950, samp at 2000, ramps released at 2050
Vcal cal_pattern 0 pwl(0 0 20n 0 21n {vdd})
Vaz az_pattern 0 pwl(0 {vdd} 400n {vdd} 401n 0 1150n 0 1151n {vdd} 1250n {vdd} 1251n 0
+ 1850n 0 1851n {vdd} 1950n {vdd} 1951n 0)
Vsamp samp_pattern 0 pwl(0 {vdd} 450n {vdd} 451n 0 1150n 0 1151n {vdd} 1300n {vdd} 1301n 0
+ 1850n 0 1851n {vdd} 2000n {vdd} 2001n 0)
Vrst reset_pattern 0 pwl(0 0 500n 0 501n {vdd} 1150n {vdd} 1151n 0 1350n 0 1351n {vdd}
+ 1850n {vdd} 1851n 0 2050n 0 2051n {vdd})
Rcal cal_pattern cal_drive 200
Raz az_pattern az_drive 200
Rsamp samp_pattern samp_drive 200
Rrst reset_pattern reset_drive 200
Xbcal cal cal_drive bench 0 sg13g2_buf_1
Xbaz az az_drive bench 0 sg13g2_buf_1
Xbsamp samp samp_drive bench 0 sg13g2_buf_1
Xbrst reset_n reset_drive bench 0 sg13g2_buf_1

* two identical ramps, 2 pF each, sinks mirrored from one bench current
XCa ramp_a 0 cap_cmim w=36.5u l=36.5u
XCb ramp_b 0 cap_cmim w=36.5u l=36.5u
XMra ramp_a reset_n bench bench sg13_lv_pmos w=2u l=0.13u
XMrb ramp_b reset_n bench bench sg13_lv_pmos w=2u l=0.13u
Isink bench sink_gate pwl(0 1.32u 1200n 1.32u 1210n 1.98u 1900n 1.98u 1910n 0.165u)  ; 0.8, 1.2 and 0.1 V/us
Rsink bench sink_gate 100meg
XMsd sink_gate sink_gate 0 0 sg13_lv_nmos w=2u l=2u
XMsa ramp_a sink_gate 0 0 sg13_lv_nmos w=2u l=2u
XMsb ramp_b sink_gate 0 0 sg13_lv_nmos w=2u l=2u

* path a is the reference comparator's, path b the dac's, into the arbiter as in scout_bias
Xa vdd 0 ramp_a vref out_a az samp cal ibias_a comparator
Xb vdd 0 ramp_b vref out_b az samp cal ibias_b comparator
Xarb bench 0 out_a out_b gnt_a gnt_b arbiter

.control
option num_threads=1
save v(ramp_a) v(ramp_b) v(vref) v(out_a) v(out_b)
tran 0.1n 6400n 0 0.5n
let over_a = v(ramp_a) - v(vref)
let over_b = v(ramp_b) - v(vref)

* each step: the crossing of vref, the output edge, and the ramp 0.1 V above vref for its slope
meas tran cross_a1 when over_a=0 fall=1
meas tran edge_a1 when v(out_a)=half rise=1
meas tran upper_a1 when over_a=0.1 fall=1
meas tran cross_b1 when over_b=0 fall=1
meas tran edge_b1 when v(out_b)=half rise=1
meas tran upper_b1 when over_b=0.1 fall=1
meas tran cross_a2 when over_a=0 fall=2
meas tran edge_a2 when v(out_a)=half rise=2
meas tran upper_a2 when over_a=0.1 fall=2
meas tran cross_b2 when over_b=0 fall=2
meas tran edge_b2 when v(out_b)=half rise=2
meas tran upper_b2 when over_b=0.1 fall=2
meas tran cross_a3 when over_a=0 fall=3
meas tran edge_a3 when v(out_a)=half rise=3
meas tran upper_a3 when over_a=0.1 fall=3
meas tran cross_b3 when over_b=0 fall=3
meas tran edge_b3 when v(out_b)=half rise=3
meas tran upper_b3 when over_b=0.1 fall=3
.endc
.end
