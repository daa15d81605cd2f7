arbiter grants the first request, 1 ns and 50 ps apart in both orders, never both
.options method=gear reltol=1e-4

* requests through 200 Ohm with 1 ns edges; each case rises at its start and falls 10 ns later
* case    start  ref    dac
* a       10n    first  +1 ns
* b       30n    +1 ns  first
* c       50n    first  +50 ps
* d       70n    +50 ps first
* e       90n    first  +1 ps
vsupply vdd 0 {vdd}
vref_source ref_source 0 pwl(0 0 10n 0 11n {vdd} 20n {vdd} 21n 0
+ 31n 0 32n {vdd} 40n {vdd} 41n 0
+ 50n 0 51n {vdd} 60n {vdd} 61n 0
+ 70.05n 0 71.05n {vdd} 80n {vdd} 81n 0
+ 90n 0 91n {vdd} 100n {vdd} 101n 0)
vdac_source dac_source 0 pwl(0 0 11n 0 12n {vdd} 20n {vdd} 21n 0
+ 30n 0 31n {vdd} 40n {vdd} 41n 0
+ 50.05n 0 51.05n {vdd} 60n {vdd} 61n 0
+ 70n 0 71n {vdd} 80n {vdd} 81n 0
+ 90.001n 0 91.001n {vdd} 100n {vdd} 101n 0)
rref ref_source req_ref 200
rdac dac_source req_dac 200

* grants load two synchroniser flops each, about 5 fF with wiring
xarbiter vdd 0 req_ref req_dac gnt_ref gnt_dac arbiter
cgnt_ref gnt_ref 0 5f
cgnt_dac gnt_dac 0 5f

.control
set num_threads=1
save vdd gnt_ref gnt_dac
tran 0.1n 110n
* the smaller of the two grants at every point
let both = (v(gnt_ref) + v(gnt_dac) - abs(v(gnt_ref) - v(gnt_dac))) / 2
meas tran supply_start find v(vdd) at=0
meas tran both_peak max both
meas tran ref_a find v(gnt_ref) at=18n
meas tran dac_a find v(gnt_dac) at=18n
meas tran ref_b find v(gnt_ref) at=38n
meas tran dac_b find v(gnt_dac) at=38n
meas tran ref_c find v(gnt_ref) at=58n
meas tran dac_c find v(gnt_dac) at=58n
meas tran ref_d find v(gnt_ref) at=78n
meas tran dac_d find v(gnt_dac) at=78n
meas tran ref_e find v(gnt_ref) at=98n
meas tran dac_e find v(gnt_dac) at=98n
meas tran grant_at when v(gnt_ref)=0.6 rise=1
.endc
.end
