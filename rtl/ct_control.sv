// Conversion control and decimating counter for the cold-trim sensor.
module ct_control (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,       // level: held high for a conversion, low to abort or acknowledge
  input  logic        long_conv,   // 1: 4096 cycles, 0: 256 cycles
  input  logic        test_mode,   // tester, from IDLE: macro on, test pins connected
  input  logic        test_swap,   // diode swap state held in test mode
  input  logic        test_chop,   // chop phase held in test mode
  input  logic        test_vbe,    // test mode: Q3's VBE on the test pins in place of dVBE
  input  logic [2:0]  test_dem,    // mirror pair held in test mode; 6 and 7 select pairs 0 and 1
  input  logic        bs,
  output logic        en,
  output logic        rst_int,
  output logic        chop,
  output logic        swap,
  output logic        test_en,
  output logic        vbe_sel,     // the test pins carry Q3's VBE
  output logic [5:0]  dem,         // one-hot: the mirror pair that feeds the 1I node
  output logic        done,
  output logic [12:0] count
);

  localparam int WAKE_CYCLES = 4;

  typedef enum logic [1:0] {IDLE, WAKE, CONVERT, DONE} state_t;

  state_t      state;
  logic [11:0] cycle;
  logic [11:0] last;
  logic [11:0] quarter;

  assign last    = long_conv ? 12'd4095 : 12'd255;
  assign quarter = long_conv ? 12'd1024 : 12'd64;

  // STATE AND COUNTERS
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cycle <= '0;
      count <= '0;
    end else if (!start && (state == WAKE || state == CONVERT || state == DONE)) begin
      state <= IDLE;
      cycle <= '0;
    end else begin
      case (state)
        IDLE: if (start && !test_mode) begin
          state <= WAKE;
          cycle <= '0;
          count <= '0;
        end
        WAKE: if (cycle == WAKE_CYCLES - 1) begin
          state <= CONVERT;
          cycle <= '0;
        end else begin
          cycle <= cycle + 12'd1;
        end
        // bs sampled here is the decision taken at the previous edge
        CONVERT: begin
          count <= count + {12'd0, bs};
          if (cycle == last) begin
            state <= DONE;
            cycle <= '0;
          end else begin
            cycle <= cycle + 12'd1;
          end
        end
        default: ;
      endcase
    end
  end

  // REGISTERED OUTPUTS
  // chop and swap follow the cycle that starts at this edge, so they are decoded from the next count
  logic [11:0] next_cycle;
  logic        converting_next;

  always_comb begin
    converting_next = 1'b0;
    next_cycle      = '0;
    if (start) begin
      if (state == WAKE && cycle == WAKE_CYCLES - 1) begin
        converting_next = 1'b1;
        next_cycle      = '0;
      end else if (state == CONVERT && cycle != last) begin
        converting_next = 1'b1;
        next_cycle      = cycle + 12'd1;
      end
    end
  end

  // test_mode acts only from IDLE, so raising it during a conversion changes nothing
  logic testing;
  assign testing = test_mode && state == IDLE;

  // MIRROR PAIR
  // Every quarter is cut into six slots of 10 or 11 cycles, one for each pair, so that each pair sees every
  // chop and swap state equally. Out of a conversion pair 0 holds, because the core needs one pair on its 1I
  // node whenever it is enabled.
  logic [11:0] in_quarter;
  logic [13:0] sixfold;
  logic [2:0]  slot;
  logic [2:0]  position;

  assign in_quarter = long_conv ? {2'b00, next_cycle[9:0]} : {6'd0, next_cycle[5:0]};
  assign sixfold    = {in_quarter, 2'b00} + {1'b0, in_quarter, 1'b0};
  assign slot       = long_conv ? sixfold[12:10] : sixfold[8:6];
  assign position   = converting_next ? slot
                    : testing ? ((test_dem >= 3'd6) ? test_dem - 3'd6 : test_dem)
                    : 3'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en      <= 1'b0;
      rst_int <= 1'b1;
      chop    <= 1'b0;
      swap    <= 1'b0;
      test_en <= 1'b0;
      vbe_sel <= 1'b0;
      dem     <= 6'b000001;
      done    <= 1'b0;
    end else begin
      en      <= (start && !testing && state != DONE && !(state == CONVERT && cycle == last)) || testing;
      rst_int <= !converting_next;
      chop    <= converting_next ? (next_cycle >= (quarter << 1)) : (testing && test_chop);
      swap    <= converting_next ? (next_cycle >= quarter && next_cycle < 3 * quarter)
                                 : (testing && test_swap);
      test_en <= testing;
      vbe_sel <= testing && test_vbe;
      dem     <= 6'b000001 << position;
      done    <= start && ((state == CONVERT && cycle == last) || state == DONE);
    end
  end

endmodule
