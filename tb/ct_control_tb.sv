// Self-checking testbench of ct_control, driving the real-number model of the macro.
`timescale 1ns/1ps
module ct_control_tb;

  localparam real HALF_PERIOD_NS = 5000.0;   // 100 kHz
  localparam int  WAKE_CYCLES    = 4;
  localparam int  HELD_CYCLES    = 3;        // in DONE before start is dropped
  localparam int  WATCHDOG       = 16;       // cycles past the expected end of a conversion
  localparam int  CATEGORIES     = 7;
  localparam int  PAIRS          = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        long_conv = 1'b0;
  logic        test_mode = 1'b0;
  logic        test_swap = 1'b0;
  logic        test_chop = 1'b0;
  logic        test_vbe = 1'b0;
  logic [2:0]  test_dem = 3'd0;
  logic [5:0]  trim = 6'd32;
  logic        bs, en, rst_int, chop, swap, test_en, vbe_sel, done;
  logic [5:0]  dem;
  logic [12:0] count;

  ct_control control (.*);
  cold_trim_rnm macro (.en, .clk, .chop, .swap, .dem, .rst_int, .trim, .test_en, .vbe_sel, .bs);

  always #(HALF_PERIOD_NS) clk = ~clk;

  // FAILURES
  integer failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0s", what);
  endtask

  // MIRROR PAIRS
  localparam logic [5:0] PAIR_0 = 6'b000001;

  function automatic logic [5:0] pair_of_code(input logic [2:0] code);
    return PAIR_0 << (code >= 3'd6 ? code - 3'd6 : code);
  endfunction

  // the pair that dem selects, or -1 when it is not one-hot
  function automatic int pair_index(input logic [5:0] value);
    for (int k = 0; k < PAIRS; k++)
      if (value === PAIR_0 << k) return k;
    return -1;
  endfunction

  // dem is checked at every falling edge, in reset too, because the core needs exactly one pair on its 1I
  // node whenever it is enabled.
  int    dem_wrong = 0;
  string dem_first;

  always @(negedge clk)
    if (pair_index(dem) < 0) begin
      if (dem_wrong == 0) dem_first = $sformatf("dem %b with en %b and rst_n %b at %0d us", dem, en, rst_n, $time / 1000);
      dem_wrong++;
    end

  // EXPECTED OUTPUTS
  // Period p is the clock period that begins at the p-th rising edge after start is raised (p = 0 is the
  // edge that first samples it), counted here and never read from the controller.
  localparam int EN = 4, RST_INT = 3, CHOP = 2, SWAP = 1, DONE = 0;   // bits of {en, rst_int, chop, swap, done}

  function automatic logic [4:0] expected(input int p, input int cycles, input int stop);
    int k;
    if (p < 0 || p >= stop) return 5'b01000;
    if (p < WAKE_CYCLES) return 5'b11000;
    k = p - WAKE_CYCLES;
    if (k < cycles) return {1'b1, 1'b0, k >= cycles / 2, k >= cycles / 4 && k < 3 * cycles / 4, 1'b0};
    return 5'b01001;
  endfunction

  function automatic string signal_name(input int index);
    case (index)
      EN:      return "en";
      RST_INT: return "rst_int";
      CHOP:    return "chop";
      SWAP:    return "swap";
      default: return "done";
    endcase
  endfunction

  function automatic string period_name(input int p, input int cycles);
    if (p < 0) return "before start";
    if (p < WAKE_CYCLES) return $sformatf("wake cycle %0d", p);
    if (p < WAKE_CYCLES + cycles) return $sformatf("conversion cycle %0d", p - WAKE_CYCLES);
    return $sformatf("cycle %0d after the last", p - WAKE_CYCLES - cycles);
  endfunction

  // MISMATCH RECORD
  // Mismatches are gathered per category over a whole run, and each category that has any is one failure.
  localparam int WAKE = 0, CONVERSION = 1, CHOP_WINDOW = 2, SWAP_WINDOW = 3, DONE_STATE = 4, ABORT = 5,
                 PAIR_SHARE = 6;

  int    wrong [0:CATEGORIES-1];
  string first [0:CATEGORIES-1];

  function automatic string category_name(input int category);
    case (category)
      WAKE:        return "wake";
      CONVERSION:  return "conversion";
      CHOP_WINDOW: return "chop window";
      SWAP_WINDOW: return "swap window";
      DONE_STATE:  return "done";
      ABORT:       return "abort";
      default:     return "mirror pair share";
    endcase
  endfunction

  function automatic int category_of(input int index, input int p, input int cycles, input int stop);
    if (p >= stop && stop < WAKE_CYCLES + cycles) return ABORT;
    if (index == CHOP) return CHOP_WINDOW;
    if (index == SWAP) return SWAP_WINDOW;
    if (index == DONE || p >= WAKE_CYCLES + cycles) return DONE_STATE;
    if (p <= WAKE_CYCLES) return WAKE;
    return CONVERSION;
  endfunction

  task automatic note(input int category, input string what);
    if (wrong[category] == 0) first[category] = what;
    wrong[category]++;
  endtask

  task automatic clear_record();
    for (int c = 0; c < CATEGORIES; c++) begin
      wrong[c] = 0;
      first[c] = "";
    end
  endtask

  task automatic report(input string label);
    for (int c = 0; c < CATEGORIES; c++)
      if (wrong[c] > 0)
        fail($sformatf("%0s, %0s: %0s (%0d mismatches)", category_name(c), label, first[c], wrong[c]));
  endtask

  task automatic compare_period(input int p, input int cycles, input int stop);
    logic [4:0] want, seen;
    want = expected(p, cycles, stop);
    seen = {en, rst_int, chop, swap, done};
    for (int i = 0; i < 5; i++)
      if (seen[i] !== want[i])
        note(category_of(i, p, cycles, stop),
             $sformatf("%0s %0s, expected %b, seen %b", signal_name(i), period_name(p, cycles), want[i], seen[i]));
    if (test_en !== 1'b0)
      note(category_of(EN, p, cycles, stop), $sformatf("test_en %0s, expected 0, seen %b", period_name(p, cycles), test_en));
    if (vbe_sel !== 1'b0)
      note(category_of(EN, p, cycles, stop), $sformatf("vbe_sel %0s, expected 0, seen %b", period_name(p, cycles), vbe_sel));
    if ((p < WAKE_CYCLES || p >= WAKE_CYCLES + cycles || p >= stop) && dem !== PAIR_0)
      note(category_of(EN, p, cycles, stop),
           $sformatf("dem %0s, expected %b, seen %b", period_name(p, cycles), PAIR_0, dem));
  endtask

  // PAIR SHARES
  // Each pair must hold for 10 or 11 cycles of every quarter at N = 256, and 170 or 171 at N = 4096, in one
  // run. The quarters are counted here from start, so a quarter is also one chop and swap state.
  int share [0:3][0:PAIRS-1];
  int runs  [0:3][0:PAIRS-1];

  task automatic clear_shares();
    for (int q = 0; q < 4; q++)
      for (int k = 0; k < PAIRS; k++) begin
        share[q][k] = 0;
        runs[q][k]  = 0;
      end
  endtask

  task automatic tally(input int cycle, input int cycles, inout int previous);
    int quarter, pair;
    quarter = cycle / (cycles / 4);
    pair = pair_index(dem);
    if (pair >= 0) begin
      share[quarter][pair]++;
      if (cycle % (cycles / 4) == 0 || pair != previous) runs[quarter][pair]++;
    end
    previous = pair;
  endtask

  task automatic check_shares(input int cycles, input int completed);
    int length, least;
    length = cycles / 4;
    least  = length / PAIRS;
    for (int q = 0; q < 4 && (q + 1) * length <= completed; q++)
      for (int k = 0; k < PAIRS; k++)
        if (share[q][k] < least || share[q][k] > least + 1 || runs[q][k] != 1)
          note(PAIR_SHARE, $sformatf("pair %0d in quarter %0d (chop %0d, swap %0d), expected %0d or %0d cycles in one run, seen %0d in %0d",
                                     k, q, q >= 2, q == 1 || q == 2, least, least + 1, share[q][k], runs[q][k]));
  endtask

  // CONVERSION
  // A run drops start after abort_cycle conversion cycles, or after HELD_CYCLES in DONE when abort_cycle is negative.
  // With test_from at 0 or more, test_mode and test_swap are raised for ten cycles from that conversion cycle,
  // test_dem, test_chop and test_vbe change at every cycle of the run, and the conversion must not notice.
  // Every period is sampled at the falling edge, half a period after the registers load.
  task automatic conversion(input real temp_c, input int cycles, input int abort_cycle, input int test_from);
    string label;
    int    p, stop, end_period, checked_count;
    int    previous = -1;
    logic [12:0] held;

    label = $sformatf("N %0d at %0.1f C", cycles, temp_c);
    if (abort_cycle >= 0) label = {label, $sformatf(", aborted in conversion cycle %0d", abort_cycle)};
    if (test_from >= 0)
      label = {label, $sformatf(", test_mode raised in conversion cycle %0d, test_dem, test_chop and test_vbe changing", test_from)};
    clear_record();
    clear_shares();
    macro.temp_c = temp_c;

    @(negedge clk);
    long_conv = (cycles == 4096);
    compare_period(-1, cycles, 1 << 30);
    start = 1'b1;

    end_period = WAKE_CYCLES + cycles;
    stop = abort_cycle >= 0 ? WAKE_CYCLES + abort_cycle + 1 : end_period + HELD_CYCLES;
    checked_count = 0;
    held = 'x;
    p = 0;
    while (p < stop + 3 || (abort_cycle < 0 && !checked_count && p < end_period + WATCHDOG)) begin
      @(negedge clk);
      compare_period(p, cycles, stop);
      if (p >= WAKE_CYCLES && p < WAKE_CYCLES + cycles && p < stop) tally(p - WAKE_CYCLES, cycles, previous);

      // count and DONE
      if (abort_cycle < 0 && !checked_count && done === 1'b1 && p >= end_period) begin
        checked_count = 1;
        held = count;
        if (count !== macro.ones)
          fail($sformatf("count, %0s: ct_control counted %0d, the model %0d", label, count, macro.ones));
        if (macro.decisions != cycles)
          fail($sformatf("count, %0s: the model counted %0d decisions, not %0d", label, macro.decisions, cycles));
        if (macro.ones == 0 || macro.ones == cycles)
          fail($sformatf("count, %0s: the model's bitstream never toggled (%0d ones), so the count proves nothing",
                         label, macro.ones));
        $display("conversion %0s: count %0d, model %0d", label, count, macro.ones);
      end
      if (checked_count && p < stop && count !== held)
        note(DONE_STATE, $sformatf("count %0s, expected %0d held, seen %0d", period_name(p, cycles), held, count));

      if (p == stop - 1) start = 1'b0;
      if (test_from >= 0 && p == WAKE_CYCLES + test_from - 1) {test_mode, test_swap} = 2'b11;
      if (test_from >= 0 && p == WAKE_CYCLES + test_from + 9) {test_mode, test_swap} = 2'b00;
      if (test_from >= 0) begin
        test_dem = test_dem + 3'd3;
        {test_vbe, test_chop} = {test_vbe, test_chop} + 2'd1;
      end
      p++;
    end
    test_dem  = 3'd0;
    test_chop = 1'b0;
    test_vbe  = 1'b0;

    if (abort_cycle < 0 && !checked_count)
      fail($sformatf("count, %0s: done never came within %0d cycles of start, so the count was not checked",
                     label, end_period + WATCHDOG));
    check_shares(cycles, abort_cycle >= 0 ? abort_cycle + 1 : cycles);
    report(label);
  endtask

  // TEST MODE
  // test_swap, test_chop, test_vbe and test_dem change at every falling edge, and each value must show one clock
  // later, not before. test_chop and test_swap pass through all four chop and swap states. Once test_mode falls,
  // the other test inputs are held high and must be ignored.
  task automatic test_pins();
    logic [7:0]  swaps = 8'b01011000;   // test_swap, one value a cycle from bit 0
    logic [7:0]  chops = 8'b10010101;   // test_chop, likewise
    logic [7:0]  reads = 8'b11001011;   // test_vbe, likewise
    logic [2:0]  codes [0:7];           // test_dem, every code once, each pair unlike the one before
    logic        chop_in, swap_in, vbe_in;
    logic [2:0]  code;
    logic [12:0] shown;                 // {en, rst_int, chop, swap, test_en, vbe_sel, done, dem}
    int          bad = 0;
    string       what;

    codes = '{3'd3, 3'd6, 3'd2, 3'd7, 3'd5, 3'd0, 3'd4, 3'd1};
    @(negedge clk);
    test_mode = 1'b1;
    test_swap = swaps[0];
    test_chop = chops[0];
    test_vbe  = reads[0];
    test_dem  = codes[0];
    for (int p = 0; p < 10; p++) begin
      chop_in = test_chop;
      swap_in = test_swap;
      vbe_in  = test_vbe;
      code    = test_dem;
      shown   = {en, rst_int, chop, swap, test_en, vbe_sel, done, dem};
      what    = "";
      #(HALF_PERIOD_NS / 2);
      if ({en, rst_int, chop, swap, test_en, vbe_sel, done, dem} !== shown)
        what = $sformatf("cycle %0d of test mode, test_chop %b, test_swap %b, test_vbe %b, test_dem %0d: the outputs changed before the clock edge, en rst_int chop swap test_en vbe_sel done dem from %b to %b",
                         p, chop_in, swap_in, vbe_in, code, shown, {en, rst_int, chop, swap, test_en, vbe_sel, done, dem});
      @(negedge clk);
      if (p < 8) begin
        if (what == "" && (en !== 1'b1 || test_en !== 1'b1 || rst_int !== 1'b1 || chop !== chop_in || swap !== swap_in ||
                           vbe_sel !== vbe_in || done !== 1'b0 || dem !== pair_of_code(code)))
          what = $sformatf("cycle %0d of test mode, test_chop %b, test_swap %b, test_vbe %b, test_dem %0d: en %b, test_en %b, rst_int %b, chop %b, swap %b, vbe_sel %b, done %b, dem %b",
                           p, chop_in, swap_in, vbe_in, code, en, test_en, rst_int, chop, swap, vbe_sel, done, dem);
        if (p < 7) begin
          test_swap = swaps[p + 1];
          test_chop = chops[p + 1];
          test_vbe  = reads[p + 1];
          test_dem  = codes[p + 1];
        end else begin
          test_mode = 1'b0;
          test_swap = 1'b1;
          test_chop = 1'b1;
          test_vbe  = 1'b1;
          test_dem  = 3'd5;
        end
      end else if (what == "" && (en !== 1'b0 || test_en !== 1'b0 || rst_int !== 1'b1 || chop !== 1'b0 || swap !== 1'b0 ||
                                  vbe_sel !== 1'b0 || done !== 1'b0 || dem !== PAIR_0))
        what = $sformatf("cycle %0d after test mode, test_chop %b, test_swap %b, test_vbe %b, test_dem %0d: en %b, test_en %b, rst_int %b, chop %b, swap %b, vbe_sel %b, done %b, dem %b",
                         p - 8, chop_in, swap_in, vbe_in, code, en, test_en, rst_int, chop, swap, vbe_sel, done, dem);
      if (what != "") begin
        if (bad == 0) fail($sformatf("test mode: %0s", what));
        bad++;
      end
    end
    test_swap = 1'b0;
    test_chop = 1'b0;
    test_vbe  = 1'b0;
    test_dem  = 3'd0;
  endtask

  // RESET
  task automatic idle_outputs(input string label, input string when);
    if (en !== 1'b0 || rst_int !== 1'b1 || chop !== 1'b0 || swap !== 1'b0 || test_en !== 1'b0 || vbe_sel !== 1'b0 ||
        done !== 1'b0 || count !== '0 || dem !== PAIR_0)
      fail($sformatf("reset, %0s, %0s: en %b, rst_int %b, chop %b, swap %b, test_en %b, vbe_sel %b, done %b, count %0d, dem %b",
                     label, when, en, rst_int, chop, swap, test_en, vbe_sel, done, count, dem));
  endtask

  // rst_n falls a quarter period after a rising edge, and the outputs must clear at once, with no edge.
  task automatic reset_in(input string label, input logic [4:0] intended, input logic [1:0] test_intended,
                          input logic [5:0] dem_intended);   // {en, rst_int, chop, swap, done}, {test_en, vbe_sel}
    @(posedge clk);
    #(HALF_PERIOD_NS / 2);
    if ({en, rst_int, chop, swap, done} !== intended || {test_en, vbe_sel} !== test_intended || dem !== dem_intended)
      fail($sformatf("reset, %0s: the state before reset is not the one intended (en %b, rst_int %b, chop %b, swap %b, test_en %b, vbe_sel %b, done %b, dem %b)",
                     label, en, rst_int, chop, swap, test_en, vbe_sel, done, dem));
    rst_n = 1'b0;
    #1;
    idle_outputs(label, "as rst_n falls");
    repeat (2) begin
      @(negedge clk);
      idle_outputs(label, "with rst_n held low");
    end
    start = 1'b0;
    test_mode = 1'b0;
    test_swap = 1'b0;
    test_chop = 1'b0;
    test_vbe = 1'b0;
    test_dem = 3'd0;
    rst_n = 1'b1;
    repeat (2) begin
      @(negedge clk);
      idle_outputs(label, "after rst_n rises");
    end
  endtask

  task automatic resets();
    // mid-conversion, with chop and swap high and pair 5 in its slot
    macro.temp_c = 27.0;
    @(negedge clk);
    long_conv = 1'b0;
    start = 1'b1;
    repeat (WAKE_CYCLES + 3 * 256 / 4 - 8) @(negedge clk);
    reset_in("in conversion", 5'b10110, 2'b00, 6'b100000);

    // in DONE
    @(negedge clk);
    start = 1'b1;
    repeat (WAKE_CYCLES + 256 + 2) @(negedge clk);
    reset_in("in DONE", 5'b01001, 2'b00, PAIR_0);

    // in test mode, with pair 4, both chop and swap high and VBE selected
    @(negedge clk);
    test_mode = 1'b1;
    test_swap = 1'b1;
    test_chop = 1'b1;
    test_vbe = 1'b1;
    test_dem = 3'd4;
    repeat (3) @(negedge clk);
    reset_in("in test mode", 5'b11110, 2'b11, 6'b010000);
  endtask

  // SEQUENCE
  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);
    idle_outputs("power-up", "after rst_n rises");

    conversion(-40.0, 256, -1, -1);
    conversion(27.0, 256, -1, -1);
    conversion(105.0, 256, -1, -1);
    conversion(-40.0, 4096, -1, -1);
    conversion(27.0, 4096, -1, -1);
    conversion(105.0, 4096, -1, -1);

    conversion(27.0, 256, 150, -1);
    conversion(27.0, 4096, 1100, -1);
    conversion(27.0, 256, -1, -1);
    conversion(27.0, 256, -1, 97);
    conversion(27.0, 4096, -1, 2000);
    conversion(27.0, 256, -1, 248);

    test_pins();
    resets();
    conversion(27.0, 256, -1, -1);

    if (dem_wrong > 0) fail($sformatf("one-hot dem: %0s (%0d falling edges)", dem_first, dem_wrong));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
