scout_bias_logic co-simulated alone: clock, enable and a scripted grant
.options method=gear reltol=1e-4

* logic under test, the top level's co-simulated view
.include cells/scout_bias.spice
.param vlogic={vdd}

* supply and inputs, each through 200 Ohm with 1 ns edges
vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0 1n 1n 24n 50n)
rclock clock_source clk 200
creset_load clk 0 5f
vreset reset_source 0 pwl(0 0 150n 0 151n {vdd})
rreset reset_source rst_n 200
venable enable_source 0 pwl(0 0 413n 0 414n {vdd})
renable enable_source en 200
vrecal recal_source 0 0
rrecal recal_source recal 200

* scripted answer: the grant follows the ramp release, dac first for trial codes of 104 and up
xrelease release rst_ramp vdd 0 sg13g2_inv_1
xabove below seg_12 vdd 0 sg13g2_inv_1
xgrant_ref gnt_ref release cal below vdd 0 sg13g2_and3_1
xgrant_dac gnt_dac release cal seg_12 vdd 0 sg13g2_and3_1

* the reference comparator never fires early here
vreq req_ref 0 0
xlogic vdd 0 clk rst_n en recal gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp rampsel outsel
+ rnd done fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10 seg_11 seg_12 seg_13 seg_14
+ seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24 seg_25 seg_26 seg_27 seg_28 seg_29 seg_30
+ bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4 gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11
+ gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17 gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24
+ gseg_25 gseg_26 gseg_27 gseg_28 gseg_29 gseg_30 gbin_0 gbin_1 gbin_2 grnd
+ code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7 scout_bias_logic


.control
set num_threads=1
save vdd done cal rnd fail pwr code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
tran 1n 6.5u
* enable at 413.5 ns, readback at 6.4 us; outputs swing 0 to vdd
meas tran done_at when v(done)=0.6 rise=1
meas tran cal_at when v(cal)=0.6 rise=1
meas tran rounding_at when v(rnd)=0.6 rise=1
meas tran supply_end find v(vdd) at=6.4u
meas tran fail_end find v(fail) at=6.4u
meas tran pwr_end find v(pwr) at=6.4u
meas tran code_0_end find v(code_0) at=6.4u
meas tran code_1_end find v(code_1) at=6.4u
meas tran code_2_end find v(code_2) at=6.4u
meas tran code_3_end find v(code_3) at=6.4u
meas tran code_4_end find v(code_4) at=6.4u
meas tran code_5_end find v(code_5) at=6.4u
meas tran code_6_end find v(code_6) at=6.4u
meas tran code_7_end find v(code_7) at=6.4u
.endc
.end
