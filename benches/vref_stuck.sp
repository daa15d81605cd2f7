vref_stuck: enable with vref stuck at the supply, fail must rise with done
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}

Vdd vdd 0 pwl(0 0 50n {vdd})
Vrefsrc vref_src 0 pwl(0 0 50n {vdd})
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 0
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.meas tran t_done when v(done)={vdd/2} rise=1
* outputs read 100 ns before the end: a find at the stop time can fall outside the run
.meas tran supply_end find v(vdd) at=11.9u
.meas tran done_end find v(done) at=11.9u
.meas tran fail_end find v(fail) at=11.9u

.control
save v(vdd) v(done) v(fail)
tran 10n 12u uic
.endc
.end
