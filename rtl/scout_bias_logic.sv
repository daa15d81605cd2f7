`timescale 1ns / 1ps

module scout_bias_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        recal,
    input  logic        gnt_ref,
    input  logic        gnt_dac,
    input  logic        req_ref,
    output logic        pwr,
    output logic        boost,
    output logic        cal,
    output logic        ref_on,
    output logic        rst_ramp,
    output logic        az,
    output logic        samp,
    output logic        rampsel,
    output logic        outsel,
    output logic        rnd,
    output logic        done,
    output logic        fail,
    output logic [30:0] seg,
    output logic [2:0]  bin,
    output logic [30:0] gseg,
    output logic [2:0]  gbin,
    output logic        grnd,
    output logic [7:0]  code
);

  localparam int PowerUpCycles = 40;  // 20 boosted, then 20 for the gate line to settle before the first ramp
  localparam int BoostCycles   = 20;
  localparam int ResetCycles   = 4;
  localparam int RampCycles    = 16;
  localparam int FinishCycles  = 14;  // hand-over, line release, dump off once cascode A has its gate, then the line settles
  localparam int EarlyCycles   = 5;   // a reference comparator seen by this ramp count fired before 0.25 us

  typedef enum logic [2:0] {
    Sleep  = 3'd0,
    PowerUp = 3'd1,
    Reset  = 3'd2,
    Ramp   = 3'd3,
    Finish = 3'd4,
    Hold   = 3'd5,
    Wake   = 3'd6
  } state_t;

  logic gclk;
  logic gate_en;

  // reset synchroniser, asynchronous assertion
  logic rst_s1, rst_s2;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {rst_s2, rst_s1} <= 2'b00;
    else        {rst_s2, rst_s1} <= {rst_s1, 1'b1};

  // en synchroniser
  logic en_s1, en_s2, en_seen;
  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {en_s2, en_s1} <= 2'b00;
    else        {en_s2, en_s1} <= {en_s1, en};

  // recal capture: set asynchronously by the pulse, cleared once synchronised
  logic recal_flag, rc_s1, rc_s2, rc_s3;
  always_ff @(posedge gclk or posedge recal)
    if (recal)        recal_flag <= 1'b1;
    else if (!rst_s2) recal_flag <= 1'b0;
    else if (rc_s2)   recal_flag <= 1'b0;

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {rc_s3, rc_s2, rc_s1} <= 3'b000;
    else        {rc_s3, rc_s2, rc_s1} <= {rc_s2, rc_s1, recal_flag};

  // grant synchronisers, held clear outside the ramp phase
  state_t state;
  logic ref_s1, ref_s2, dac_s1, dac_s2, cmp_s1, cmp_s2;
  always_ff @(posedge gclk or negedge rst_n)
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
  logic en_rise, en_fall, recal_event;
  assign en_rise     = en_s2 && !en_seen;
  assign en_fall     = !en_s2 && en_seen;
  assign recal_event = rc_s2 && !rc_s3;

  // sequencer and search
  logic [5:0] count, count_d;
  logic [2:0] bit_index, bit_index_d;
  logic [7:0] trial, trial_d;
  logic [7:0] kept, kept_d;
  logic       valid, valid_d;
  logic       timed_out, timed_out_d;
  logic       failed, failed_d;
  logic       en_seen_d;
  state_t     state_d;
  logic       granted, keep_bit;

  assign granted  = ref_s2 || dac_s2;
  assign keep_bit = ref_s2 && !dac_s2;

  always_comb begin
    state_d     = state;
    count_d     = count + 6'd1;
    bit_index_d = bit_index;
    trial_d     = trial;
    kept_d      = kept;
    valid_d     = valid;
    timed_out_d = timed_out;
    failed_d    = failed;
    en_seen_d   = en_seen;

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
      Finish: if (count == 6'(FinishCycles - 1)) begin
        state_d  = Hold;
        count_d  = '0;
        kept_d   = trial;
        failed_d = timed_out || trial == 8'h00 || trial == 8'hff;
        valid_d  = !(timed_out || trial == 8'h00 || trial == 8'hff);
      end
      Wake: if (count == 6'(PowerUpCycles - 1)) begin
        state_d = Hold;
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
      if (en_rise && !recal_event && valid) begin
        state_d = Wake;
        trial_d = kept;
      end else begin
        state_d     = PowerUp;
        valid_d     = 1'b0;
        timed_out_d = 1'b0;
        bit_index_d = 3'd7;
        trial_d     = 8'h80;
      end
    end
  end

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) begin
      state     <= Sleep;
      count     <= '0;
      bit_index <= 3'd7;
      trial     <= '0;
      kept      <= '0;
      valid     <= 1'b0;
      timed_out <= 1'b0;
      failed    <= 1'b0;
      en_seen   <= 1'b0;
    end else if (!rst_s2) begin
      en_seen   <= 1'b0;
    end else begin
      state     <= state_d;
      count     <= count_d;
      bit_index <= bit_index_d;
      trial     <= trial_d;
      kept      <= kept_d;
      valid     <= valid_d;
      timed_out <= timed_out_d;
      failed    <= failed_d;
      en_seen   <= en_seen_d;
    end

  // phase outputs, registered from the next state so that they never glitch
  // Each analog control is one flop, so no line that an analog block uses is a decode of two.
  // The gate lines are seg or line; rnd rises a cycle before line falls so that grnd never dips.
  logic pwr_d, boost_d, cal_d, ref_on_d, rst_ramp_d, az_d, samp_d, rampsel_d, outsel_d, rnd_d, line_d, done_d;
  logic line;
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
      // once the booster has charged cascode A's gate from vss (about 200 ns at 63 nA)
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

  always_ff @(posedge gclk or negedge rst_n)
    if (!rst_n) {pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, line, done} <= '0;
    else if (!rst_s2) {pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, line, done} <= '0;
    else {pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, line, done}
        <= {pwr_d, boost_d, cal_d, ref_on_d, rst_ramp_d, az_d, samp_d, rampsel_d, outsel_d, rnd_d, line_d, done_d};

  // array code: thermometer of the five msbs, binary lsbs; every cell on the gate line while searching
  always_comb
    for (int i = 0; i < 31; i++) seg[i] = trial[7:3] > 5'(i);
  assign bin  = trial[2:0];
  assign gseg = seg | {31{line}};
  assign gbin = bin | {3{line}};
  assign grnd = rnd | line;
  assign code = kept;
  assign fail = failed;

  // clock gate: runs while busy, in reset, or while an en or recal edge is in flight
  assign gate_en = !rst_s2
                || (state != Sleep && state != Hold)
                || (en ^ en_s1) || (en_s1 ^ en_s2) || (en_s2 ^ en_seen)
                || recal_flag || rc_s1 || rc_s2 || rc_s3;

  scout_bias_clock_gate clock_gate (
      .clk     (clk),
      .enable  (gate_en),
      .gclk    (gclk)
  );

endmodule
