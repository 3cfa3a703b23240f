// Reset test of ct_control in Icarus, with every input but rst_n unknown while reset is held.
`timescale 1ns/1ps
module reset_test;

  localparam real HALF_PERIOD_NS = 5000.0;   // 100 kHz
  localparam int  BITS           = 26;

  logic        clk, rst_n, start, long_conv, test_mode, test_swap, test_chop, test_vbe, bs;   // x until driven
  logic [2:0]  test_dem;                                                                  // x until driven
  logic        en, rst_int, chop, swap, test_en, vbe_sel, done;
  logic [5:0]  dem;
  logic [12:0] count;

  ct_control control (.*);

  // UNKNOWN BITS
  // A bit found x or z at any look is counted once.
  logic [BITS-1:0] unknown = '0;

  function automatic string bit_name(input int index);
    case (index)
      25:      return "en";
      24:      return "rst_int";
      23:      return "chop";
      22:      return "swap";
      21:      return "test_en";
      20:      return "vbe_sel";
      19:      return "done";
      default: if (index >= 13) return $sformatf("dem[%0d]", index - 13);
               else return $sformatf("count[%0d]", index);
    endcase
  endfunction

  task automatic look(input string when);
    logic [BITS-1:0] outputs;
    outputs = {en, rst_int, chop, swap, test_en, vbe_sel, done, dem, count};
    for (int i = BITS - 1; i >= 0; i--)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1 && !unknown[i]) begin
        unknown[i] = 1'b1;
        $display("UNKNOWN %0s is %b %0s", bit_name(i), outputs[i], when);
      end
  endtask

  task automatic cycles(input int number, input string when);
    repeat (number) begin
      @(posedge clk);
      #1 look(when);
      @(negedge clk);
      look(when);
    end
  endtask

  // CLOCK
  initial begin
    wait (clk === 1'b0);
    forever #(HALF_PERIOD_NS) clk = ~clk;
  end

  // SEQUENCE
  initial begin
    // reset with the clock unknown too, so only rst_n can clear the registers
    #1 rst_n = 1'b0;
    #1 look("with rst_n low and the clock unknown");

    clk = 1'b0;
    cycles(3, "with rst_n low and the clock running");

    start = 1'b0;
    long_conv = 1'b0;
    test_mode = 1'b0;
    test_swap = 1'b0;
    test_chop = 1'b0;
    test_vbe = 1'b0;
    test_dem = 3'd0;
    bs = 1'b0;
    rst_n = 1'b1;
    cycles(3, "after rst_n rises");

    start = 1'b1;
    cycles(4, "in the wake");
    bs = 1'b1;
    cycles(4, "in the conversion");
    start = 1'b0;
    cycles(2, "after the abort");

    test_mode = 1'b1;
    test_swap = 1'b1;
    test_chop = 1'b1;
    test_vbe = 1'b1;
    test_dem = 3'd7;
    cycles(3, "in test mode");
    test_mode = 1'b0;
    cycles(2, "after test mode");

    $display("reset_unknowns = %0d", $countones(unknown));
    $finish;
  end

endmodule
