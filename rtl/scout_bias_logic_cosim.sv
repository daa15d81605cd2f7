`timescale 1ns / 1ps

// ports for ngspice's d_cosim (Icarus): the nodes of each port map left to right, and
// ivlng keeps at most 32 bits a port, so the outputs are split in four vectors
module scout_bias_logic_cosim (
    input  logic [0:6]  digital_in,
    output logic [0:11] phase_out,
    output logic [0:30] seg_out,
    output logic [0:30] gseg_out,
    output logic [0:14] word_out
);

  logic        pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, done, fail;
  logic [30:0] seg, gseg;
  logic [2:0]  bin, gbin;
  logic        grnd;
  logic [7:0]  code;

  scout_bias_logic logic_core (
      .clk      (digital_in[0]),
      .rst_n    (digital_in[1]),
      .en       (digital_in[2]),
      .recal    (digital_in[3]),
      .gnt_ref  (digital_in[4]),
      .gnt_dac  (digital_in[5]),
      .req_ref  (digital_in[6]),
      .pwr      (pwr),
      .boost    (boost),
      .cal      (cal),
      .ref_on   (ref_on),
      .rst_ramp (rst_ramp),
      .az       (az),
      .samp     (samp),
      .rampsel  (rampsel),
      .outsel   (outsel),
      .rnd      (rnd),
      .done     (done),
      .fail     (fail),
      .seg      (seg),
      .bin      (bin),
      .gseg     (gseg),
      .gbin     (gbin),
      .grnd     (grnd),
      .code     (code)
  );

  // node order: seg_0..seg_30 and gseg_0..gseg_30, then bin, gbin, grnd and code, bit 0 first
  assign phase_out = {pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, done, fail};
  for (genvar i = 0; i < 31; i++) begin : seg_nodes
    assign seg_out[i]  = seg[i];
    assign gseg_out[i] = gseg[i];
  end
  for (genvar i = 0; i < 3; i++) begin : bin_nodes
    assign word_out[i]     = bin[i];
    assign word_out[3 + i] = gbin[i];
  end
  assign word_out[6] = grnd;
  for (genvar i = 0; i < 8; i++) begin : code_nodes
    assign word_out[7 + i] = code[i];
  end

endmodule
