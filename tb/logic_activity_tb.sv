`timescale 1ns / 1ps

// The logic's gate-level netlist driven through a calibration by the inputs that a whole-circuit run
// gave it, its switching recorded from en to done for the power estimate. The inputs come as lines of
// "time_ns input level" in time order; the record runs from start_ns to stop_ns.
module logic_activity_tb;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, recal = 1'b0;
  logic gnt_ref = 1'b0, gnt_dac = 1'b0, req_ref = 1'b0;
  logic pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, done, fail, grnd;
  logic [30:0] seg, gseg;
  logic [2:0] bin, gbin;
  logic [7:0] code;

  // ports in the netlist's order, which splits every vector
  scout_bias_logic dut (
      clk, rst_n, en, recal, gnt_ref, gnt_dac, req_ref,
      pwr, boost, cal, ref_on, rst_ramp, az, samp, rampsel, outsel, rnd, done, fail,
      seg[0], seg[1], seg[2], seg[3], seg[4], seg[5], seg[6], seg[7], seg[8], seg[9], seg[10],
      seg[11], seg[12], seg[13], seg[14], seg[15], seg[16], seg[17], seg[18], seg[19], seg[20],
      seg[21], seg[22], seg[23], seg[24], seg[25], seg[26], seg[27], seg[28], seg[29], seg[30],
      bin[0], bin[1], bin[2],
      gseg[0], gseg[1], gseg[2], gseg[3], gseg[4], gseg[5], gseg[6], gseg[7], gseg[8], gseg[9],
      gseg[10], gseg[11], gseg[12], gseg[13], gseg[14], gseg[15], gseg[16], gseg[17], gseg[18],
      gseg[19], gseg[20], gseg[21], gseg[22], gseg[23], gseg[24], gseg[25], gseg[26], gseg[27],
      gseg[28], gseg[29], gseg[30],
      gbin[0], gbin[1], gbin[2], grnd,
      code[0], code[1], code[2], code[3], code[4], code[5], code[6], code[7]
  );

  // the bench clock: 20 MHz, first rising edge at 25.5 ns, mid-swing of its 1 ns edge
  localparam real Period = 50.0;
  initial begin
    #25.5;
    forever begin
      clk = 1'b1;
      #(Period / 2);
      clk = 1'b0;
      #(Period / 2);
    end
  end

  // inputs from the file
  string  inputs_file, record_file, name;
  real    start_ns, stop_ns, at_ns;
  integer fd, level, fields;
  initial begin
    if (!$value$plusargs("inputs=%s", inputs_file) || !$value$plusargs("record=%s", record_file) ||
        !$value$plusargs("start_ns=%f", start_ns) || !$value$plusargs("stop_ns=%f", stop_ns)) begin
      $display("error: +inputs, +record, +start_ns and +stop_ns are needed");
      $fatal(1);
    end
    if (stop_ns <= start_ns) begin
      $display("error: stop_ns %f is not after start_ns %f", stop_ns, start_ns);
      $fatal(1);
    end
    fd = $fopen(inputs_file, "r");
    if (fd == 0) begin
      $display("error: cannot open %s", inputs_file);
      $fatal(1);
    end
    fork
      begin
        #(start_ns);
        $dumpfile(record_file);
        $dumpvars(0, dut);
        #(stop_ns - start_ns);
        $dumpflush;
        $display("recorded %f to %f ns", start_ns, stop_ns);
        $finish;
      end
      while (!$feof(fd)) begin
        fields = $fscanf(fd, "%f %s %d\n", at_ns, name, level);
        if (fields != 3) begin
          $display("error: unreadable line in %s", inputs_file);
          $fatal(1);
        end
        if (at_ns < $realtime) begin
          $display("error: %s at %f ns is out of order", name, at_ns);
          $fatal(1);
        end
        #(at_ns - $realtime);
        if (name == "rst_n") rst_n = level[0];
        else if (name == "en") en = level[0];
        else if (name == "recal") recal = level[0];
        else if (name == "gnt_ref") gnt_ref = level[0];
        else if (name == "gnt_dac") gnt_dac = level[0];
        else if (name == "req_ref") req_ref = level[0];
        else begin
          $display("error: unknown input %s", name);
          $fatal(1);
        end
      end
    join_none
  end

endmodule
