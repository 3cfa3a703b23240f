// Conversions of the real-number model under ct_control, as the model and conversion benches request them.
`timescale 1ns/1ps
module model_run;

  localparam real HALF_PERIOD_NS = 5000.0;   // 100 kHz

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       start = 1'b0;
  logic       long_conv = 1'b1;
  logic       test_mode = 1'b0;
  logic       test_swap = 1'b0;
  logic       test_chop = 1'b0;
  logic       test_vbe = 1'b0;
  logic [2:0] test_dem = 3'd0;
  logic [5:0] trim = 6'd32;
  logic       bs, en, rst_int, chop, swap, test_en, vbe_sel, done;
  logic [5:0] dem;
  logic [12:0] count;

  // With +held_pair the macro keeps mirror pair 0 on its 1I node, as it would without DEM
  logic       held_pair = 1'b0;
  logic [5:0] macro_dem;
  assign macro_dem = held_pair ? 6'b000001 : dem;

  ct_control control (.*);
  cold_trim_rnm macro (.en, .clk, .chop, .swap, .dem(macro_dem), .rst_int, .trim, .test_en, .vbe_sel, .bs);

  always #(HALF_PERIOD_NS) clk = ~clk;

  // EDGE RECORD
  // With +edges, every counted edge prints its decision and the integrator level, for the residue.
  logic record = 1'b0;
  always @(macro.counted)
    if (record) $display("edge %0d %0d %.9e", macro.decisions, control.bs, macro.edge_level);

  task automatic convert(input real temp_c, input integer cycles);
    macro.temp_c = temp_c;
    long_conv = (cycles == 4096);
    @(negedge clk) start = 1'b1;
    @(posedge done);
    @(negedge clk);
    if (count !== macro.ones) begin
      $display("model_run: ct_control counted %0d, the model %0d", count, macro.ones);
      $fatal(1);
    end
    $display("conversion temp_c = %.4f cycles = %0d count = %0d level = %.9e", temp_c, cycles, count, macro.edge_level);
    start = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // The tester reads dVBE with each mirror pair on the 1I node, in both swap states
  task automatic pins(input real temp_c);
    integer p;
    macro.temp_c = temp_c;
    @(negedge clk) test_mode = 1'b1;
    for (p = 0; p < (held_pair ? 1 : 6); p++) begin
      test_dem = p[2:0];
      test_swap = 1'b0;
      repeat (3) @(negedge clk);
      $display("pins_swap0_pair%0d = %.9e", p, macro.dvbe_pins);
      test_swap = 1'b1;
      repeat (3) @(negedge clk);
      $display("pins_swap1_pair%0d = %.9e", p, macro.dvbe_pins);
    end
    test_mode = 1'b0;
    test_swap = 1'b0;
    test_dem = 3'd0;
    repeat (2) @(negedge clk);
  endtask

  // The tester reads Q3's VBE with mirror pair 0 on the 1I node, in the four chop and swap states
  task automatic vbe_pins(input real temp_c);
    integer s;
    macro.temp_c = temp_c;
    @(negedge clk);
    test_mode = 1'b1;
    test_vbe = 1'b1;
    test_dem = 3'd0;
    for (s = 0; s < 4; s++) begin
      {test_chop, test_swap} = s[1:0];
      repeat (3) @(negedge clk);
      $display("pins_vbe_chop%0d_swap%0d = %.9e", s[1], s[0], macro.dvbe_pins);
    end
    test_mode = 1'b0;
    test_vbe = 1'b0;
    test_chop = 1'b0;
    test_swap = 1'b0;
    repeat (2) @(negedge clk);
  endtask

  // REQUESTS
  initial begin
    real temp_c, temp_step;
    integer code, temps, repeats, cycles, t, r;
    if (!$value$plusargs("temp=%f", temp_c)) temp_c = 27.0;
    if (!$value$plusargs("temp_step=%f", temp_step)) temp_step = 0.0;
    if (!$value$plusargs("temps=%d", temps)) temps = 1;
    if (!$value$plusargs("repeat=%d", repeats)) repeats = 1;
    if (!$value$plusargs("cycles=%d", cycles)) cycles = 4096;
    if (!$value$plusargs("code=%d", code)) code = 32;
    if (cycles != 256 && cycles != 4096) begin
      $display("model_run: ct_control runs 256 or 4096 cycles, not %0d", cycles);
      $fatal(1);
    end
    trim = code[5:0];
    record = $test$plusargs("edges");
    held_pair = $test$plusargs("held_pair");
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);

    if ($test$plusargs("pins")) pins(temp_c);
    if ($test$plusargs("vbe_pins")) vbe_pins(temp_c);
    for (t = 0; t < temps; t++)
      for (r = 0; r < repeats; r++)
        convert(temp_c + t * temp_step, cycles);
    $display("model_run: done");
    $finish;
  end

endmodule
