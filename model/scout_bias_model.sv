`timescale 1ns / 1ps

// The analog blocks of scout_bias as their equations, around the logic itself. Inside the model times
// are in seconds, currents in amperes and voltages in volts; the simulator's unit is 1 ns. Ramp
// crossings are solved when a ramp's current changes and scheduled as events, so nothing is stepped.
// An unknown control line gives an unknown comparator output and a NaN output current.
module scout_bias_model #(
    // a parameter file and a seed in place of the plusargs, for a bench that holds several chips
    parameter     PARAMS = "",
    parameter int SEED   = -1
) (
    input  real        vdd,
    input  real        vss,
    input  real        vref,
    input  real        iref,
    output real        iout,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       recal,
    output logic       done,
    output logic       fail,
    output logic [7:0] code
);

  // parameters
  // Built-in values are those of model/params_typ.txt, the model bench's typical corner; a chip's
  // simulation may give another corner's file with +scout_bias_params.
  real t_bias     = 1.8065138e-06;
  real i_unit     = 1.64171073e-08;
  real i_zero     = 6.359756e-13;
  real rnd_ratio  = 0.486321972;
  real out_ratio  = 0.999923884;
  real tau_out    = 7.53643216e-08;
  real ref_ratio  = 0.99991;
  real c_ref      = 2.05039228e-11;
  real c_dac      = 2.045112e-12;
  real i_leak_ref = 1.382e-08;
  real i_leak_dac = -2.208414e-11;
  real v_res_ref  = 0.00166785053;
  real v_res_dac  = 0.00108793513;
  real td0_ref    = 7.2120586e-09;
  real td0_dac    = 7.2120586e-09;
  real tdk_ref    = 0.00331290331;
  real tdk_dac    = 0.00331290331;
  real vos_ref    = 0.000246917912;
  real vos_dac    = 0.000246917912;
  real sigma_unit = 0.0465724096;
  real sigma_vos  = 8.8e-05;

  // a string case does not match in Icarus, hence the chain
  function automatic bit set_param(input string name, input real value);
    set_param = 1'b1;
    if      (name == "t_bias")     t_bias     = value;
    else if (name == "i_unit")     i_unit     = value;
    else if (name == "i_zero")     i_zero     = value;
    else if (name == "rnd_ratio")  rnd_ratio  = value;
    else if (name == "out_ratio")  out_ratio  = value;
    else if (name == "tau_out")    tau_out    = value;
    else if (name == "ref_ratio")  ref_ratio  = value;
    else if (name == "c_ref")      c_ref      = value;
    else if (name == "c_dac")      c_dac      = value;
    else if (name == "i_leak_ref") i_leak_ref = value;
    else if (name == "i_leak_dac") i_leak_dac = value;
    else if (name == "v_res_ref")  v_res_ref  = value;
    else if (name == "v_res_dac")  v_res_dac  = value;
    else if (name == "td0_ref")    td0_ref    = value;
    else if (name == "td0_dac")    td0_dac    = value;
    else if (name == "tdk_ref")    tdk_ref    = value;
    else if (name == "tdk_dac")    tdk_dac    = value;
    else if (name == "vos_ref")    vos_ref    = value;
    else if (name == "vos_dac")    vos_dac    = value;
    else if (name == "sigma_unit") sigma_unit = value;
    else if (name == "sigma_vos")  sigma_vos  = value;
    else set_param = 1'b0;
  endfunction

  // Icarus reads "\r" as a plain r, so the carriage return goes by its code
  function automatic bit is_space(input byte c);
    return c == " " || c == "\t" || c == "\n" || c == 8'd13;
  endfunction

  function automatic string trim(input string s);
    int first, last;
    first = 0;
    last  = s.len() - 1;
    while (first <= last && is_space(s[first])) first++;
    while (last >= first && is_space(s[last])) last--;
    if (first > last) return "";
    return s.substr(first, last);
  endfunction

  function automatic bit is_name(input string s);
    if (s.len() == 0) return 1'b0;
    for (int i = 0; i < s.len(); i++)
      if (!((s[i] >= "a" && s[i] <= "z") || (s[i] >= "0" && s[i] <= "9") || s[i] == "_")) return 1'b0;
    return 1'b1;
  endfunction

  // one "name = value" a line, SI units, # starts a comment; names left out keep their built-in value
  task automatic read_params(input string file);
    int    fd, line_no, hash, eq, got;
    string line, name, text, rest;
    real   value;
    fd = $fopen(file, "r");
    if (fd == 0) $fatal(1, "scout_bias_model: cannot open parameter file %s", file);
    line_no = 0;
    while ($fgets(line, fd) > 0) begin
      line_no++;
      hash = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "#") hash = i;
      if (hash == 0) line = "";
      else if (hash > 0) line = line.substr(0, hash - 1);
      line = trim(line);
      if (line.len() == 0) continue;
      eq = -1;
      for (int i = line.len() - 1; i >= 0; i--) if (line[i] == "=") eq = i;
      if (eq <= 0 || eq == line.len() - 1)
        $fatal(1, "scout_bias_model: %s line %0d not read: %s", file, line_no, line);
      name = trim(line.substr(0, eq - 1));
      text = trim(line.substr(eq + 1, line.len() - 1));
      got  = $sscanf(text, "%f%s", value, rest);
      if (!is_name(name) || got != 1 || value != value)
        $fatal(1, "scout_bias_model: %s line %0d not read: %s", file, line_no, line);
      if (!set_param(name, value))
        $fatal(1, "scout_bias_model: %s line %0d: unknown parameter %s", file, line_no, name);
    end
    $fclose(fd);
  endtask

  // cells and comparator offsets as drawn for this chip
  real i_seg[31];
  real i_bin[3];
  real i_rnd;
  real vos_ref_drawn, vos_dac_drawn;

  // mismatch draws in a fixed order: segments 0 to 30, binary cells 0 to 2, the rounding cell, then
  // the reference and dac comparators
  integer draw_state;
  function automatic real normal();
    return $dist_normal(draw_state, 0, 1000000) / 1.0e6;
  endfunction

  task automatic draw_cells(input bit mismatch);
    for (int i = 0; i < 31; i++)
      i_seg[i] = 8.0 * i_unit * (mismatch ? 1.0 + sigma_unit / $sqrt(8.0) * normal() : 1.0);
    for (int b = 0; b < 3; b++)
      i_bin[b] = (1 << b) * i_unit * (mismatch ? 1.0 + sigma_unit / $sqrt(1.0 * (1 << b)) * normal() : 1.0);
    // two units in series
    i_rnd = rnd_ratio * i_unit * (mismatch ? 1.0 + sigma_unit / $sqrt(2.0) * normal() : 1.0);
    vos_ref_drawn = vos_ref + (mismatch ? sigma_vos * normal() : 0.0);
    vos_dac_drawn = vos_dac + (mismatch ? sigma_vos * normal() : 0.0);
  endtask

  bit loaded = 1'b0;
  initial begin
    string file;
    int    seed;
    bit    mismatch;
    file = PARAMS;
    if (file.len() == 0 && !$value$plusargs("scout_bias_params=%s", file)) file = "";
    if (file.len() != 0) read_params(file);
    seed = SEED;
    mismatch = seed >= 0 || $value$plusargs("scout_bias_seed=%d", seed);
    draw_state = seed;
    draw_cells(mismatch);
    loaded = 1'b1;
  end

  // logic
  logic        pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, grnd;
  logic [30:0] seg, gseg;
  logic [2:0]  bin, gbin;
  logic        gnt_ref, gnt_dac, req_ref, req_dac;

  scout_bias_logic logic_core (.*);

  real nan;
  initial nan = 0.0 / 0.0;

  function automatic real now();
    return $realtime * 1.0e-9;
  endfunction

  // wake-ups at solved event times
  // Each wake-up is a delayed write of a new tag; a stale one only runs an update early, which
  // changes nothing, since every update works from the time alone.
  int tag_count = 0, tag = 0;
  task automatic wake_at(input real t);
    real wait_ns;
    wait_ns = $floor((t - now()) * 1.0e12 + 0.5) / 1.0e3;
    tag_count++;
    tag <= #(wait_ns > 0.0 ? wait_ns : 0.0) tag_count;
  endtask

  // event times kept on the 1 ps grid that the wake-ups fall on
  function automatic real on_grid(input real t);
    return $ceil(t * 1.0e12 - 1.0e-3) * 1.0e-12;
  endfunction

  function automatic bit reached(input real t);
    return t >= 0.0 && now() >= t - 0.5e-12;
  endfunction

  // bias generator
  // The array current rises first-order from pwr's rising edge and is within 1% at t_bias:
  // i(t) = i_final * (1 - exp(-(t - t_pwr) / tau_bias)), tau_bias = t_bias / ln(100). It is read at each
  // event, so a ramp keeps the current it had at its release. The boost's shape is left out.
  real t_pwr = -1.0;
  logic pwr_was = 1'b0;

  function automatic real bias_level();
    if (pwr === 1'b0) return 0.0;
    if (pwr !== 1'b1) return nan;
    if (t_pwr < 0.0) return 0.0;
    return 1.0 - $exp(-(now() - t_pwr) * $ln(100.0) / t_bias);
  endfunction

  // array
  // A cell sinks its current into the summing node when steered there with its gate on the line,
  // into the dump when steered away, and nothing with its gate off the line.
  function automatic real cell_current(input logic steer, input logic gate, input real i);
    if (steer === 1'b0 || gate === 1'b0) return 0.0;
    if (steer === 1'b1 && gate === 1'b1) return i;
    return nan;
  endfunction

  function automatic real summing_node();
    real bias, sum;
    bias = bias_level();
    if (bias == 0.0) return 0.0;
    sum = i_zero + cell_current(rnd, grnd, i_rnd);
    for (int i = 0; i < 31; i++) sum += cell_current(seg[i], gseg[i], i_seg[i]);
    for (int b = 0; b < 3; b++) sum += cell_current(bin[b], gbin[b], i_bin[b]);
    return bias * sum;
  endfunction

  // cascode B carries the summing node to ramp_dac while rampsel and cal; its gate is pulled
  // down once cal falls
  function automatic real into_ramp_dac(input real sum);
    if (rampsel === 1'b0 || cal === 1'b0) return 0.0;
    if (rampsel === 1'b1 && cal === 1'b1) return sum;
    return nan;
  endfunction

  // cascode A carries it to iout while outsel, at out_ratio taken at the corner's vout; the logic
  // never turns A and B on together
  function automatic real into_iout(input real sum);
    if (outsel === 1'b0) return 0.0;
    if (outsel === 1'b1) return out_ratio * sum;
    return nan;
  endfunction

  // reference cascode while ref_on; its gate, vcas, is taken as up, since ref_on rises only after
  // the boost, and off it the pin is parked
  function automatic real into_ramp_ref();
    if (ref_on === 1'b0) return 0.0;
    if (ref_on === 1'b1) return ref_ratio * iref;
    return nan;
  endfunction

  // ramps
  // Held at vdd - v_res while rst_ramp, then falling at (I + i_leak) / C, down to vss at most;
  // each stored as its voltage at t0 and its slope.
  real ref_v0, ref_t0 = 0.0, ref_slope = 0.0;
  real dac_v0, dac_t0 = 0.0, dac_slope = 0.0;
  initial begin
    ref_v0 = nan;
    dac_v0 = nan;
  end

  function automatic real ramp_at(input real v0, input real t0, input real slope, input real t);
    real v;
    v = v0 - slope * (t - t0);
    return v < vss ? vss : v;
  endfunction

  // comparators
  // The plate samples vref while samp and the first stage is auto-zeroed while az; az falls before
  // samp. After samp falls the comparator fires td0 + tdk / slope after its ramp crosses the sampled
  // vref + vos, and at once (td0) if the ramp is already below it. Its output is held low while samp
  // is high and while cal is low; released without an auto-zero it has no threshold and is unknown.
  // Its bias is taken as up whenever cal is high, since cal rises with pwr.
  logic ref_out = 1'b0, dac_out = 1'b0;
  bit   ref_zeroed = 1'b0, dac_zeroed = 1'b0;
  real  ref_threshold = 0.0, dac_threshold = 0.0;
  real  ref_due = -1.0, dac_due = -1.0;
  logic az_was = 1'b0, samp_was = 1'b0;

  task automatic compare(inout logic out, inout real due, input bit zeroed, input real threshold,
                         input real v, input real slope, input real td0, input real tdk);
    if (cal !== 1'b1 || samp !== 1'b0) begin
      out = (cal === 1'b0 || samp === 1'b1) ? 1'b0 : 1'bx;
      due = -1.0;
      return;
    end
    if (!zeroed || v != v || slope != slope || threshold != threshold) begin
      out = 1'bx;
      due = -1.0;
      return;
    end
    if (out === 1'bx) out = 1'b0;
    if (reached(due)) begin
      out = 1'b1;
      due = -1.0;
    end
    if (out === 1'b1) begin
      // a ramp reset above the threshold takes the output back down
      if (v > threshold) out = 1'b0;
      return;
    end
    // already crossed: keep the delay that is running
    if (v <= threshold) begin
      if (due < 0.0) begin
        due = on_grid(now() + td0);
        wake_at(due);
      end
      return;
    end
    if (slope > 0.0) begin
      due = on_grid(now() + (v - threshold) / slope + td0 + tdk / slope);
      wake_at(due);
    end else due = -1.0;
  endtask

  task automatic comparator_phases(inout bit zeroed, inout real threshold, input real vos);
    if (cal !== 1'b1) zeroed = 1'b0;
    else if (az === 1'b1 && az_was !== 1'b1) zeroed = 1'b0;
    else if (az === 1'b0 && az_was === 1'b1) zeroed = samp === 1'b1;
    else if (az !== 1'b0 && az !== 1'b1) zeroed = 1'b0;
    if (samp === 1'b0 && samp_was === 1'b1) threshold = vref + vos;
    else if (samp !== 1'b0 && samp !== 1'b1) threshold = nan;
  endtask

  // output
  // Every change of the output's current settles first-order with tau_out, as the hand-over does; an
  // output that was unknown settles from zero.
  real out_target = 0.0, out_start = 0.0, out_t0 = 0.0;

  function automatic real output_at(input real t);
    if (out_target != out_target) return nan;
    return out_target + (out_start - out_target) * $exp(-(t - out_t0) / tau_out);
  endfunction

  task automatic set_output(input real target);
    real start;
    if (target == out_target || (target != target && out_target != out_target)) return;
    start = output_at(now());
    out_start  = start == start ? start : 0.0;
    out_t0     = now();
    out_target = target;
  endtask

  // every event
  task automatic update();
    real t, sum, i_ref, i_dac, v_ref, v_dac;
    if (!loaded) return;
    t = now();

    if (pwr === 1'b1 && pwr_was !== 1'b1) t_pwr = t;
    else if (pwr !== 1'b1) t_pwr = -1.0;
    pwr_was = pwr;

    sum   = summing_node();
    i_ref = into_ramp_ref();
    i_dac = into_ramp_dac(sum);

    v_ref = ramp_at(ref_v0, ref_t0, ref_slope, t);
    v_dac = ramp_at(dac_v0, dac_t0, dac_slope, t);
    if (rst_ramp === 1'b1) begin
      v_ref = vdd - v_res_ref;
      v_dac = vdd - v_res_dac;
      ref_slope = 0.0;
      dac_slope = 0.0;
    end else if (rst_ramp === 1'b0) begin
      ref_slope = (i_ref + i_leak_ref) / c_ref;
      dac_slope = (i_dac + i_leak_dac) / c_dac;
    end else begin
      v_ref = nan;
      v_dac = nan;
    end
    ref_v0 = v_ref;
    dac_v0 = v_dac;
    ref_t0 = t;
    dac_t0 = t;

    comparator_phases(ref_zeroed, ref_threshold, vos_ref_drawn);
    comparator_phases(dac_zeroed, dac_threshold, vos_dac_drawn);
    {az_was, samp_was} = {az, samp};
    compare(ref_out, ref_due, ref_zeroed, ref_threshold, v_ref, ref_slope, td0_ref, tdk_ref);
    compare(dac_out, dac_due, dac_zeroed, dac_threshold, v_dac, dac_slope, td0_dac, tdk_dac);
    req_ref = ref_out;
    req_dac = dac_out;

    set_output(into_iout(sum));
    iout = output_at(t);
  endtask

  initial begin
    {req_ref, req_dac} = 2'b00;
    iout = 0.0;
    wait (loaded);
    update();
  end

  always @(pwr or cal or ref_on or rst_ramp or az or samp or rampsel or outsel or rnd or grnd or seg or gseg
           or bin or gbin or vdd or vss or vref or iref or tag)
    update();

  // the output seen at the pin, refreshed at each clock edge and at done
  always @(clk or done) if (loaded) iout = output_at(now());

  // arbiter
  // Grants the first of the two requests and never both; a grant lasts while its request does, and
  // the other request, if still high, is granted then. A tie in one time step goes to whichever the
  // simulator sees first, as the mutex resolves either way. An unknown request leaves both unknown.
  initial {gnt_ref, gnt_dac} = 2'b00;
  always @(req_ref or req_dac) begin
    if ((req_ref !== 1'b0 && req_ref !== 1'b1) || (req_dac !== 1'b0 && req_dac !== 1'b1))
      {gnt_ref, gnt_dac} = 2'bxx;
    else begin
      if (gnt_ref !== 1'b1 && gnt_dac !== 1'b1) {gnt_ref, gnt_dac} = 2'b00;
      if (gnt_ref === 1'b1 && !req_ref) gnt_ref = 1'b0;
      if (gnt_dac === 1'b1 && !req_dac) gnt_dac = 1'b0;
      if (!gnt_ref && !gnt_dac) begin
        if (req_ref) gnt_ref = 1'b1;
        else if (req_dac) gnt_dac = 1'b1;
      end
    end
  end

endmodule
