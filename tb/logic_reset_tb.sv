`timescale 1ns / 1ps

// Reset test: chips of the real-number model whose inputs are unknown or toggling before and into
// rst_n, then known; from rst_n falling on, any unknown done, fail or code, or a NaN iout, counts.
module logic_reset_tb;

  localparam int Chips = 4;

  logic clk = 1'b0;
  initial begin
    #25.5 clk = 1'b1;
    forever #25 clk = ~clk;
  end

  int unknowns = 0, shown = 0;
  bit finished [1:Chips];
  initial for (int n = 1; n <= Chips; n++) finished[n] = 1'b0;

  for (genvar k = 1; k <= Chips; k++) begin : chip
    real        vdd = 1.2, vss = 0.0, vref = 0.8, iref = 20.0e-6, iout;
    logic       clk_in = 1'bx, rst_n = 1'bx, en = 1'bx, recal = 1'bx;
    logic       done, fail;
    logic [7:0] code;
    bit         watching = 1'b0, clock_known = 1'b0;
    int         seed = 17 * k;

    // a pseudo-random 0, 1 or x, from a fixed seed a chip
    function automatic logic level();
      case ($unsigned($random(seed)) % 3)
        0: level = 1'b0;
        1: level = 1'b1;
        default: level = 1'bx;
      endcase
    endfunction

    scout_bias_model dut (
        .vdd(vdd), .vss(vss), .vref(vref), .iref(iref), .iout(iout), .clk(clk_in), .rst_n(rst_n), .en(en),
        .recal(recal), .done(done), .fail(fail), .code(code));

    always @(clk) if (clock_known) clk_in = clk;

    // outputs, read at every clock edge and every output change once rst_n has fallen
    task automatic look(input string when);
      if (!watching) return;
      if (^{done, fail, code} === 1'bx || iout != iout) begin
        unknowns++;
        if (shown < 20) begin
          shown++;
          $display("UNKNOWN chip %0d at %0t ps (%s): done %b fail %b code %b iout %g", k, $time, when, done,
                   fail, code, iout);
        end
      end
    endtask
    always @(clk) look("clock edge");
    always @(done or fail or code) look("output change");

    // a real input unknown is NaN
    function automatic real pick(input real a, input real b, input real c);
      case ($unsigned($random(seed)) % 4)
        0: return a;
        1: return b;
        2: return c;
        default: return 0.0 / 0.0;
      endcase
    endfunction

    // inputs unknown and toggling every 7 ns
    task automatic scramble(input realtime span, input bit with_reset);
      realtime t_end;
      t_end = $realtime + span;
      while ($realtime < t_end) begin
        #7;
        clk_in = level();
        en     = level();
        recal  = level();
        if (with_reset) rst_n = level();
        vdd  = $unsigned($random(seed)) % 2 ? 1.08 : 1.32;
        vref = pick(vdd, vdd - 0.4, 0.0);
        iref = pick(0.0, 10.0e-6, 20.0e-6);
      end
    endtask

    task automatic settle_inputs(input logic en_level);
      vdd  = 1.2;
      vref = vdd - 0.4;
      iref = 20.0e-6;
      recal = 1'b0;
      en = en_level;
      clock_known = 1'b1;
      clk_in = clk;
    endtask

    task automatic wait_done(input realtime limit);
      realtime t_limit;
      t_limit = $realtime + limit;
      while (done !== 1'b1 && $realtime < t_limit) @(posedge clk);
      if (done !== 1'b1) begin
        unknowns++;
        $display("UNKNOWN chip %0d: done did not rise within %0.0f ns", k, limit);
      end else $display("chip %0d: done at %0.0f ns, code %0d, fail %b", k, $realtime, code, fail);
    endtask

    initial begin
      case (k)
        // everything unknown and toggling, then rst_n while the others still toggle
        1: begin
          scramble(300.0, 1'b1);
          rst_n = 1'b0;
          #1 watching = 1'b1;
          scramble(300.0, 1'b0);
          settle_inputs(1'b0);
          #200 rst_n = 1'b1;
          #200 en = 1'b1;
          wait_done(20000.0);
          #2000 recal = 1'b1;
          #100 recal = 1'b0;
          #500 wait_done(20000.0);
          en = 1'b0;
          #2000 en = 1'b1;
          wait_done(20000.0);
        end
        // en high through rst_n: released, it calibrates
        2: begin
          scramble(200.0, 1'b1);
          rst_n = 1'b0;
          #1 watching = 1'b1;
          scramble(100.0, 1'b0);
          settle_inputs(1'b1);
          #300 rst_n = 1'b1;
          wait_done(20000.0);
        end
        // rst_n in a search, with en and recal unknown while it is low
        3: begin
          scramble(150.0, 1'b1);
          rst_n = 1'b0;
          #1 watching = 1'b1;
          settle_inputs(1'b0);
          #200 rst_n = 1'b1;
          #200 en = 1'b1;
          #3000 rst_n = 1'b0;
          scramble(200.0, 1'b0);
          settle_inputs(1'b1);
          #100 rst_n = 1'b1;
          wait_done(20000.0);
        end
        // rst_n in hold, the clock unknown while it is low
        4: begin
          scramble(100.0, 1'b1);
          rst_n = 1'b0;
          #1 watching = 1'b1;
          settle_inputs(1'b0);
          #200 rst_n = 1'b1;
          #200 en = 1'b1;
          wait_done(20000.0);
          #1000 rst_n = 1'b0;
          clock_known = 1'b0;
          clk_in = 1'bx;
          #300 settle_inputs(1'b1);
          #100 rst_n = 1'b1;
          wait_done(20000.0);
        end
        default: ;
      endcase
      #1000 finished[k] = 1'b1;
    end
  end

  initial begin
    bit all_done;
    all_done = 1'b0;
    while (!all_done && $realtime < 100000.0) begin
      #1000;
      all_done = 1'b1;
      for (int n = 1; n <= Chips; n++) if (!finished[n]) all_done = 1'b0;
    end
    for (int n = 1; n <= Chips; n++) if (!finished[n]) begin
      unknowns++;
      $display("UNKNOWN chip %0d: its sequence did not finish within 100 us", n);
    end
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
