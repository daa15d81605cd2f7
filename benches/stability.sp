bias_gen loop gain, broken at the amplifier output

.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpwr pwr_source 0 {vdd}
rpwr pwr_source pwr 200
vboost boost_source 0 0
rboost boost_source boost 200
vcal cal_source 0 0
rcal cal_source cal 200

* the two ports that the level above joins, opened by a 0 V source and a current injection
xdut vdd 0 pwr boost cal ibias_dac vcas icmp_a icmp_b amplifier_out mirror_gate bias_gen
vbreak mirror_gate amplifier_out dc 0 ac 1
iinject 0 mirror_gate dc 0 ac 0

* loads
vmeter ibias_dac line 0
xreplica line line 0 0 sg13_lv_nmos w=0.5u l=10u m=48
xswitch line boost boost_diode 0 sg13_lv_nmos w=10u l=0.13u
xboost_diode boost_diode boost_diode 0 0 sg13_lv_nmos w=4u l=2.5u m=24
xgates line 0 cap_cmim w=68u l=68u
xcascode_gates vcas 0 cap_cmim w=25u l=25u
xdiode_a icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
xdiode_b icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

* the zero-current state is a valid operating point too
.nodeset v(mirror_gate)={vdd-0.4} v(amplifier_out)={vdd-0.4} v(xdut.core_x)=0.5 v(xdut.core_y)=0.5 v(xdut.core_x_low)=0.25 v(xdut.start)=0

.control
option num_threads=1
save v(amplifier_out) v(mirror_gate) i(vbreak) i(vmeter)
op
let ibias_op = i(vmeter)
set numdgt=10
print ibias_op

* voltage injection, then current injection (Middlebrook's double injection)
ac dec 40 100 100meg
alter @vbreak[acmag]=0
alter @iinject[acmag]=1
ac dec 40 100 100meg

* both injections' responses, complex, for the loop gain
set wr_singlescale
set wr_vecnames
wrdata stability_loop.txt ac1.v(amplifier_out) ac1.v(mirror_gate) i(vbreak)
.endc
.end
