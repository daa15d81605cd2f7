`timescale 1ns / 1ps

// The sequencer sits behind a pmos header (cells/seq_header.spice) driven by seq_sleep, high for
// off; the header is joined in the gate-level view, and here the sequencer is simply held in reset.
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

  logic       seq_clk, seq_rst_n, seq_sleep, wake;
  logic       boost_n, cal_n, ref_on_n, rst_ramp_n, az_n, samp_n, rampsel_n, line_n;
  logic [7:0] trial_n;
  logic       use_trial, sleep, clear;
  logic       pwr_next, outsel_next, rnd_next, done_next, fail_next;

  scout_bias_sequencer sequencer (
      .clk         (seq_clk),
      .rst_n       (seq_rst_n),
      .en          (en),
      .wake        (wake),
      .gnt_ref     (gnt_ref),
      .gnt_dac     (gnt_dac),
      .req_ref     (req_ref),
      .pwr_held    (pwr),
      .outsel_held (outsel),
      .rnd_held    (rnd),
      .done_held   (done),
      .fail_held   (fail),
      .boost_n     (boost_n),
      .cal_n       (cal_n),
      .ref_on_n    (ref_on_n),
      .rst_ramp_n  (rst_ramp_n),
      .az_n        (az_n),
      .samp_n      (samp_n),
      .rampsel_n   (rampsel_n),
      .line_n      (line_n),
      .trial_n     (trial_n),
      .use_trial   (use_trial),
      .pwr_next    (pwr_next),
      .outsel_next (outsel_next),
      .rnd_next    (rnd_next),
      .done_next   (done_next),
      .fail_next   (fail_next),
      .sleep       (sleep),
      .clear       (clear)
  );

  scout_bias_hold hold (.*);

endmodule
