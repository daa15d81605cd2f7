`timescale 1ns / 1ps

// One calibration of the model as a chip sees it, with the whole-circuit benches' timing:
// plusargs +iref=A +vdd=V +vref=V, and the model's own +scout_bias_params=FILE +scout_bias_seed=N.
module model_calibrate_tb;

  real  vdd = 1.2, vss = 0.0, vref, iref = 20.0e-6, iout;
  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, recal = 1'b0;
  logic done, fail;
  logic [7:0] code;

  scout_bias_model dut (.*);

  // 20 MHz, first rising edge at 25.5 ns as in the whole-circuit benches
  initial begin
    #25.5 clk = 1'b1;
    forever #25 clk = ~clk;
  end

  realtime t_en, t_done;

  initial begin
    if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
    if (!$value$plusargs("vref=%f", vref)) vref = vdd - 0.4;
    if (!$value$plusargs("iref=%f", iref)) iref = 20.0e-6;
    #100 rst_n = 1'b1;
    #100 en = 1'b1;
    t_en = $realtime;
    fork : wait_done
      begin
        @(posedge done);
        t_done = $realtime;
        // the output as it stands at done, once the model's update at that edge is in
        #0.001;
        $display("code = %0d", code);
        $display("fail = %0d", fail);
        $display("done_us = %.4f", (t_done - t_en) / 1000.0);
        $display("iout_done_ua = %.6f", iout * 1.0e6);
        $finish;
      end
      begin
        #20us;
        $display("done_us = timeout");
        $fatal(1, "done did not rise within 20 us of en");
      end
    join
  end

endmodule
