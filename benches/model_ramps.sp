model_ramps: capacitance and start of the two ramps with every load, from two releases
.options method=gear reltol=1e-4

* release a at 0.6 us with the operating currents: 20 uA sunk from iref, 2 uA from ramp_dac
* release b at 1.6 us with 20 uA more straight off ramp_ref and 2 uA more off ramp_dac, so the
* difference of the slopes gives the capacitance whatever leaks
Vdd vdd 0 {vdd}
* test currents, printed for the capacitance
.param iref_test=20u idac_test=2u extra_ref=20u extra_dac=2u
.csparam iref_test={iref_test} idac_test={idac_test} extra_ref={extra_ref} extra_dac={extra_dac}
Iref iref 0 {iref_test}
Rref iref 0 20meg
Cref iref 0 0.5p
Iextra ramp_ref 0 pwl(0 0 1.2u 0 1.21u {extra_ref})
Idac ramp_dac 0 pwl(0 {idac_test} 1.2u {idac_test} 1.21u {idac_test+extra_dac})
Vrefsrc vref_src 0 {vdd-0.4}
Rvref vref_src vref 10k
Cvref vref 0 1p
.csparam half={vdd/2} upper={vdd-0.05} lower={vdd-0.35}

* controls through kit buffers as the logic's drivers give them
Vpwr pwr_src 0 {vdd}
Vcal cal_src 0 {vdd}
Vrst rst_src 0 pwl(0 {vdd} 0.6u {vdd} 0.601u 0 1.1u 0 1.101u {vdd} 1.6u {vdd} 1.601u 0)
Vaz az_src 0 pwl(0 {vdd} 0.5u {vdd} 0.501u 0 1.1u 0 1.101u {vdd} 1.5u {vdd} 1.501u 0)
Vsamp samp_src 0 pwl(0 {vdd} 0.55u {vdd} 0.551u 0 1.1u 0 1.101u {vdd} 1.55u {vdd} 1.551u 0)
Rpwr pwr_src pwr_in 200
Rcal cal_src cal_in 200
Rrst rst_src rst_in 200
Raz az_src az_in 200
Rsamp samp_src samp_in 200
Xdpwr pwr pwr_in vdd 0 sg13g2_buf_1
Xdcal cal cal_in vdd 0 sg13g2_buf_1
Xdrst rst_ramp rst_in vdd 0 sg13g2_buf_1
Xdaz az az_in vdd 0 sg13g2_buf_1
Xdsamp samp samp_in vdd 0 sg13g2_buf_1
Vlow low 0 0

* blocks: the array at code 0 leaves only its cascode b on ramp_dac
Xbias vdd 0 pwr low cal vgate vcas icmp_a icmp_b loop loop bias_gen
xarray vdd 0 vgate sum iout ramp_dac gate_a gate_b gate_d dump low pwr_b low xseg_b_0 low xseg_b_1 low
+ xseg_b_2 low xseg_b_3 low xseg_b_4 low xseg_b_5 low xseg_b_6 low xseg_b_7 low xseg_b_8 low
+ xseg_b_9 low xseg_b_10 low xseg_b_11 low xseg_b_12 low xseg_b_13 low xseg_b_14 low xseg_b_15 low
+ xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low xseg_b_20 low xseg_b_21 low xseg_b_22 low
+ xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low xseg_b_27 low xseg_b_28 low xseg_b_29 low
+ xseg_b_30 low xbin_b_0 low xbin_b_1 low xbin_b_2 low xrnd_b cal xgseg_b_0 cal xgseg_b_1 cal
+ xgseg_b_2 cal xgseg_b_3 cal xgseg_b_4 cal xgseg_b_5 cal xgseg_b_6 cal xgseg_b_7 cal xgseg_b_8 cal
+ xgseg_b_9 cal xgseg_b_10 cal xgseg_b_11 cal xgseg_b_12 cal xgseg_b_13 cal xgseg_b_14 cal
+ xgseg_b_15 cal xgseg_b_16 cal xgseg_b_17 cal xgseg_b_18 cal xgseg_b_19 cal xgseg_b_20 cal
+ xgseg_b_21 cal xgseg_b_22 cal xgseg_b_23 cal xgseg_b_24 cal xgseg_b_25 cal xgseg_b_26 cal
+ xgseg_b_27 cal xgseg_b_28 cal xgseg_b_29 cal xgseg_b_30 cal xgbin_b_0 cal xgbin_b_1 cal xgbin_b_2
+ cal xgrnd_b dac_array
xcontrol vdd 0 vgate vcas sum pwr pwr_b low cal cal gate_a gate_b gate_d dump array_loop array_loop low
+ xseg_b_0 low xseg_b_1 low xseg_b_2 low xseg_b_3 low xseg_b_4 low xseg_b_5 low xseg_b_6 low
+ xseg_b_7 low xseg_b_8 low xseg_b_9 low xseg_b_10 low xseg_b_11 low xseg_b_12 low xseg_b_13 low
+ xseg_b_14 low xseg_b_15 low xseg_b_16 low xseg_b_17 low xseg_b_18 low xseg_b_19 low xseg_b_20 low
+ xseg_b_21 low xseg_b_22 low xseg_b_23 low xseg_b_24 low xseg_b_25 low xseg_b_26 low xseg_b_27 low
+ xseg_b_28 low xseg_b_29 low xseg_b_30 low xbin_b_0 low xbin_b_1 low xbin_b_2 low xrnd_b cal
+ xgseg_b_0 cal xgseg_b_1 cal xgseg_b_2 cal xgseg_b_3 cal xgseg_b_4 cal xgseg_b_5 cal xgseg_b_6 cal
+ xgseg_b_7 cal xgseg_b_8 cal xgseg_b_9 cal xgseg_b_10 cal xgseg_b_11 cal xgseg_b_12 cal xgseg_b_13
+ cal xgseg_b_14 cal xgseg_b_15 cal xgseg_b_16 cal xgseg_b_17 cal xgseg_b_18 cal xgseg_b_19 cal
+ xgseg_b_20 cal xgseg_b_21 cal xgseg_b_22 cal xgseg_b_23 cal xgseg_b_24 cal xgseg_b_25 cal
+ xgseg_b_26 cal xgseg_b_27 cal xgseg_b_28 cal xgseg_b_29 cal xgseg_b_30 cal xgbin_b_0 cal
+ xgbin_b_1 cal xgbin_b_2 cal xgrnd_b dac_control
Vout iout 0 {vout}
Xramps vdd 0 ramp_ref ramp_dac iref vref vcas rst_ramp cal samp az ramps
Xcmpa vdd 0 ramp_ref vref req_ref az samp cal icmp_a comparator
Xcmpb vdd 0 ramp_dac vref req_dac az samp cal icmp_b comparator
Xarb vdd 0 req_ref req_dac gnt_ref gnt_dac arbiter
Cw_ramp_ref ramp_ref 0 100f
Cw_ramp_dac ramp_dac 0 10f

.control
option num_threads=1
save v(ramp_ref) v(ramp_dac) v(vref) v(xramps.rst_b)
tran 1n 1.85u
let over_ref = v(ramp_ref) - v(vref)
let over_dac = v(ramp_dac) - v(vref)

* releases: the reset switches' gate rising through half the supply
meas tran release_a when v(xramps.rst_b)=half rise=1
meas tran release_b when v(xramps.rst_b)=half rise=2

* each ramp from 0.05 to 0.35 V below the supply, and its crossing of vref
meas tran t1_ref_a when v(ramp_ref)=upper fall=1
meas tran t2_ref_a when v(ramp_ref)=lower fall=1
meas tran cross_ref_a when over_ref=0 fall=1
meas tran t1_dac_a when v(ramp_dac)=upper fall=1
meas tran t2_dac_a when v(ramp_dac)=lower fall=1
meas tran cross_dac_a when over_dac=0 fall=1
meas tran t1_ref_b when v(ramp_ref)=upper fall=2
meas tran t2_ref_b when v(ramp_ref)=lower fall=2
meas tran t1_dac_b when v(ramp_dac)=upper fall=2
meas tran t2_dac_b when v(ramp_dac)=lower fall=2
echo "iref_test = $&iref_test"
echo "idac_test = $&idac_test"
echo "extra_ref = $&extra_ref"
echo "extra_dac = $&extra_dac"
.endc
.end
