array_stability: loop gain of the array's output regulation, broken at booster_out
.include cells/bias_gen.spice
.include cells/dac_array.spice
.include cells/dac_control.spice
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}
vpwr pwr_source 0 {vdd}
rpwr pwr_source pwr 200
vboost boost_source 0 0
rboost boost_source boost 200

* output select and code lines, set per case in the control block; seg_0 to seg_7 make code 64,
* the other segments and the binary bits add up to 255
.csparam supply={vdd}
voutsel outsel_source 0 {vdd}
routsel outsel_source outsel 200
rrnd outsel_source rnd 200  ; rnd is high with outsel in hold
vcal cal_source 0 0
rcal cal_source cal 200
rrampsel cal_source rampsel 200  ; cascode b with cal, as while calibrating
vcode_low code_low_source 0 {vdd}
rcode_low code_low_source code_low 200
vcode_high code_high_source 0 0
rcode_high code_high_source code_high 200
* every cell on the gate line while calibrating, only the selected ones in hold
vgate_high gate_high_source 0 0
rgate_high gate_high_source gate_high 200

* bias generator closed on itself
xbias vdd 0 pwr boost cal vgate vcas icmp_a icmp_b bias_loop bias_loop bias_gen
xmla icmp_a icmp_a 0 0 sg13_lv_nmos w=2u l=2u
xmlb icmp_b icmp_b 0 0 sg13_lv_nmos w=2u l=2u

* the two ports that the level above joins, opened by a 0 V source and a current injection
xarray vdd 0 vgate sum iout ramp_dac gate_a gate_b gate_d dump boost pwr_b code_low xseg_b_0 code_low
+ xseg_b_1 code_low xseg_b_2 code_low xseg_b_3 code_low xseg_b_4 code_low xseg_b_5 code_low
+ xseg_b_6 code_low xseg_b_7 code_high xseg_b_8 code_high xseg_b_9 code_high xseg_b_10 code_high
+ xseg_b_11 code_high xseg_b_12 code_high xseg_b_13 code_high xseg_b_14 code_high xseg_b_15
+ code_high xseg_b_16 code_high xseg_b_17 code_high xseg_b_18 code_high xseg_b_19 code_high
+ xseg_b_20 code_high xseg_b_21 code_high xseg_b_22 code_high xseg_b_23 code_high xseg_b_24
+ code_high xseg_b_25 code_high xseg_b_26 code_high xseg_b_27 code_high xseg_b_28 code_high
+ xseg_b_29 code_high xseg_b_30 code_high xbin_b_0 code_high xbin_b_1 code_high xbin_b_2 rnd xrnd_b
+ code_low xgseg_b_0 code_low xgseg_b_1 code_low xgseg_b_2 code_low xgseg_b_3 code_low xgseg_b_4
+ code_low xgseg_b_5 code_low xgseg_b_6 code_low xgseg_b_7 gate_high xgseg_b_8 gate_high xgseg_b_9
+ gate_high xgseg_b_10 gate_high xgseg_b_11 gate_high xgseg_b_12 gate_high xgseg_b_13 gate_high
+ xgseg_b_14 gate_high xgseg_b_15 gate_high xgseg_b_16 gate_high xgseg_b_17 gate_high xgseg_b_18
+ gate_high xgseg_b_19 gate_high xgseg_b_20 gate_high xgseg_b_21 gate_high xgseg_b_22 gate_high
+ xgseg_b_23 gate_high xgseg_b_24 gate_high xgseg_b_25 gate_high xgseg_b_26 gate_high xgseg_b_27
+ gate_high xgseg_b_28 gate_high xgseg_b_29 gate_high xgseg_b_30 gate_high xgbin_b_0 gate_high
+ xgbin_b_1 gate_high xgbin_b_2 rnd xgrnd_b dac_array
xcontrol vdd 0 vgate vcas sum pwr pwr_b outsel rampsel cal gate_a gate_b gate_d dump booster_out
+ cascode_drive code_low xseg_b_0 code_low xseg_b_1 code_low xseg_b_2 code_low xseg_b_3 code_low
+ xseg_b_4 code_low xseg_b_5 code_low xseg_b_6 code_low xseg_b_7 code_high xseg_b_8 code_high
+ xseg_b_9 code_high xseg_b_10 code_high xseg_b_11 code_high xseg_b_12 code_high xseg_b_13
+ code_high xseg_b_14 code_high xseg_b_15 code_high xseg_b_16 code_high xseg_b_17 code_high
+ xseg_b_18 code_high xseg_b_19 code_high xseg_b_20 code_high xseg_b_21 code_high xseg_b_22
+ code_high xseg_b_23 code_high xseg_b_24 code_high xseg_b_25 code_high xseg_b_26 code_high
+ xseg_b_27 code_high xseg_b_28 code_high xseg_b_29 code_high xseg_b_30 code_high xbin_b_0
+ code_high xbin_b_1 code_high xbin_b_2 rnd xrnd_b code_low xgseg_b_0 code_low xgseg_b_1 code_low
+ xgseg_b_2 code_low xgseg_b_3 code_low xgseg_b_4 code_low xgseg_b_5 code_low xgseg_b_6 code_low
+ xgseg_b_7 gate_high xgseg_b_8 gate_high xgseg_b_9 gate_high xgseg_b_10 gate_high xgseg_b_11
+ gate_high xgseg_b_12 gate_high xgseg_b_13 gate_high xgseg_b_14 gate_high xgseg_b_15 gate_high
+ xgseg_b_16 gate_high xgseg_b_17 gate_high xgseg_b_18 gate_high xgseg_b_19 gate_high xgseg_b_20
+ gate_high xgseg_b_21 gate_high xgseg_b_22 gate_high xgseg_b_23 gate_high xgseg_b_24 gate_high
+ xgseg_b_25 gate_high xgseg_b_26 gate_high xgseg_b_27 gate_high xgseg_b_28 gate_high xgseg_b_29
+ gate_high xgseg_b_30 gate_high xgbin_b_0 gate_high xgbin_b_1 gate_high xgbin_b_2 rnd xgrnd_b dac_control
vbreak cascode_drive booster_out dc 0 ac 1
iinject 0 cascode_drive dc 0 ac 0

* output held at vout through 1 kOhm and 1 pF
vout_source out_source 0 {vout}
rout out_source iout 1k
xout_load iout 0 cap_cmim w=25.8u l=25.8u

* ramp_dac held 0.2 V below the supply; its 2 pF stays on the node
vramp_source ramp_source 0 {vdd-0.2}
rramp ramp_source ramp_dac 1k
xramp_load ramp_dac 0 cap_cmim w=36.5u l=36.5u

* wire loads as in scout_bias
cw_vcas vcas 0 30f
cw_sum sum 0 5f
cw_ramp_dac ramp_dac 0 10f
cw_loop cascode_drive 0 5f

* the zero-current state is a valid operating point too; these starting guesses follow the locked
* corners by supply (corner_index is -1 at slow, 1 at fast), since Newton fails from a typical
* guess at slow and the fallback costs 15 s an operating point
.param corner_index={(vdd-1.2)/0.12}
.nodeset v(bias_loop)={0.827+0.193*corner_index} v(xbias.amp_mirror)={0.827+0.193*corner_index}
.nodeset v(xbias.core_x)={0.478-0.151*corner_index} v(xbias.core_y)={0.478-0.151*corner_index}
.nodeset v(xbias.core_x_low)={0.231-0.07*corner_index} v(xbias.core_y_low)={0.231-0.07*corner_index}
.nodeset v(xbias.tail)={0.308-0.045*corner_index} v(xbias.start)=0
.nodeset v(vgate)={0.199-0.07*corner_index} v(vcas)={0.558-0.102*corner_index}
.nodeset v(xcontrol.reg_ref)={0.766+0.175*corner_index} v(sum)={0.228-0.072*corner_index}
.nodeset v(booster_out)={0.528-0.173*corner_index} v(cascode_drive)={0.528-0.173*corner_index}

.control
option num_threads=1
set wr_singlescale
set wr_vecnames
save v(booster_out) v(cascode_drive) i(vbreak) v(sum) i(vout_source) i(vramp_source)

* cases: cascode A (outsel) or B (cal), code 64 or 255
set cases = ( a64 a255 b64 b255 )
let case_outsel = vector(4) lt 2
let case_cal = vector(4) ge 2
let case_high = vector(4) - 2*floor(vector(4)/2)
let n = 0
foreach name $cases
  setplot const
  let outsel_value = supply*case_outsel[n]
  let cal_value = supply*case_cal[n]
  let high_value = supply*case_high[n]
  alter voutsel dc = $&outsel_value
  alter vcal dc = $&cal_value
  alter vcode_high dc = $&high_value
  let gate_value = supply*(case_high[n] + case_cal[n] - case_high[n]*case_cal[n])
  alter vgate_high dc = $&gate_value
  alter @vbreak[acmag]=1
  alter @iinject[acmag]=0
  op
  let sum_op = v(sum)
  let drive_op = v(booster_out)
  let out_current = -(i(vout_source) + i(vramp_source))
  echo "sum_op_$name = $&sum_op"
  echo "drive_op_$name = $&drive_op"
  echo "out_current_$name = $&out_current"

  * voltage injection, then current injection (Middlebrook's double injection)
  ac dec 40 100 1g
  set voltage_plot = $curplot
  alter @vbreak[acmag]=0
  alter @iinject[acmag]=1
  ac dec 40 100 1g

  * both injections' responses, complex, for the loop gain
  let booster_v = {$voltage_plot}.v(booster_out)
  let drive_v = {$voltage_plot}.v(cascode_drive)
  wrdata array_loop_{$name}.txt booster_v drive_v i(vbreak)
  destroy $voltage_plot
  destroy $curplot
  let n = n + 1
end
.endc
.end
