power_circuit: the whole circuit with the logic co-simulated, its analog supply current and the code it holds
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}

Vdd vdd_src 0 pwl(0 0 50n {vdd})
Vsupply vdd_src vdd 0
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n {vdd-0.4})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 0
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.csparam half={vdd/2}
.control
option num_threads=1
save v(en) v(done) v(fail) v(vdd) i(vsupply) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(code_5) v(code_6) v(code_7)
save v(rst_n) v(recal) v(xdut.gnt_ref) v(xdut.gnt_dac) v(xdut.req_ref)
tran 10n 12u uic

* the logic's inputs, for its switching activity through the same sequence
set wr_singlescale
set wr_vecnames
wrdata logic_inputs.txt v(rst_n) v(en) v(recal) v(xdut.gnt_ref) v(xdut.gnt_dac) v(xdut.req_ref)

* calibrating from the enable edge to done, hold from 1 us after done for 1 us, clock running
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let hold_start = t_done + 1u
let hold_end = t_done + 2u
meas tran i_cal avg i(vsupply) from=$&t_en to=$&t_done
meas tran i_hold avg i(vsupply) from=$&hold_start to=$&hold_end
meas tran supply_end find v(vdd) at=$&hold_end
meas tran fail_end find v(fail) at=$&hold_end
meas tran code_0_end find v(code_0) at=$&hold_end
meas tran code_1_end find v(code_1) at=$&hold_end
meas tran code_2_end find v(code_2) at=$&hold_end
meas tran code_3_end find v(code_3) at=$&hold_end
meas tran code_4_end find v(code_4) at=$&hold_end
meas tran code_5_end find v(code_5) at=$&hold_end
meas tran code_6_end find v(code_6) at=$&hold_end
meas tran code_7_end find v(code_7) at=$&hold_end
.endc
.end
