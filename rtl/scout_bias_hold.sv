`timescale 1ns / 1ps

// Always on. The gates at the boundary, the clock input and the wake flag are kit cells, so that
// synthesis keeps their structure: a clamp must not put an inverter on an input that floats while
// the sequencer is off.
module scout_bias_hold (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        en,
    input  logic        recal,

    // sequencer, floating while its supply is off
    input  logic        boost_n,
    input  logic        cal_n,
    input  logic        ref_on_n,
    input  logic        rst_ramp_n,
    input  logic        az_n,
    input  logic        samp_n,
    input  logic        rampsel_n,
    input  logic        line_n,
    input  logic [7:0]  trial_n,
    input  logic        use_trial,
    input  logic        pwr_next,
    input  logic        outsel_next,
    input  logic        rnd_next,
    input  logic        done_next,
    input  logic        fail_next,
    input  logic        sleep,
    input  logic        clear,
    output logic        seq_clk,
    output logic        seq_rst_n,
    output logic        seq_sleep,
    output logic        wake,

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

  // clock input
  // In hold the free clock reaches only this gate, on the input nearest vss, whose drain then
  // stays at vss; everything after it is still.
  logic run, seq_power;
  assign run = wake | seq_power;
  sg13g2_and2_1 clock_input (.X(seq_clk), .A(run), .B(clk));

  // wake flag: set by an en change while the sequencer is off, or by recal while enabled
  // An a21o fed back on itself is a set-dominant latch, so a new event is never lost to the clear.
  logic wake_set, wake_hold, clear_off;
  assign wake_set  = rst_n & (((en ^ done) & seq_sleep) | (recal & en));
  assign wake_hold = rst_n & clear_off;
  sg13g2_a21o_1 wake_latch (.X(wake), .A1(wake), .A2(wake_hold), .B1(wake_set));

  // header and sequencer reset
  // The header turns on at a falling edge and the reset lets go at the next rising edge, half a
  // cycle later; at power-down the reset and the clamps come first, the header half a cycle after,
  // and the clock stops with that falling edge.
  logic sleep_off;
  always_ff @(negedge seq_clk or negedge rst_n)
    if (!rst_n) seq_power <= 1'b0;
    else        seq_power <= wake | seq_rst_n;
  assign seq_sleep = ~seq_power;

  always_ff @(posedge seq_clk or negedge rst_n)
    if (!rst_n) seq_rst_n <= 1'b0;
    else        seq_rst_n <= seq_power & sleep_off;

  // clamps
  // Lines that leave the logic and the trial code are low in hold: a nor3 of the sequencer's inverted
  // flop and the isolation twice, so two off pmos in series set its leakage, and the kept-code
  // latches see a low input, their least leaky state. The other internal signals are high in hold:
  // a nand2 with the release low, whose two off nmos in series leak least.
  logic       isolate;
  logic [7:0] phase, phase_n;
  assign isolate = ~seq_rst_n;
  assign phase_n = {line_n, rampsel_n, samp_n, az_n, rst_ramp_n, ref_on_n, cal_n, boost_n};
  for (genvar i = 0; i < 8; i++) begin : clamp_phase
    sg13g2_nor3_1 clamp (.Y(phase[i]), .A(phase_n[i]), .B(isolate), .C(isolate));
  end

  logic       line;
  assign {line, rampsel, samp, az, rst_ramp, ref_on, cal, boost} = phase;

  logic [7:0] trial;
  for (genvar i = 0; i < 8; i++) begin : clamp_trial
    sg13g2_nor3_1 clamp (.Y(trial[i]), .A(trial_n[i]), .B(isolate), .C(isolate));
  end

  logic [7:0] command, command_off;
  assign command = {clear, sleep, use_trial, pwr_next, outsel_next, rnd_next, done_next, fail_next};
  for (genvar i = 0; i < 8; i++) begin : clamp_command
    sg13g2_nand2_1 clamp (.Y(command_off[i]), .A(command[i]), .B(seq_rst_n));
  end

  logic use_off, pwr_off, outsel_off, rnd_off, done_off, fail_off;
  assign {clear_off, sleep_off, use_off, pwr_off, outsel_off, rnd_off, done_off, fail_off} = command_off;

  // held lines, loaded on every edge while the sequencer runs
  always_ff @(posedge seq_clk or negedge rst_n)
    if (!rst_n) {pwr, outsel, rnd, done, fail} <= '0;
    else if (seq_rst_n) {pwr, outsel, rnd, done, fail} <= ~{pwr_off, outsel_off, rnd_off, done_off, fail_off};

  // kept code, open while the sequencer applies a trial code, so the decoder always reads the latch
  // The reset opens the latch while the clamped trial code is zero, so no gate sits on its input.
  logic [7:0] kept;
  always_latch
    if (!use_off || !rst_n) kept = trial;

  // array code: thermometer of the five msbs, binary lsbs; every cell on the gate line while searching
  // Each steering and gate-line output is one o21ai fed by a predecode of the top two and the next
  // three bits; synthesis made them of nand2 gates whose two off pmos in parallel leak twice as much.
  logic [1:0] high;
  logic [2:0] low;
  logic [3:0] above_n, equal_n, above_line_n;
  logic [7:0] low_above_n;
  assign {high, low} = kept[7:3];
  always_comb begin
    for (int k = 0; k < 4; k++) begin
      above_n[k]      = !(high > 2'(k));
      equal_n[k]      = high != 2'(k);
      above_line_n[k] = !(high > 2'(k) || line);
    end
    for (int j = 0; j < 8; j++) low_above_n[j] = !(low > 3'(j));
  end

  for (genvar i = 0; i < 31; i++) begin : decode
    sg13g2_o21ai_1 steer (.Y(seg[i]), .A1(equal_n[i / 8]), .A2(low_above_n[i % 8]), .B1(above_n[i / 8]));
    sg13g2_o21ai_1 gate (.Y(gseg[i]), .A1(equal_n[i / 8]), .A2(low_above_n[i % 8]), .B1(above_line_n[i / 8]));
  end
  assign bin  = kept[2:0];
  assign gbin = bin | {3{line}};
  assign grnd = rnd | line;
  assign code = kept;

endmodule
