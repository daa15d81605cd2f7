supply: calibrate at 1.2 V and read from done, then hold the code at 1.08 V and 1.32 V
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
* the co-simulated logic's bridges cannot follow the supply, so its lines sit at the top of the range,
* where every pmos they drive stays off as it would on the logic's own supply; at 1.2 V the pull-ups on
* the bias generator's mirror gate conducted at 1.32 V and moved the output 11% at the fast corner
.param vlogic=1.32

* each supply level is held 3.4 us, so the bias loop has settled when it is read
Vdd vdd 0 pwl(0 0 50n 1.2 10.5u 1.2 10.6u 1.08 14u 1.08 14.1u 1.32)
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n 0.8)
Ven en_src 0 pwl(0 0 200n 0 201n 1.2)
Vrecal recal_src 0 0
Vout out_src 0 {vout}
Xdut vdd 0 iout iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.control
save i(vsense) v(done)
tran 10n 17.6u uic
meas tran t_done when v(done)=0.6 rise=1
let done_end = t_done + 100n
meas tran i_mid avg i(vsense) from=$&t_done to=$&done_end
meas tran i_low_supply avg i(vsense) from=13.5u to=14u
meas tran i_high_supply avg i(vsense) from=17u to=17.5u
.endc
.end
