wakeup: calibrate, sleep with the kept code, wake without a search
.include cells/scout_bias.spice
.include benches/stimulus.inc
* every source starts at zero and the supply ramps in 50 ns, so the run needs no operating point,
* which fails for some mismatch samples at the slow corner
.param vlogic={vdd}

* sleep at 10.5 us for 0.5 us
Vdd vdd 0 pwl(0 0 50n {vdd})
Iref iref 0 pwl(0 0 100n 0 150n 20u)
Vrefsrc vref_src 0 pwl(0 0 50n {vdd-0.4})
Ven en_src 0 pwl(0 0 200n 0 201n {vdd} 10.5u {vdd} 10.501u 0 11u 0 11.001u {vdd})
Vrecal recal_src 0 0
* after the wake-up, the output swept from 0.3 to 0.9 V at 0.1 V/us for the datasheet, slow beside
* the output loop's 0.2 us settling
Vout out_src 0 pwl(0 {vout} 16u {vout} 16.5u 0.3 22.5u 0.9)
* the pin's own current, without Cout's 0.1 uA while the output sweeps
Vpin iout iout_pin 0
Xdut vdd 0 iout_pin iref vref clk rst_n en recal done fail code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias

.meas tran t_wake when v(en)={vdd/2} rise=2
.meas tran i_2us find i(vsense) at=13.0005u
.meas tran i_final avg i(vsense) from=15.5u to=16u
.meas tran i_before avg i(vsense) from=10u to=10.5u
.meas tran i_asleep avg i(vsense) from=10.8u to=11u
.meas tran supply_hold avg i(vdd) from=10u to=10.5u
.meas tran supply_cal avg i(vdd) from=0.3u to=6u
.meas tran supply_volts find v(vdd) at=1u
.meas tran supply_sleep avg i(vdd) from=10.8u to=11u
.meas tran i_out_04 find i(vpin) when v(iout)=0.4 rise=1 td=16.5u
.meas tran i_out_08 find i(vpin) when v(iout)=0.8 rise=1 td=16.5u

.control
save v(done) i(vsense) v(en) i(vdd) v(vdd) v(iout) i(vpin)
tran 10n 22.5u uic

* the datasheet's wake-up plot
set wr_singlescale
set wr_vecnames
wrdata wakeup_wave.txt v(en) v(done) i(vsense) v(iout) i(vpin)
.endc
.end
