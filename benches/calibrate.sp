calibrate: enable, search, the output read from done at 0.4 V, then at 0.8 V
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}

Vdd vdd 0 pwl(0 0 50n {vdd})
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n {vdd-0.4})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 0
Vout out_src 0 pwl(0 0.4 13u 0.4 13.1u 0.8)
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.control
save v(vdd) v(done) v(fail) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) i(vsense) v(en)
save v(xdut.xcore.ramp_ref) v(xdut.xcore.ramp_dac)
tran 10n 14.2u uic

* the datasheet's calibration plot
set wr_singlescale
set wr_vecnames
wrdata calibrate_wave.txt v(en) v(done) v(xdut.xcore.ramp_ref) v(xdut.xcore.ramp_dac) i(vsense) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)

* the output as a receiver gets it: from done, then 3 us later, then after the step to 0.8 V
meas tran t_en when v(en)={vdd/2} rise=1
meas tran t_done when v(done)={vdd/2} rise=1
let done_end = t_done + 100n
let late_start = t_done + 3u
let late_end = t_done + 3.1u
meas tran i_low avg i(vsense) from=$&t_done to=$&done_end
meas tran i_late avg i(vsense) from=$&late_start to=$&late_end
meas tran i_high avg i(vsense) from=13.9u to=14.1u

* outputs read 100 ns before the end: a find at the stop time can fall outside the run
meas tran supply_end find v(vdd) at=14.1u
meas tran fail_end find v(fail) at=14.1u
meas tran code_0_end find v(code_0) at=14.1u
meas tran code_1_end find v(code_1) at=14.1u
meas tran code_2_end find v(code_2) at=14.1u
meas tran code_3_end find v(code_3) at=14.1u
meas tran code_4_end find v(code_4) at=14.1u
meas tran code_5_end find v(code_5) at=14.1u
meas tran code_6_end find v(code_6) at=14.1u
meas tran code_7_end find v(code_7) at=14.1u
.endc
.end
