recal: calibrate, then a recal pulse from the running circuit, the output read from the second done
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}

* recal 100 ns wide at 12 us, at least 2.5 us after the first done at every corner
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n {vdd-0.4})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 pwl(0 0 12u 0 12.001u {vdd} 12.1u {vdd} 12.101u 0)
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.control
save v(vdd) v(done) v(fail) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7) i(vsense) v(recal)
tran 10n 22.5u uic

* both calibrations read from their done
meas tran t_first when v(done)={vdd/2} rise=1
meas tran t_recal when v(recal)={vdd/2} rise=1
meas tran t_done when v(done)={vdd/2} rise=2
let first_end = t_first + 100n
let done_end = t_done + 100n
meas tran i_first avg i(vsense) from=$&t_first to=$&first_end
meas tran i_done avg i(vsense) from=$&t_done to=$&done_end

* outputs read 100 ns before the end: a find at the stop time can fall outside the run
meas tran supply_end find v(vdd) at=22.4u
meas tran fail_end find v(fail) at=22.4u
meas tran code_0_end find v(code_0) at=22.4u
meas tran code_1_end find v(code_1) at=22.4u
meas tran code_2_end find v(code_2) at=22.4u
meas tran code_3_end find v(code_3) at=22.4u
meas tran code_4_end find v(code_4) at=22.4u
meas tran code_5_end find v(code_5) at=22.4u
meas tran code_6_end find v(code_6) at=22.4u
meas tran code_7_end find v(code_7) at=22.4u
.endc
.end
