bias_gen boost from a running core and restart from a forced zero-current state

.options method=gear reltol=1e-4

* supply held; pwr at 0.2 us with a 1 us boost, then recal at 10 us with a boost on the running core
vsupply vdd 0 {vdd}
vpwr pwr_source 0 pwl(0 0 0.2u 0 0.201u {vdd})
rpwr pwr_source pwr 200
vboost boost_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 1.2u {vdd} 1.201u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0)
rboost boost_source boost 200
vcal cal_source 0 pwl(0 0 0.2u 0 0.201u {vdd} 8u {vdd} 8.001u 0 10u 0 10.001u {vdd} 16u {vdd} 16.001u 0)
rcal cal_source cal 200

xdut vdd 0 pwr boost cal ibias_dac vcas icmp_a icmp_b loop loop bias_gen

* a bench pmos switch holds the mirror gate at vdd from 20 to 20.5 us, which stops the core
vforce force_source 0 pwl(0 {vdd} 20u {vdd} 20.001u 0 20.5u 0 20.501u {vdd})
rforce force_source force 200
xforce loop force vdd vdd sg13_lv_pmos w=1u l=0.13u

* array gate line: 48-unit replica, boost switch and diode as drawn, 300 unit gates
vmeter ibias_dac line 0
xreplica line line 0 0 sg13_lv_nmos w=0.5u l=10u m=48
xswitch line boost boost_diode 0 sg13_lv_nmos w=4u l=0.13u
xboost_diode boost_diode boost_diode 0 0 sg13_lv_nmos w=5.3u l=2.5u m=24
xgates line 0 cap_cmim w=68u l=68u

* one segment of the array with its drain at the cascode source, for the unit current
vunit unit_drain 0 0.22
xunit unit_drain line 0 0 sg13_lv_nmos w=0.5u l=10u m=8

* cascode gates, comparator bias diodes
xcascode_gates vcas 0 cap_cmim w=25u l=25u
xdiode_a icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
xdiode_b icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

.control
option num_threads=1
save i(vmeter) i(vunit) v(vcas) v(loop)
tran 2n 26u 0 5n

* before the boost, in it, and 1 us after it ends
meas tran unit_before avg i(vunit) from=9.5u to=10u
meas tran unit_after find i(vunit) at=12u
meas tran ibias_before avg i(vmeter) from=9.5u to=10u
meas tran ibias_boost avg i(vmeter) from=10.5u to=11u
meas tran ibias_after find i(vmeter) at=12u
meas tran vcas_before avg v(vcas) from=9.5u to=10u
meas tran vcas_after find v(vcas) at=12u
meas tran loop_before avg v(loop) from=9.5u to=10u
meas tran loop_peak max v(loop) from=10u to=13u

* before the forced stop, for the restart
meas tran ibias_running avg i(vmeter) from=19.5u to=20u
meas tran ibias_stopped avg i(vmeter) from=20.3u to=20.5u

set wr_singlescale
set wr_vecnames
wrdata restart_wave.txt i(vmeter)
.endc
.end
