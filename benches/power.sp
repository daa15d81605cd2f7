power: the whole circuit with the logic as kit-cell transistors, clock running after done
.include cells/scout_bias.spice
.include build/logic/scout_bias_logic_gates.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}
* the kit cells' sharp edges stall the default integrator at vref
.options method=gear

Vdd vdd_src 0 pwl(0 0 50n {vdd})
Vsupply vdd_src vdd 0
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n {vdd-0.4})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd})
Vrecal recal_src 0 0
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias_gates

* calibration from power-up to the sixth step; hold from 0.7 us after done at the slow corner
.meas tran vdd_volts find v(vdd) at=1u
.meas tran i_cal avg i(vsupply) from=0.3u to=6u
.meas tran i_hold avg i(vsupply) from=9u to=10u
.meas tran t_done when v(done)={vdd/2} rise=1

.control
save v(vdd) v(done) i(vsupply)
tran 10n 10u uic
.endc
.end
