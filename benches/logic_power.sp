logic_power: the logic's gate-level netlists alone, header included, clock running after done
.include build/logic/scout_bias_logic_gates.spice
.include cells/seq_header.spice
* reset, enable, grants and reference comparator, and stop_time; the power bench writes its own
.include logic_stimulus.inc
.options method=gear reltol=1e-4

* supply up from the start: rst_n holds every flop until the stimulus lets it go, so the operating
* point is defined; from a supply ramp the solver stopped at the fast corner
Vdd vdd_src 0 {vdd}
Vsupply vdd_src vdd 0
Vload vload 0 {vdd}

* clock and inputs through 200 Ohm, 1 ns edges
Vclk clk_src 0 pulse(0 {vdd} 25n 1n 1n 24n 50n)
Rclk clk_src clk 200
Rrst_n rst_n_src rst_n 200
Ren en_src en 200
Rrecal recal_src recal 200
Rgnt_ref gnt_ref_src gnt_ref 200
Rgnt_dac gnt_dac_src gnt_dac 200
Rreq_ref req_ref_src req_ref 200
* pins and their wires; an input with one small gate behind 200 Ohm stalled the solver at every event
Cclk clk 0 10f
Crst_n rst_n 0 10f
Cen en 0 10f
Crecal recal 0 10f
Cgnt_ref gnt_ref 0 10f
Cgnt_dac gnt_dac 0 10f
Creq_ref req_ref 0 10f

Xlogic vdd 0 clk rst_n en recal gnt_ref gnt_dac req_ref pwr boost cal ref_on rst_ramp az samp
+ rampsel outsel rnd done fail seg_0 seg_1 seg_2 seg_3 seg_4 seg_5 seg_6 seg_7 seg_8 seg_9 seg_10
+ seg_11 seg_12 seg_13 seg_14 seg_15 seg_16 seg_17 seg_18 seg_19 seg_20 seg_21 seg_22 seg_23 seg_24
+ seg_25 seg_26 seg_27 seg_28 seg_29 seg_30 bin_0 bin_1 bin_2 gseg_0 gseg_1 gseg_2 gseg_3 gseg_4
+ gseg_5 gseg_6 gseg_7 gseg_8 gseg_9 gseg_10 gseg_11 gseg_12 gseg_13 gseg_14 gseg_15 gseg_16 gseg_17
+ gseg_18 gseg_19 gseg_20 gseg_21 gseg_22 gseg_23 gseg_24 gseg_25 gseg_26 gseg_27 gseg_28 gseg_29
+ gseg_30 gbin_0 gbin_1 gbin_2 grnd code_0 code_1 code_2 code_3 code_4 code_5 code_6 code_7
+ scout_bias_logic_gates

* each line loaded by the gates that it drives in the analog cells, on their own supply
.subckt line_load line vload wn=0.15u wp=0.3u
XMn 0 line 0 0 sg13_lv_nmos w={wn} l=0.13u
XMp vload line vload vload sg13_lv_pmos w={wp} l=0.13u
.ends line_load
Xload_pwr pwr vload line_load wn=2.3u wp=0.9u  ; bias generator and array control inverters, XM15, XM36
Xload_boost boost vload line_load wn=6.95u wp=0.6u  ; bias generator inverter, XM19, XM21, XM33, XM39; boost diode switch
Xload_cal cal vload line_load wn=5.6u wp=3u  ; bias generator, array control and both comparators
Xload_ref_on ref_on vload line_load wn=1u wp=1u  ; ramps park and reference cascode switches
Xload_rst_ramp rst_ramp vload line_load wn=2u wp=4u  ; ramps reset driver
Xload_az az vload line_load wn=4.8u wp=0.6u  ; both comparators' auto-zero switches, nine dummies on ramp_ref
Xload_samp samp vload line_load wn=1.5u wp=3.5u  ; both comparators' plate switches and hold delay, ramp dummy drivers
Xload_rampsel rampsel vload line_load wn=0.65u wp=0.3u  ; cascode b select
Xload_outsel outsel vload line_load wn=0.65u wp=0.3u  ; cascode a select
Xload_rnd rnd vload line_load wn=0.65u wp=0.3u  ; rounding cell driver and steering switch
XCload_pwr pwr 0 cap_cmim w=10u l=10u  ; start-up kick capacitor
XMload_samp vload samp vload vload sg13_lv_pmos w=0.15u l=4u m=2  ; the comparators' hold delay
Cw_rst_ramp rst_ramp 0 20f
Cw_az az 0 20f
Cw_samp samp 0 20f
* each array cell's steering and gate switch drivers
Xload_seg_0 seg_0 vload line_load wn=0.65u wp=0.3u
Xload_seg_1 seg_1 vload line_load wn=0.65u wp=0.3u
Xload_seg_2 seg_2 vload line_load wn=0.65u wp=0.3u
Xload_seg_3 seg_3 vload line_load wn=0.65u wp=0.3u
Xload_seg_4 seg_4 vload line_load wn=0.65u wp=0.3u
Xload_seg_5 seg_5 vload line_load wn=0.65u wp=0.3u
Xload_seg_6 seg_6 vload line_load wn=0.65u wp=0.3u
Xload_seg_7 seg_7 vload line_load wn=0.65u wp=0.3u
Xload_seg_8 seg_8 vload line_load wn=0.65u wp=0.3u
Xload_seg_9 seg_9 vload line_load wn=0.65u wp=0.3u
Xload_seg_10 seg_10 vload line_load wn=0.65u wp=0.3u
Xload_seg_11 seg_11 vload line_load wn=0.65u wp=0.3u
Xload_seg_12 seg_12 vload line_load wn=0.65u wp=0.3u
Xload_seg_13 seg_13 vload line_load wn=0.65u wp=0.3u
Xload_seg_14 seg_14 vload line_load wn=0.65u wp=0.3u
Xload_seg_15 seg_15 vload line_load wn=0.65u wp=0.3u
Xload_seg_16 seg_16 vload line_load wn=0.65u wp=0.3u
Xload_seg_17 seg_17 vload line_load wn=0.65u wp=0.3u
Xload_seg_18 seg_18 vload line_load wn=0.65u wp=0.3u
Xload_seg_19 seg_19 vload line_load wn=0.65u wp=0.3u
Xload_seg_20 seg_20 vload line_load wn=0.65u wp=0.3u
Xload_seg_21 seg_21 vload line_load wn=0.65u wp=0.3u
Xload_seg_22 seg_22 vload line_load wn=0.65u wp=0.3u
Xload_seg_23 seg_23 vload line_load wn=0.65u wp=0.3u
Xload_seg_24 seg_24 vload line_load wn=0.65u wp=0.3u
Xload_seg_25 seg_25 vload line_load wn=0.65u wp=0.3u
Xload_seg_26 seg_26 vload line_load wn=0.65u wp=0.3u
Xload_seg_27 seg_27 vload line_load wn=0.65u wp=0.3u
Xload_seg_28 seg_28 vload line_load wn=0.65u wp=0.3u
Xload_seg_29 seg_29 vload line_load wn=0.65u wp=0.3u
Xload_seg_30 seg_30 vload line_load wn=0.65u wp=0.3u
Xload_bin_0 bin_0 vload line_load wn=0.65u wp=0.3u
Xload_bin_1 bin_1 vload line_load wn=0.65u wp=0.3u
Xload_bin_2 bin_2 vload line_load wn=0.65u wp=0.3u
Xload_gseg_0 gseg_0 vload line_load wn=0.75u wp=0.3u
Xload_gseg_1 gseg_1 vload line_load wn=0.75u wp=0.3u
Xload_gseg_2 gseg_2 vload line_load wn=0.75u wp=0.3u
Xload_gseg_3 gseg_3 vload line_load wn=0.75u wp=0.3u
Xload_gseg_4 gseg_4 vload line_load wn=0.75u wp=0.3u
Xload_gseg_5 gseg_5 vload line_load wn=0.75u wp=0.3u
Xload_gseg_6 gseg_6 vload line_load wn=0.75u wp=0.3u
Xload_gseg_7 gseg_7 vload line_load wn=0.75u wp=0.3u
Xload_gseg_8 gseg_8 vload line_load wn=0.75u wp=0.3u
Xload_gseg_9 gseg_9 vload line_load wn=0.75u wp=0.3u
Xload_gseg_10 gseg_10 vload line_load wn=0.75u wp=0.3u
Xload_gseg_11 gseg_11 vload line_load wn=0.75u wp=0.3u
Xload_gseg_12 gseg_12 vload line_load wn=0.75u wp=0.3u
Xload_gseg_13 gseg_13 vload line_load wn=0.75u wp=0.3u
Xload_gseg_14 gseg_14 vload line_load wn=0.75u wp=0.3u
Xload_gseg_15 gseg_15 vload line_load wn=0.75u wp=0.3u
Xload_gseg_16 gseg_16 vload line_load wn=0.75u wp=0.3u
Xload_gseg_17 gseg_17 vload line_load wn=0.75u wp=0.3u
Xload_gseg_18 gseg_18 vload line_load wn=0.75u wp=0.3u
Xload_gseg_19 gseg_19 vload line_load wn=0.75u wp=0.3u
Xload_gseg_20 gseg_20 vload line_load wn=0.75u wp=0.3u
Xload_gseg_21 gseg_21 vload line_load wn=0.75u wp=0.3u
Xload_gseg_22 gseg_22 vload line_load wn=0.75u wp=0.3u
Xload_gseg_23 gseg_23 vload line_load wn=0.75u wp=0.3u
Xload_gseg_24 gseg_24 vload line_load wn=0.75u wp=0.3u
Xload_gseg_25 gseg_25 vload line_load wn=0.75u wp=0.3u
Xload_gseg_26 gseg_26 vload line_load wn=0.75u wp=0.3u
Xload_gseg_27 gseg_27 vload line_load wn=0.75u wp=0.3u
Xload_gseg_28 gseg_28 vload line_load wn=0.75u wp=0.3u
Xload_gseg_29 gseg_29 vload line_load wn=0.75u wp=0.3u
Xload_gseg_30 gseg_30 vload line_load wn=0.75u wp=0.3u
Xload_gbin_0 gbin_0 vload line_load wn=0.75u wp=0.3u
Xload_gbin_1 gbin_1 vload line_load wn=0.75u wp=0.3u
Xload_gbin_2 gbin_2 vload line_load wn=0.75u wp=0.3u
Xload_grnd grnd vload line_load wn=0.75u wp=0.3u
* pins, a gate each
Xload_done done vload line_load
Xload_fail fail vload line_load
Xload_code_0 code_0 vload line_load
Xload_code_1 code_1 vload line_load
Xload_code_2 code_2 vload line_load
Xload_code_3 code_3 vload line_load
Xload_code_4 code_4 vload line_load
Xload_code_5 code_5 vload line_load
Xload_code_6 code_6 vload line_load
Xload_code_7 code_7 vload line_load

* calibration from en to done; hold in the last microsecond, at least 0.5 us after done
.csparam stop={stop_time}
.csparam half={vdd/2}
.control
save i(vsupply) v(en) v(done) v(fail) v(xlogic.vdd_seq) v(code_0) v(code_1) v(code_2) v(code_3)
+ v(code_4) v(code_5) v(code_6) v(code_7)
tran 10n $&stop
meas tran t_en when v(en)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let hold_from = t_done + 0.5u
if hold_from lt stop - 1u
  let hold_from = stop - 1u
end
meas tran i_cal avg i(vsupply) from=$&t_en to=$&t_done
meas tran i_hold avg i(vsupply) from=$&hold_from to=$&stop
meas tran seq_supply_min min v(xlogic.vdd_seq) from=$&t_en to=$&t_done
meas tran seq_supply_hold find v(xlogic.vdd_seq) at=$&stop
meas tran fail_volts find v(fail) at=$&stop
meas tran code_volts_0 find v(code_0) at=$&stop
meas tran code_volts_1 find v(code_1) at=$&stop
meas tran code_volts_2 find v(code_2) at=$&stop
meas tran code_volts_3 find v(code_3) at=$&stop
meas tran code_volts_4 find v(code_4) at=$&stop
meas tran code_volts_5 find v(code_5) at=$&stop
meas tran code_volts_6 find v(code_6) at=$&stop
meas tran code_volts_7 find v(code_7) at=$&stop
let code = 0
if code_volts_0 gt half
  let code = code + 1
end
if code_volts_1 gt half
  let code = code + 2
end
if code_volts_2 gt half
  let code = code + 4
end
if code_volts_3 gt half
  let code = code + 8
end
if code_volts_4 gt half
  let code = code + 16
end
if code_volts_5 gt half
  let code = code + 32
end
if code_volts_6 gt half
  let code = code + 64
end
if code_volts_7 gt half
  let code = code + 128
end
let hold_window = stop - hold_from
print code hold_window
.endc
.end
