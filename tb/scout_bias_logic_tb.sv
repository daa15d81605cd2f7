`timescale 1ns / 1ps

module scout_bias_logic_tb;

  localparam real Period = 50.0;
  // en or recal to the first phase: the header turns on, the reset lets go, the synchronisers fill
  localparam int  WakeCycles = 8;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, recal = 1'b0;
  logic gnt_ref = 1'b0, gnt_dac = 1'b0, req_ref = 1'b0;
  logic pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, done, fail;
  logic [30:0] seg, gseg;
  logic [2:0]  bin, gbin;
  logic        grnd;
  logic [7:0]  code;

  always #(Period / 2) clk = ~clk;

  scout_bias_logic dut (.*);

  int passed = 0, failed = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      $display("FAIL %0t ns: %s", $time, what);
    end
  endtask

  // analog stand-in: the array against a target code, answered after a delay
  // By default both the reference comparator and the grant answer answer_cycles after the release,
  // and neither answers without answer.
  // With ref_ns or dac_ns at zero or above, the reference comparator fires ref_ns after the release
  // and a dac-first grant comes dac_ns after it.
  bit   watching = 1'b0;
  int   target = 100;
  int   answer_cycles = 9;
  bit   answer = 1'b1;
  real  ref_ns = -1.0, dac_ns = -1.0;
  logic [7:0] trial;
  assign trial = {5'(count_ones(seg)), bin};

  function automatic int count_ones(input logic [30:0] v);
    count_ones = 0;
    for (int i = 0; i < 31; i++) count_ones += v[i];
  endfunction

  function automatic real ref_delay();
    return ref_ns >= 0.0 ? ref_ns : answer_cycles * Period + 7.0;
  endfunction

  function automatic real dac_delay();
    return dac_ns >= 0.0 ? dac_ns : answer_cycles * Period + 7.0;
  endfunction

  always @(negedge rst_ramp) if (cal) fork : race
    begin
      if (answer) begin
        #(ref_delay());
        if (!rst_ramp && cal) req_ref = 1'b1;
      end
    end
    begin
      if (!answer) ;
      else if (int'(trial) <= target) begin
        #(ref_delay());
        if (!rst_ramp && cal) gnt_ref = 1'b1;
      end else begin
        #(dac_delay());
        if (!rst_ramp && cal) gnt_dac = 1'b1;
      end
    end
    begin
      @(posedge rst_ramp or negedge cal);
      disable race;
    end
  join
  always @(posedge rst_ramp or negedge cal) begin
    #3 gnt_ref = 1'b0;
    gnt_dac = 1'b0;
    req_ref = 1'b0;
  end

  // trial code must be a thermometer
  function automatic bit is_thermometer(input logic [30:0] v);
    is_thermometer = 1'b1;
    for (int i = 1; i < 31; i++) if (v[i] && !v[i-1]) is_thermometer = 1'b0;
  endfunction

  always @(negedge clk) if (watching && !is_thermometer(seg)) check(0, "seg is not a thermometer");

  // no unknown outputs once reset has been applied
  int unknowns = 0;
  always @(clk) if (watching && ^({pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel,
                                            rnd, done, fail, seg, bin, gseg, gbin, grnd,
                                            code}) === 1'bx) begin
    if (unknowns == 0) $display("unknown output at %0t: %b %b %b %b %b", $time,
                                {pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd,
                                 done, fail}, seg, gseg, bin, code);
    unknowns++;
  end

  // reset phase order: az low two cycles before the release, samp one cycle before
  realtime az_fall, samp_fall, pwr_rise, boost_fall, first_release;
  int releases = 0;
  always @(negedge az) az_fall = $realtime;
  always @(negedge samp) samp_fall = $realtime;
  always @(posedge pwr) begin pwr_rise = $realtime; releases = 0; end
  always @(negedge boost) boost_fall = $realtime;
  always @(negedge rst_ramp) if (cal) begin
    releases++;
    if (releases == 1) first_release = $realtime;
    check($realtime - az_fall > 1.9 * Period && $realtime - az_fall < 2.1 * Period,
          "az falls two cycles before the ramp release");
    check($realtime - samp_fall > 0.9 * Period && $realtime - samp_fall < 1.1 * Period,
          "samp falls one cycle before the ramp release");
    check(!az && !samp, "az and samp low in the ramp phase");
  end

  // gated clock edges, counted while holding
  int gated_edges = 0;
  always @(posedge dut.seq_clk) gated_edges++;

  // the sequencer is off, its lines clamped low, and the clock stopped at its input gate
  task automatic check_off(input string name);
    check(dut.seq_sleep && !dut.seq_rst_n && !dut.seq_clk && !dut.wake,
          {name, ": sequencer powered down"});
    check(!boost && !cal && !ref_on && !rst_ramp && !az && !samp && !rampsel && gseg == seg,
          {name, ": sequencer lines clamped low"});
  endtask

  task automatic cycles(input int n);
    repeat (n) @(posedge clk);
  endtask

  task automatic pulse_en(input bit level);
    #13 en = level;
  endtask

  task automatic wait_done(input int limit, output int took);
    took = 0;
    while (!done && took < limit) begin
      @(posedge clk);
      took++;
    end
  endtask

  // a search from a running bias generator starts with the power dropped, and no boost
  task automatic search_start(input string name);
    int n;
    bit dropped;
    n = 0;
    dropped = 1'b0;
    while (!cal && n < WakeCycles + 8) begin
      @(posedge clk);
      #1;
      if (!pwr && !boost) dropped = 1'b1;
      n++;
    end
    check(cal && !done, {name, ": search started"});
    check(dropped, {name, ": power dropped before the search"});
  endtask

  // a new search by recal, with en already high
  task automatic calibrate(input int to, input int delay, input bit expect_fail,
                           input int expect_code, input string name);
    int took;
    target = to;
    answer_cycles = delay;
    #7 recal = 1'b1;
    cycles(2);
    #7 recal = 1'b0;
    search_start(name);
    wait_done(400, took);
    #1;
    check(done, {name, ": done"});
    check(fail == expect_fail, $sformatf("%s: fail = %0d", name, fail));
    check(code == 8'(expect_code), $sformatf("%s: code = %0d, expected %0d", name, code,
                                              expect_code));
    check(trial == code, {name, ": seg and bin show the kept code"});
    check(pwr && outsel && rnd && !cal && !boost && !rst_ramp && !az && !samp,
          {name, ": hold outputs"});
  endtask

  int took, edges_before;
  realtime t_en;

  // a search with the reference comparator and the grants at set times after each release
  task automatic timed_search(input int to, input real ref_at, input real dac_at, input bit expect_fail,
                              input string name);
    target = to;
    ref_ns = ref_at;
    dac_ns = dac_at;
    #7 recal = 1'b1;
    cycles(1);
    #7 recal = 1'b0;
    search_start(name);
    wait_done(400, took);
    #1;
    check(done && fail == expect_fail, $sformatf("%s: done %0d fail %0d code %0d", name, done, fail,
                                                 code));
    if (!expect_fail) check(code == 8'(to), $sformatf("%s: code %0d", name, code));
    ref_ns = -1.0;
    dac_ns = -1.0;
  endtask

  initial begin
    // reset
    cycles(3);
    #10 rst_n = 1'b1;
    watching = 1'b1;
    cycles(5);
    check(!pwr && !done && !fail && code == 0, "reset: idle");

    // normal search, with done and phase timing
    target = 100;
    #13 en = 1'b1;
    t_en = $realtime;
    wait_done(400, took);
    check(done && !fail && code == 100, $sformatf("search to 100: code %0d fail %0d", code, fail));
    check(boost_fall - pwr_rise > 19.9 * Period && boost_fall - pwr_rise < 20.1 * Period,
          "boost for 20 cycles");
    check(first_release - pwr_rise > 43.9 * Period && first_release - pwr_rise < 44.1 * Period,
          "power-up 40 cycles and reset 4 before the first release");
    check(releases == 8, $sformatf("eight ramp releases, saw %0d", releases));
    // wake-up + power-up + 8 x (4 + 9 + 3) + finish
    check($realtime - t_en > (dut.sequencer.PowerUpCycles + 128 + dut.sequencer.FinishCycles) * Period
          && $realtime - t_en < (dut.sequencer.PowerUpCycles + 128 + dut.sequencer.FinishCycles + WakeCycles) * Period,
          $sformatf("enable to done %0.0f ns", $realtime - t_en));

    // clock stopped and sequencer off while holding
    cycles(6);
    check_off("hold");
    edges_before = gated_edges;
    cycles(40);
    check(gated_edges == edges_before, "gated clock stopped after done");
    check(done && code == 100 && trial == 100 && outsel && rnd && pwr, "code held");

    // sleep and wake with the valid code
    pulse_en(1'b0);
    cycles(WakeCycles);
    check(pwr && !done && !cal && !boost && !outsel && code == 100, "sleep: bias kept up with the valid code, output off");
    cycles(6);
    check_off("sleep");
    check(trial == 100 && rnd, "sleep: code and rounding cell kept on the line");
    edges_before = gated_edges;
    cycles(40);
    check(gated_edges == edges_before, "gated clock stopped in sleep");
    releases = 0;
    target = 30;
    pulse_en(1'b1);
    t_en = $realtime;
    cycles(WakeCycles);
    check(pwr && !boost && outsel && rnd && !cal && !done, "wake: no boost, no search");
    check(trial == 100, "wake: kept code applied at once");
    wait_done(60, took);
    check(done && !fail && code == 100 && releases == 0, "wake: done without a search");
    check($realtime - t_en > dut.sequencer.PowerUpCycles * Period && $realtime - t_en < (dut.sequencer.PowerUpCycles + WakeCycles) * Period,
          $sformatf("wake: done after %0.0f ns", $realtime - t_en));

    // recal long after done
    cycles(200);
    #7 recal = 1'b1;
    cycles(1);
    #7 recal = 1'b0;
    cycles(WakeCycles);
    check(cal && pwr, "recal starts a search");
    wait_done(400, took);
    check(done && !fail && code == 30, $sformatf("recal: new code %0d", code));

    // en falling mid-search, then en again calibrates
    target = 201;
    #7 recal = 1'b1;
    cycles(1);
    #7 recal = 1'b0;
    cycles(80);
    check(cal && !done, "second search running");
    pulse_en(1'b0);
    cycles(WakeCycles);
    check(!pwr && !cal && !done, "en falling mid-search sleeps");
    check(code == trial && code != 30, "aborted search: the code pins show its last trial code");
    cycles(6);
    check_off("after an aborted search");
    target = 77;
    pulse_en(1'b1);
    cycles(WakeCycles);
    check(cal, "en after an aborted search calibrates");
    wait_done(400, took);
    check(done && !fail && code == 77, $sformatf("after abort: code %0d", code));

    // late grants, within the 16-cycle timeout
    calibrate(180, 13, 0, 180, "grant 13 cycles after release");
    calibrate(55, 14, 0, 55, "grant 14 cycles after release");
    calibrate(201, 15, 0, 201, "grant 15 cycles after release");

    // no grant: timeout and fail; the next en calibrates again
    answer = 1'b0;
    calibrate(100, 9, 1, 0, "no grant times out");
    answer = 1'b1;
    pulse_en(1'b0);
    cycles(5);
    target = 3;
    pulse_en(1'b1);
    cycles(WakeCycles);
    check(cal, "en after a failed search calibrates");
    wait_done(400, took);
    check(done && !fail && code == 3, "search after a failure");

    // grant too late for the timeout
    calibrate(255, 16, 1, 0, "grant 16 cycles after release, after the timeout");

    // targets out of range, and near the ends
    calibrate(-1, 9, 1, 0, "target below 0");
    calibrate(300, 9, 1, 255, "target above 255");
    calibrate(1, 9, 0, 1, "target 1");
    calibrate(254, 9, 0, 254, "target 254");

    // the reference comparator's own output: 0.33 us is the shortest legal reference ramp, and a
    // dac ramp may legally cross first at 0.24 us; vref at the supply fires it at the release
    timed_search(100, 360.0, 240.0, 0, "dac first at 0.24 us, reference at 0.36 us");
    timed_search(180, 330.0, 240.0, 0, "reference at 0.33 us");
    timed_search(47, 0.0, -1.0, 1, "vref stuck at the supply");
    timed_search(47, 100.0, -1.0, 1, "reference at 0.1 us");
    calibrate(150, 9, 0, 150, "search after the early reference");

    // recal while en is low is ignored
    pulse_en(1'b0);
    cycles(5);
    #7 recal = 1'b1;
    cycles(1);
    #7 recal = 1'b0;
    cycles(10);
    check(!cal && !done && !outsel, "recal ignored while asleep");
    check_off("recal while asleep");

    // reset clears the kept code: the next en calibrates
    #10 rst_n = 1'b0;
    cycles(2);
    check(code == 0 && !fail && !done && !pwr, "reset clears the kept code");
    #10 rst_n = 1'b1;
    cycles(5);
    target = 128;
    pulse_en(1'b1);
    cycles(WakeCycles);
    check(cal, "en after reset calibrates");
    wait_done(400, took);
    check(done && !fail && code == 128, "search after reset");

    cycles(10);
    check(unknowns == 0, $sformatf("%0d unknown outputs after reset", unknowns));
    $display("failures = %0d", failed);
    $display("reset_unknowns = %0d", unknowns);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "logic bench failed");
    $finish;
  end

  initial begin
    #2ms;
    $display("%0d passed, %0d failed", passed, failed + 1);
    $fatal(1, "logic bench hung");
  end

endmodule
