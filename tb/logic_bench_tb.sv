`timescale 1ns / 1ps

// The logic's own bench: one chip of the real-number model a case, every case run through its own
// sequence at the same time. The code that a search must reach comes from the model's parameters
// by the bench's own arithmetic, a comparison of the two ramps' firing times for each trial bit.
module logic_bench_tb;

  localparam int  Cases  = 34;
  localparam real Period = 50.0;  // ns
  localparam real Never  = 1.0;   // s

  // the sequence as the design notes give it: a grant counts within 16 cycles of the release, and a
  // reference comparator that fires within 4 cycles fails the search
  localparam real TimeoutEdge = 16 * Period * 1.0e-9;
  localparam real EarlyEdge   = 4 * Period * 1.0e-9;
  // A decision whose two times lie this close may go either way: the model's events fall on the
  // simulator's 1 ps grid.
  localparam real Window = 2.0e-12;

  // a wake-up takes the 40-cycle power-up, a search at least 150 cycles
  localparam real SearchAtLeast = 5000.0;  // ns

  logic clk = 1'b0;
  initial begin
    #25.5 clk = 1'b1;
    forever #25 clk = ~clk;
  end

  int failures [1:Cases];
  bit finished [1:Cases];
  initial for (int n = 1; n <= Cases; n++) {failures[n], finished[n]} = '0;

  // mismatch seeds and parameter files of the cases
  function automatic int case_seed(input int n);
    if (n >= 6 && n <= 13) return n - 5;
    if (n == 18) return 9;
    return -1;
  endfunction

  function automatic [8*48-1:0] case_params(input int n);
    case (n)
      14:      case_params = "tb/logic_params/comparator_slow.txt";
      15, 18:  case_params = "tb/logic_params/reference_path_slow.txt";
      16:      case_params = "tb/logic_params/dac_path_slow.txt";
      17:      case_params = "tb/logic_params/ramp_errors.txt";
      33:      case_params = "tb/logic_params/dac_ramp_large.txt";
      34:      case_params = "tb/logic_params/unit_large.txt";
      default: case_params = "";
    endcase
  endfunction

  for (genvar k = 1; k <= Cases; k++) begin : chip
    real        vdd = 1.2, vss = 0.0, vref = 0.8, iref = 20.0e-6, iout;
    logic       rst_n = 1'b0, en = 1'b0, recal = 1'b0;
    logic       done, fail;
    logic [7:0] code;

    scout_bias_model #(.PARAMS(case_params(k)), .SEED(case_seed(k))) dut (
        .vdd(vdd), .vss(vss), .vref(vref), .iref(iref), .iout(iout), .clk(clk), .rst_n(rst_n), .en(en),
        .recal(recal), .done(done), .fail(fail), .code(code));

    task automatic check(input bit ok, input string what);
      if (!ok) begin
        failures[k]++;
        $display("FAIL case %0d: %s", k, what);
      end
    endtask

    // expected search
    // A ramp's comparator fires td0 + tdk / slope after the ramp falls from vdd - v_res to vref + vos;
    // one already below that fires td0 after samp falls, a cycle before the release.
    function automatic real fire_time(input real c, input real i, input real v_res, input real vos,
                                      input real td0, input real tdk);
      real swing, slope;
      swing = vdd - v_res - (vref + vos);
      if (swing <= 0.0) return td0 - Period * 1.0e-9;
      slope = i / c;
      if (slope <= 0.0) return Never;
      return swing / slope + td0 + tdk / slope;
    endfunction

    // thermometer segments from segment 0, binary cells, nothing else while searching
    function automatic real dac_current(input int trial);
      real sum;
      sum = dut.i_zero;
      for (int i = 0; i < (trial >> 3); i++) sum += dut.i_seg[i];
      for (int b = 0; b < 3; b++) if (trial[b]) sum += dut.i_bin[b];
      return sum;
    endfunction

    function automatic real ref_fire();
      return fire_time(dut.c_ref, dut.ref_ratio * iref + dut.i_leak_ref, dut.v_res_ref, dut.vos_ref_drawn,
                       dut.td0_ref, dut.tdk_ref);
    endfunction

    // stimulus that puts the reference comparator at a given time after the release, whatever the
    // chip's parameters
    function automatic real iref_firing_at(input real t);
      real swing;
      swing = vdd - dut.v_res_ref - (vref + dut.vos_ref_drawn);
      return (dut.c_ref * (swing + dut.tdk_ref) / (t - dut.td0_ref) - dut.i_leak_ref) / dut.ref_ratio;
    endfunction

    function automatic real vref_firing_at(input real t);
      real slope;
      slope = (dut.ref_ratio * iref + dut.i_leak_ref) / dut.c_ref;
      return vdd - dut.v_res_ref - dut.vos_ref_drawn - ((t - dut.td0_ref) * slope - dut.tdk_ref);
    endfunction

    // a share of the array current, as the bias has risen by then
    function automatic real dac_fire(input int trial, input real share);
      return fire_time(dut.c_dac, share * dac_current(trial) + dut.i_leak_dac, dut.v_res_dac, dut.vos_dac_drawn,
                       dut.td0_dac, dut.tdk_dac);
    endfunction

    // The bias rises first-order from pwr and is within 1% at t_bias. Step s (0 for the first) is
    // released at least 44 + 6 s cycles after pwr rises, so the array has at least this share of its
    // current then; the expected search takes both that and the full current.
    function automatic real least_share(input int step);
      return 1.0 - $exp(-(44 + 6 * step) * Period * 1.0e-9 * $ln(100.0) / dut.t_bias);
    endfunction

    // each search path's code and whether it has failed; a close decision takes both ways
    bit may_pass [0:255];
    bit may_fail;
    bit live [0:1][0:255];
    bit next [0:1][0:255];

    task automatic expect_search();
      real tr, td, td_late, first, first_late;
      int  trial, kept, early_lo, early_hi, late_lo, late_hi, keep_lo, keep_hi;
      for (int f = 0; f < 2; f++) for (int p = 0; p < 256; p++) live[f][p] = 1'b0;
      live[0][0] = 1'b1;
      tr = ref_fire();
      for (int b = 7; b >= 0; b--) begin
        for (int f = 0; f < 2; f++) for (int p = 0; p < 256; p++) next[f][p] = 1'b0;
        for (int f = 0; f < 2; f++) for (int p = 0; p < 256; p++) if (live[f][p]) begin
          trial = p | (1 << b);
          td      = dac_fire(trial, 1.0);
          td_late = dac_fire(trial, least_share(7 - b));
          first      = tr < td ? tr : td;
          first_late = tr < td_late ? tr : td_late;
          early_lo = tr < EarlyEdge - Window;
          early_hi = tr < EarlyEdge + Window;
          late_lo  = first > TimeoutEdge + Window;
          late_hi  = first_late > TimeoutEdge - Window;
          keep_lo  = tr < td - Window;
          keep_hi  = tr < td_late + Window;
          for (int early = early_lo; early <= early_hi; early++)
            for (int late = late_lo; late <= late_hi; late++)
              for (int keep = keep_lo; keep <= keep_hi; keep++) begin
                // a timeout clears the trial bit
                kept = keep && !late ? trial : p;
                next[f || early || late][kept] = 1'b1;
              end
        end
        for (int f = 0; f < 2; f++) for (int p = 0; p < 256; p++) live[f][p] = next[f][p];
      end
      may_fail = 1'b0;
      for (int p = 0; p < 256; p++) begin
        may_pass[p] = live[0][p] && p != 0 && p != 255;
        if (live[1][p] || (live[0][p] && (p == 0 || p == 255))) may_fail = 1'b1;
      end
    endtask

    function automatic bit can_pass();
      for (int p = 0; p < 256; p++) if (may_pass[p]) return 1'b1;
      return 1'b0;
    endfunction

    function automatic string codes();
      string s;
      s = "";
      for (int p = 0; p < 256; p++) if (may_pass[p]) s = {s, $sformatf(" %0d", p)};
      if (may_fail) s = {s, " fail"};
      return s;
    endfunction

    // output at done: the code's cells and the rounding cell through cascode A
    function automatic real output_current(input int c);
      return dut.out_ratio * (dac_current(c) + dut.i_rnd);
    endfunction

    // stimulus
    // Inputs change 13 ns after a clock edge, away from the logic's sampling edges.
    task automatic at_cycle_offset();
      @(posedge clk);
      #13;
    endtask

    realtime t_done;
    task automatic wait_done(input realtime limit, output bit seen);
      realtime t_limit;
      t_limit = $realtime + limit;
      seen = 1'b0;
      while (!seen && $realtime < t_limit) begin
        @(posedge done or posedge clk);
        seen = done === 1'b1;
      end
      t_done = $realtime;
      // the model's output once its update at that edge is in
      #0.001;
    endtask

    // one search from the last en or recal, checked against the expected end
    task automatic check_search(input string name, input realtime t_start, input bit expect_fail,
                                input realtime time_limit);
      bit seen;
      expect_search();
      wait_done(20000.0 - ($realtime - t_start), seen);
      check(seen, {name, ": done rises within 20 us"});
      if (!seen) return;
      $display("case %0d, %s: code %0d, fail %b, done %.3f us, iout %.5f uA; expected%s", k, name, code, fail,
               (t_done - t_start) / 1000.0, iout * 1.0e6, codes());
      if (expect_fail) begin
        check(may_fail, {name, ": the bench's own search expects a fail here"});
        check(fail === 1'b1, $sformatf("%s: fail %b, expected 1", name, fail));
        return;
      end
      check(can_pass(), {name, ": the bench's own search expects a code here"});
      check(fail === 1'b0, $sformatf("%s: fail %b, expected 0 (expected ends%s)", name, fail, codes()));
      check(code !== 8'bx && may_pass[code], $sformatf("%s: code %0d, expected%s", name, code, codes()));
      check(t_done - t_start <= time_limit,
            $sformatf("%s: done %.3f us after the start", name, (t_done - t_start) / 1000.0));
      check(t_done - t_start >= SearchAtLeast,
            $sformatf("%s: done %.3f us after the start, too soon for a search", name,
                      (t_done - t_start) / 1000.0));
      if (code !== 8'bx)
        check(iout > 0.999 * output_current(code) && iout < 1.001 * output_current(code),
              $sformatf("%s: iout %.5f uA at done, expected %.5f uA within 0.1%%", name, iout * 1.0e6,
                        output_current(code) * 1.0e6));
    endtask

    task automatic start();
      #100 rst_n = 1'b1;
      #100 en = 1'b1;
    endtask

    task automatic pulse_recal();
      at_cycle_offset();
      recal = 1'b1;
      repeat (2) @(posedge clk);
      #13 recal = 1'b0;
    endtask

    // a recal pulse, then the search it starts
    task automatic recal_search(input string name);
      realtime t_recal;
      pulse_recal();
      t_recal = $realtime;
      repeat (10) @(posedge clk);
      check(done === 1'b0, {name, ": done falls after recal"});
      check_search(name, t_recal, 1'b0, 10000.0);
    endtask

    realtime t_start;
    int      first_code;

    initial begin
      bit seen;
      case (k)
        // iref over its range
        1, 2, 3, 4, 5: begin
          iref = (17.0 + k) * 1.0e-6;
          start();
          check_search($sformatf("iref %.0f uA", iref * 1.0e6), $realtime, 1'b0, 10000.0);
        end
        // unit spread, seeds 1 to 8
        6, 7, 8, 9, 10, 11, 12, 13: begin
          iref = (k % 2 ? 18.5 + 0.5 * (k - 6) : 21.5 - 0.5 * (k - 6)) * 1.0e-6;
          start();
          check_search($sformatf("seed %0d, iref %.2f uA", k - 5, iref * 1.0e6), $realtime, 1'b0, 10000.0);
        end
        // comparator delay: both at 40 ns, each path 20 ns slower, with seed 9
        14, 15, 16, 18: begin
          iref = (k == 16 ? 19.0 : 20.6) * 1.0e-6;
          start();
          check_search($sformatf("comparators of %0s", case_params(k)), $realtime, 1'b0, 10000.0);
        end
        // offsets, residues and leakage of the two ramps apart
        17: begin
          iref = 21.2e-6;
          start();
          check_search("ramp errors", $realtime, 1'b0, 10000.0);
        end
        // supply ends, vref 0.4 V below
        19, 20: begin
          vdd  = k == 19 ? 1.08 : 1.32;
          vref = vdd - 0.4;
          iref = 19.7e-6;
          start();
          check_search($sformatf("vdd %.2f V", vdd), $realtime, 1'b0, 10000.0);
        end
        // missing iref
        21: begin
          iref = 0.0;
          start();
          check_search("iref missing", $realtime, 1'b1, 20000.0);
        end
        // vref at the supply
        22: begin
          vref = vdd;
          start();
          check_search("vref at vdd", $realtime, 1'b1, 20000.0);
        end
        // a grant past the timeout (850 ns), and one in the timeout's last cycle (775 ns); both outside
        // the iref range
        23: begin
          iref = iref_firing_at(850.0e-9);
          start();
          check_search("grant past the timeout", $realtime, 1'b1, 20000.0);
        end
        24: begin
          iref = iref_firing_at(775.0e-9);
          start();
          check_search("grant within the timeout", $realtime, 1'b0, 12000.0);
        end
        // recal after done: a second search, the same code
        25: begin
          iref = 20.2e-6;
          start();
          check_search("first search", $realtime, 1'b0, 10000.0);
          first_code = code;
          repeat (40) @(posedge clk);
          recal_search("recal after done");
          check(code === 8'(first_code), $sformatf("recal: code %0d, first %0d", code, first_code));
        end
        // en falling in the first search and rising again: a new search
        26: begin
          iref = 21.7e-6;
          start();
          #3000;
          check(done === 1'b0 && fail === 1'b0, "search running at 3 us");
          at_cycle_offset();
          en = 1'b0;
          repeat (20) @(posedge clk);
          check(done === 1'b0 && fail === 1'b0 && iout == 0.0, "asleep after the aborted search");
          at_cycle_offset();
          en = 1'b1;
          check_search("search after an aborted first search", $realtime, 1'b0, 10000.0);
        end
        // en falling in a recal's search: no valid code is kept, so en searches again
        27: begin
          iref = 20.2e-6;
          start();
          check_search("first search", $realtime, 1'b0, 10000.0);
          first_code = code;
          iref = 18.3e-6;
          repeat (40) @(posedge clk);
          pulse_recal();
          #3000;
          check(done === 1'b0, "recal's search running at 3 us");
          at_cycle_offset();
          en = 1'b0;
          repeat (40) @(posedge clk);
          at_cycle_offset();
          en = 1'b1;
          check_search("en after an aborted recal", $realtime, 1'b0, 10000.0);
          check(code !== 8'(first_code), $sformatf("en after an aborted recal: old code %0d kept", code));
        end
        // rst_n in a search clears the outputs; released with en high, a new search
        28: begin
          iref = 18.8e-6;
          start();
          #3000;
          at_cycle_offset();
          rst_n = 1'b0;
          #10;
          check(done === 1'b0 && fail === 1'b0 && code === 8'd0, $sformatf(
                "rst_n: done %b fail %b code %0d", done, fail, code));
          #500;
          check(iout == 0.0, $sformatf("rst_n: iout %g A", iout));
          at_cycle_offset();
          rst_n = 1'b1;
          check_search("search after rst_n", $realtime, 1'b0, 10000.0);
        end
        // sleep and wake with the kept code: no search, even with another reference
        29: begin
          iref = 21.0e-6;
          start();
          check_search("first search", $realtime, 1'b0, 10000.0);
          first_code = code;
          repeat (40) @(posedge clk);
          at_cycle_offset();
          en = 1'b0;
          #1000;
          check(done === 1'b0 && fail === 1'b0 && code === 8'(first_code),
                $sformatf("sleep: done %b fail %b code %0d", done, fail, code));
          check(iout < 1.0e-3 * output_current(first_code), $sformatf("sleep: iout %g A", iout));
          iref = 18.0e-6;
          #2000;
          at_cycle_offset();
          en = 1'b1;
          t_start = $realtime;
          wait_done(20000.0, seen);
          check(seen && fail === 1'b0 && code === 8'(first_code), $sformatf(
                "wake: done %b fail %b code %0d, kept %0d", done, fail, code, first_code));
          check(t_done - t_start < 3000.0, $sformatf("wake: done %.3f us after en, expected a wake-up",
                                                     (t_done - t_start) / 1000.0));
          check(iout > 0.999 * output_current(first_code) && iout < 1.001 * output_current(first_code),
                $sformatf("wake: iout %.5f uA at done", iout * 1.0e6));
        end
        // a failed search keeps no valid code: en after it searches again
        30: begin
          iref = 0.0;
          start();
          check_search("iref missing", $realtime, 1'b1, 20000.0);
          at_cycle_offset();
          en = 1'b0;
          iref = 20.4e-6;
          repeat (40) @(posedge clk);
          at_cycle_offset();
          en = 1'b1;
          check_search("en after a failed search", $realtime, 1'b0, 10000.0);
        end
        // recal after a failed search, en held high
        31: begin
          vref = vdd;
          start();
          check_search("vref at vdd", $realtime, 1'b1, 20000.0);
          vref = vdd - 0.4;
          iref = 19.6e-6;
          repeat (40) @(posedge clk);
          recal_search("recal after a failed search");
        end
        // a reference comparator at 0.16 us, within the 4 cycles that mark a stuck vref
        32: begin
          vref = vref_firing_at(160.0e-9);
          start();
          check_search("reference at 0.16 us", $realtime, 1'b1, 20000.0);
        end
        // searches that end at code 255 and at code 0, every step in time
        33: begin
          iref = 30.0e-6;
          start();
          check_search("search ending at 255", $realtime, 1'b1, 20000.0);
          check(code === 8'd255, $sformatf("search ending at 255: code %0d", code));
        end
        34: begin
          iref = 10.0e-6;
          start();
          check_search("search ending at 0", $realtime, 1'b1, 20000.0);
          check(code === 8'd0, $sformatf("search ending at 0: code %0d", code));
        end
        default: check(1'b0, "no such case");
      endcase
      finished[k] = 1'b1;
    end
  end

  initial begin
    int total;
    bit all_done;
    all_done = 1'b0;
    while (!all_done && $realtime < 100000.0) begin
      #1000;
      all_done = 1'b1;
      for (int n = 1; n <= Cases; n++) if (!finished[n]) all_done = 1'b0;
    end
    total = 0;
    for (int n = 1; n <= Cases; n++) begin
      if (!finished[n]) begin
        $display("FAIL case %0d: did not finish within 100 us", n);
        failures[n]++;
      end
      total += failures[n];
    end
    $display("cases = %0d", Cases);
    $display("failures = %0d", total);
    $finish;
  end

endmodule
