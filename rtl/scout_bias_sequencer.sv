`timescale 1ns / 1ps

// Runs on its own supply behind the header, which is off in hold and sleep. Every output is
// clamped in the hold block, so the lines that leave the logic come out inverted here.
module scout_bias_sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       wake,
    input  logic       gnt_ref,
    input  logic       gnt_dac,
    input  logic       req_ref,
    input  logic       pwr_held,
    input  logic       outsel_held,
    input  logic       rnd_held,
    input  logic       done_held,
    input  logic       fail_held,
    output logic       boost_n,
    output logic       cal_n,
    output logic       ref_on_n,
    output logic       rst_ramp_n,
    output logic       az_n,
    output logic       samp_n,
    output logic       rampsel_n,
    output logic       line_n,
    output logic [7:0] trial_n,
    output logic       use_trial,
    output logic       pwr_next,
    output logic       outsel_next,
    output logic       rnd_next,
    output logic       done_next,
    output logic       fail_next,
    output logic       sleep,
    output logic       clear
);

  localparam int PowerUpCycles = 40;  // 20 boosted, then 20 for the gate line to settle before the first ramp
  localparam int BoostCycles   = 20;
  localparam int ResetCycles   = 4;
  localparam int RampCycles    = 16;
  localparam int FinishCycles  = 14;  // hand-over, line release, dump off once cascode A has its gate, then the line settles
  localparam int EarlyCycles   = 5;   // a reference comparator seen by this ramp count fired within 4 cycles of the release
  localparam int DropCycles    = 4;   // the gate line discharged through the power-down switch before a restart

  typedef enum logic [2:0] {
    Sleep   = 3'd0,
    PowerUp = 3'd1,
    Reset   = 3'd2,
    Ramp    = 3'd3,
    Finish  = 3'd4,
    Hold    = 3'd5,
    Wake    = 3'd6,
    Drop    = 3'd7
  } state_t;

  // synchroniser fill: two cycles after the release, while the held state is loaded
  logic rst_s1, rst_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
    else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

  // en synchroniser
  logic en_s1, en_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {en_s2, en_s1} <= 2'b00;
    else        {en_s2, en_s1} <= {en_s1, en};

  // wake flag synchroniser; the flag is cleared once it is synchronised
  logic wake_s1, wake_s2, wake_s3;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {wake_s3, wake_s2, wake_s1} <= 3'b000;
    else        {wake_s3, wake_s2, wake_s1} <= {wake_s2, wake_s1, wake};
  assign clear = wake_s2;

  // grant synchronisers, held clear outside the ramp phase
  state_t state;
  logic ref_s1, ref_s2, dac_s1, dac_s2, cmp_s1, cmp_s2;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {ref_s2, ref_s1, dac_s2, dac_s1, cmp_s2, cmp_s1} <= 6'b000000;
    else begin
      ref_s1 <= gnt_ref && state == Ramp;
      dac_s1 <= gnt_dac && state == Ramp;
      cmp_s1 <= req_ref && state == Ramp;
      ref_s2 <= ref_s1 && state == Ramp;
      dac_s2 <= dac_s1 && state == Ramp;
      cmp_s2 <= cmp_s1 && state == Ramp;
    end

  // events
  // The flag rises for an en change as well as for recal, so a flag without an en change is a recal.
  logic en_seen, en_rise, en_fall, recal_event;
  assign en_rise     = en_s2 && !en_seen;
  assign en_fall     = !en_s2 && en_seen;
  assign recal_event = wake_s2 && !wake_s3 && en_s2 == en_seen;

  // search
  logic [5:0] count, count_d;
  logic [2:0] bit_index, bit_index_d;
  logic [7:0] trial_d;
  logic       valid, valid_d;
  logic       timed_out, timed_out_d;
  logic       failed_d;
  logic       en_seen_d;
  logic [7:0] trial;
  logic       keep, keep_d;
  state_t     state_d;
  logic       granted, keep_bit;

  assign granted  = ref_s2 || dac_s2;
  assign keep_bit = ref_s2 && !dac_s2;

  always_comb begin
    state_d     = state;
    count_d     = count + 6'd1;
    bit_index_d = bit_index;
    trial_d     = trial;
    valid_d     = valid;
    timed_out_d = timed_out;
    failed_d    = fail_held;
    en_seen_d   = en_seen;
    keep_d      = 1'b0;

    case (state)
      PowerUp: if (count == 6'(PowerUpCycles - 1)) begin
        state_d = Reset;
        count_d = '0;
      end
      Reset: if (count == 6'(ResetCycles - 1)) begin
        state_d = Ramp;
        count_d = '0;
      end
      // the reference ramp never legally crosses before 0.33 us (0.4 V on 18 pF at 22 uA)
      Ramp: if (cmp_s2 && count <= 6'(EarlyCycles)) timed_out_d = 1'b1;
      default: ;
    endcase

    case (state)
      PowerUp, Reset: ;
      // a grant up to RampCycles after the release is seen two edges later
      Ramp: if (granted || count == 6'(RampCycles + 1)) begin
        // timeout or dac ramp first: clear the trial bit
        if (!granted) timed_out_d = 1'b1;
        if (!keep_bit) trial_d[bit_index] = 1'b0;
        count_d = '0;
        if (bit_index == 3'd0) begin
          state_d = Finish;
        end else begin
          state_d = Reset;
          bit_index_d = bit_index - 3'd1;
          trial_d[bit_index - 3'd1] = 1'b1;
        end
      end
      // the hold block latches the code in the first cycle of Hold
      Finish: if (count == 6'(FinishCycles - 1)) begin
        state_d  = Hold;
        count_d  = '0;
        keep_d   = 1'b1;
        failed_d = timed_out || trial == 8'h00 || trial == 8'hff;
        valid_d  = !(timed_out || trial == 8'h00 || trial == 8'hff);
      end
      Wake: if (count == 6'(PowerUpCycles - 1)) begin
        state_d = Hold;
        count_d = '0;
      end
      Drop: if (count == 6'(DropCycles - 1)) begin
        state_d = PowerUp;
        count_d = '0;
      end
      default: count_d = '0;
    endcase

    // start a search or wake, or sleep
    if (en_fall) begin
      state_d   = Sleep;
      count_d   = '0;
      en_seen_d = 1'b0;
    end else if (en_rise || (recal_event && en_seen)) begin
      en_seen_d = 1'b1;
      count_d   = '0;
      failed_d  = 1'b0;
      if (en_rise && valid) begin
        state_d = Wake;
      end else begin
        // A search from a running bias generator starts from power-down, as the first one does:
        // the boost joined to a running core lifts its mirror gate and stops it.
        state_d     = state_t'(pwr_held ? Drop : PowerUp);
        valid_d     = 1'b0;
        timed_out_d = 1'b0;
        bit_index_d = 3'd7;
        trial_d     = 8'h80;
      end
    end

    // once the power-down is asked for, nothing moves; an event then wakes the sequencer again
    if (sleep) begin
      state_d     = state;
      count_d     = count;
      bit_index_d = bit_index;
      trial_d     = trial;
      valid_d     = valid;
      timed_out_d = timed_out;
      failed_d    = fail_held;
      en_seen_d   = en_seen;
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= Sleep;
      count     <= '0;
      bit_index <= 3'd7;
      trial     <= '0;
      valid     <= 1'b0;
      timed_out <= 1'b0;
      en_seen   <= 1'b0;
    end else if (!rst_s2) begin
      // the held lines tell hold from sleep, and a valid code from none
      state     <= state_t'(done_held ? Hold : Sleep);
      en_seen   <= done_held;
      valid     <= done_held ? !fail_held : pwr_held;
    end else begin
      state     <= state_d;
      count     <= count_d;
      bit_index <= bit_index_d;
      trial     <= trial_d;
      valid     <= valid_d;
      timed_out <= timed_out_d;
      en_seen   <= en_seen_d;
    end

  // phases
  // Each analog control is one flop, here or in the hold block, so no line that an analog block uses
  // is a decode of two. The gate lines are seg or line; rnd rises a cycle before line falls so that
  // grnd never dips.
  logic pwr_d, boost_d, cal_d, ref_on_d, rst_ramp_d, az_d, samp_d, rampsel_d, outsel_d, rnd_d, line_d, done_d;
  always_comb begin
    pwr_d      = 1'b1;
    boost_d    = 1'b0;
    cal_d      = 1'b0;
    ref_on_d   = 1'b0;
    rst_ramp_d = 1'b0;
    az_d       = 1'b0;
    samp_d     = 1'b0;
    rampsel_d  = 1'b0;
    outsel_d   = 1'b0;
    rnd_d      = 1'b0;
    line_d     = 1'b0;
    done_d     = 1'b0;
    case (state_d)
      PowerUp: begin
        boost_d    = count_d < 6'(BoostCycles);
        cal_d      = 1'b1;
        ref_on_d   = count_d >= 6'(BoostCycles);
        rst_ramp_d = 1'b1;
        az_d       = 1'b1;
        samp_d     = 1'b1;
        rampsel_d  = 1'b1;
        line_d     = 1'b1;
      end
      Reset: begin
        cal_d      = 1'b1;
        ref_on_d   = 1'b1;
        rst_ramp_d = 1'b1;
        az_d       = count_d < 6'd2;
        samp_d     = count_d < 6'd3;
        rampsel_d  = 1'b1;
        line_d     = 1'b1;
      end
      Ramp: begin
        cal_d     = 1'b1;
        ref_on_d  = 1'b1;
        rampsel_d = 1'b1;
        line_d    = 1'b1;
      end
      // hand-over: output on, the unselected gates off the line a cycle later, and the dump off
      // once the booster has charged cascode A's gate from vss (about 200 ns)
      Finish: begin
        outsel_d = 1'b1;
        rnd_d    = 1'b1;
        line_d   = count_d == 6'd0;
        cal_d    = count_d <= 6'd4;
      end
      Hold: begin
        outsel_d = 1'b1;
        rnd_d    = 1'b1;
        done_d   = 1'b1;
      end
      // the bias stayed up through sleep, so a wake-up needs no boost
      Wake: begin
        outsel_d = 1'b1;
        rnd_d    = 1'b1;
      end
      // keep the bias generator and gate line up in sleep while a valid code is kept: a boosted
      // start leaves the line up to 5% off 2 us later at the corners, from the boost diode's
      // threshold against the replica's; the rounding cell stays on the line with the code
      default: begin
        pwr_d = valid_d;
        rnd_d = valid_d;
      end
    endcase
  end

  logic boost, cal, ref_on, rst_ramp, az, samp, rampsel, line;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {boost, cal, ref_on, rst_ramp, az, samp, rampsel, line} <= '0;
    else if (!rst_s2) {boost, cal, ref_on, rst_ramp, az, samp, rampsel, line} <= '0;
    else {boost, cal, ref_on, rst_ramp, az, samp, rampsel, line}
        <= {boost_d, cal_d, ref_on_d, rst_ramp_d, az_d, samp_d, rampsel_d, line_d};

  assign {boost_n, cal_n, ref_on_n, rst_ramp_n, az_n, samp_n, rampsel_n, line_n}
      = ~{boost, cal, ref_on, rst_ramp, az, samp, rampsel, line};

  // held lines: the hold block loads these on every edge while the sequencer runs, so they pass
  // the held values through until the synchronisers have filled
  assign {pwr_next, outsel_next, rnd_next, done_next, fail_next} = rst_s2
      ? {pwr_d, outsel_d, rnd_d, done_d, failed_d}
      : {pwr_held, outsel_held, rnd_held, done_held, fail_held};

  // code hand-over and power-down request
  // The kept code is a latch open while a search runs and for the cycle after Finish, so the
  // decoder reads the trial code through it; the power-down waits until it has closed.
  assign trial_n = ~trial;

  logic sleep_d;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {keep, use_trial, sleep} <= 3'b000;
    else begin
      keep      <= keep_d;
      use_trial <= keep_d || (state_d == PowerUp || state_d == Reset || state_d == Ramp || state_d == Finish);
      sleep     <= sleep_d;
    end

  assign sleep_d = rst_s2 && !keep && !use_trial && state_d == state && (state == Hold || state == Sleep)
                && en_s1 == en_seen && !wake_s1 && !wake_s2;

endmodule
