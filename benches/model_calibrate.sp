model_calibrate: one calibration of the whole circuit, the output held at the corner's vout and read at done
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
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.control
option num_threads=1
save v(vdd) v(done) v(fail) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) i(vsense) v(en)
* done comes 8.4 to 9.1 us after en at the locked corners, and the specification allows 10 us
tran 10n 10.6u uic

* the output over the 100 ns from done, as the calibrate bench reads it
meas tran t_en when v(en)={vdd/2} rise=1
meas tran t_done when v(done)={vdd/2} rise=1
let done_end = t_done + 100n
meas tran i_done avg i(vsense) from=$&t_done to=$&done_end

* outputs 100 ns after done
meas tran supply_end find v(vdd) at=$&done_end
meas tran fail_end find v(fail) at=$&done_end
meas tran code_0_end find v(code_0) at=$&done_end
meas tran code_1_end find v(code_1) at=$&done_end
meas tran code_2_end find v(code_2) at=$&done_end
meas tran code_3_end find v(code_3) at=$&done_end
meas tran code_4_end find v(code_4) at=$&done_end
meas tran code_5_end find v(code_5) at=$&done_end
meas tran code_6_end find v(code_6) at=$&done_end
meas tran code_7_end find v(code_7) at=$&done_end
.endc
.end
