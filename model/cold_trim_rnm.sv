// Real-number model of the cold-trim macro, with its parameters read from a block-run file.
`timescale 1ns/1ps
module cold_trim_rnm (
  input  logic       en,
  input  logic       clk,
  input  logic       chop,
  input  logic       swap,
  input  logic [5:0] dem,
  input  logic       rst_int,
  input  logic [5:0] trim,
  input  logic       test_en,
  input  logic       vbe_sel,
  output logic       bs
);

  localparam real K_Q    = 8.617333262e-5;  // k/q, V/K
  localparam real KELVIN = 273.15;
  localparam real LN5    = 1.6094379124341003;
  localparam int  PAIRS  = 6;
  localparam int  HELD   = 0;                 // the mirror pair on the 1I node in the block runs
  localparam int  MOVE_CYCLES = 3;            // clock cycles of a DEM move's transient

  // DIE AND INTEGRATOR STATE
  real    temp_c = 27.0;       // die temperature, set by the testbench
  real    out;                 // integrator output less vcm, V
  real    slope;               // dout/dt, V/s
  real    last_time;           // of the last update, s
  real    dvbe_pins;           // dvbe_p less dvbe_n, valid while test_en
  integer ones;                // own count of the decisions that steered Ibe in a conversion
  integer decisions;           // cycles counted
  real    edge_level;          // out at the last counted edge
  event   counted;

  localparam real DECISION_NS = 2.0;

  // PARAMETERS, PER CHOP AND SWAP STATE {chop, swap}
  real t0_k;                                     // reference temperature of the fitted forms
  real n_c0 [0:3], n_c1 [0:3], n_c2 [0:3];       // emission coefficient of dVBE
  real vos_c0 [0:3], vos_c1 [0:3], vos_c2 [0:3];  // amplifier input difference
  real g_c0 [0:3], g_c1 [0:3], g_c2 [0:3];       // Iptat copy per volt across R1 (1/R1 times the copy)
  real vg0 [0:3], vbe0 [0:3], eta [0:3];         // Q3
  real r2_c0 [0:3], r2_c1 [0:3], r2_c2 [0:3];    // VBE over the Ibe copy at code 32
  real pin_error [0:1];                          // test pins against the core's dVBE, per swap state
  real vbe_pin_error [0:3];                      // test pins against Q3's VBE, per chop and swap state
  real segment_in [0:5], segment_out [0:5];      // ladder segments over R2 at code 32, kept and bypassed
  real pair_c0 [0:5], pair_c1 [0:5], pair_c2 [0:5];  // each mirror pair's current over the mean pair's
  real move_ptat_c0 [0:2], move_ptat_c1 [0:2], move_ptat_c2 [0:2];  // Iptat copy's change in each cycle after a move
  real move_be_c0 [0:2], move_be_c1 [0:2], move_be_c2 [0:2];        // the same of the Ibe copy
  real cap_f;                                    // integrator feedback capacitor
  real comparator_offset;                        // V, at the output

  // PARAMETER FILE
  // Each line holds a name and a value in this exact order, so a missing or reordered line stops the run.
  // Lines that begin with # are skipped.
  integer file;
  reg [8*32-1:0]  found;
  reg [8*160-1:0] line;

  task automatic read(input [8*32-1:0] name, output real value);
    integer items;
    do begin
      line = "";
      found = "";
      items = ($fgets(line, file) > 0) ? $sscanf(line, "%s %f", found, value) : -1;
    end while (items >= 0 && (found == "#" || found == ""));
    if (items != 2 || found != name) begin
      $display("model: parameter file has %0s where %0s is expected", found, name);
      $fatal(1);
    end
  endtask

  initial begin : load
    string path;
    integer s, k;
    if (!$value$plusargs("params=%s", path)) begin
      $display("model: no +params=FILE");
      $fatal(1);
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("model: cannot open %0s", path);
      $fatal(1);
    end
    read("t0_k", t0_k);
    for (s = 0; s < 4; s++) begin
      read("n_c0", n_c0[s]);     read("n_c1", n_c1[s]);     read("n_c2", n_c2[s]);
      read("vos_c0", vos_c0[s]); read("vos_c1", vos_c1[s]); read("vos_c2", vos_c2[s]);
      read("g_c0", g_c0[s]);     read("g_c1", g_c1[s]);     read("g_c2", g_c2[s]);
      read("vg0", vg0[s]);       read("vbe0", vbe0[s]);     read("eta", eta[s]);
      read("r2_c0", r2_c0[s]);   read("r2_c1", r2_c1[s]);   read("r2_c2", r2_c2[s]);
    end
    read("pin_error", pin_error[0]);
    read("pin_error", pin_error[1]);
    for (s = 0; s < 4; s++) read("vbe_pin_error", vbe_pin_error[s]);
    for (k = 0; k < 6; k++) begin
      read("segment_in", segment_in[k]);
      read("segment_out", segment_out[k]);
    end
    for (k = 0; k < PAIRS; k++) begin
      read("pair_c0", pair_c0[k]); read("pair_c1", pair_c1[k]); read("pair_c2", pair_c2[k]);
    end
    for (k = 0; k < MOVE_CYCLES; k++) begin
      read("move_ptat_c0", move_ptat_c0[k]); read("move_ptat_c1", move_ptat_c1[k]); read("move_ptat_c2", move_ptat_c2[k]);
    end
    for (k = 0; k < MOVE_CYCLES; k++) begin
      read("move_be_c0", move_be_c0[k]); read("move_be_c1", move_be_c1[k]); read("move_be_c2", move_be_c2[k]);
    end
    read("cap_f", cap_f);
    read("comparator_offset", comparator_offset);
    $fclose(file);
  end

  // DEVICE EQUATIONS
  function automatic real kelvin();
    return temp_c + KELVIN;
  endfunction

  function automatic real poly(input real c0, input real c1, input real c2);
    real x;
    x = kelvin() - t0_k;
    return c0 + c1 * x + c2 * x * x;
  endfunction

  // MIRROR PAIRS
  // Pair p on the 1I node sets the mirror ratio, and pg moves so that pair p carries dVBE over R1, which
  // scales every Iptat copy by the held pair's current over pair p's.
  function automatic real share(input integer p);
    return poly(pair_c0[p], pair_c1[p], pair_c2[p]);
  endfunction

  function automatic real mirror_ratio(input integer p);
    real total;
    integer k;
    total = 0.0;
    for (k = 0; k < PAIRS; k++) total += share(k);
    return (total - share(p)) / share(p);
  endfunction

  function automatic integer pair();
    integer k;
    if ($isunknown(dem) || $countones(dem) != 1) begin
      $display("model: dem = %b is not one-hot while the macro is on", dem);
      $fatal(1);
    end
    for (k = 0; k < PAIRS; k++)
      if (dem[k]) return k;
  endfunction

  // DEVICE EQUATIONS, PER CHOP AND SWAP STATE s AND MIRROR PAIR p
  function automatic real dvbe(input integer s, input integer p);
    return poly(n_c0[s], n_c1[s], n_c2[s]) * K_Q * kelvin() * (LN5 + $ln(mirror_ratio(p) / mirror_ratio(HELD)));
  endfunction

  function automatic real iptat(input integer s, input integer p);
    return (dvbe(s, p) + poly(vos_c0[s], vos_c1[s], vos_c2[s])) * poly(g_c0[s], g_c1[s], g_c2[s])
           * share(HELD) / share(p);
  endfunction

  // Q3 is biased by Iptat copies, so its VBE follows their ratio to the held pair's
  function automatic real vbe3(input integer s, input integer p);
    real t;
    t = kelvin();
    return vg0[s] - (vg0[s] - vbe0[s]) * t / t0_k - (eta[s] - 1.0) * K_Q * t * $ln(t / t0_k)
           + poly(n_c0[s], n_c1[s], n_c2[s]) * K_Q * t * $ln(iptat(s, p) / iptat(s, HELD));
  endfunction

  // R2 and the ladder over R2 and the ladder at code 32
  function automatic real ladder(input logic [5:0] code);
    real ratio;
    integer k;
    ratio = 1.0 - segment_in[5];
    for (k = 0; k < 5; k++) ratio -= segment_out[k];
    for (k = 0; k < 6; k++) ratio += code[k] ? segment_in[k] : segment_out[k];
    return ratio;
  endfunction

  function automatic real ibe(input integer s, input integer p);
    return vbe3(s, p) / (poly(r2_c0[s], r2_c1[s], r2_c2[s]) * ladder(trim));
  endfunction

  // INTEGRATOR
  // The output moves at a constant slope between events, so it is brought up to date before any change.
  function automatic integer state();
    return {chop, swap};
  endfunction

  task automatic advance();
    real now;
    now = $realtime * 1e-9;
    out += slope * (now - last_time);
    last_time = now;
  endtask

  // The two currents change only with the state, the pair, the code and the temperature, so they are
  // worked out again only then, not at every decision.
  real        i_ptat_now, i_be_now;
  integer     tuned_state = -1, tuned_pair = -1;
  logic [5:0] tuned_trim;
  real        tuned_temp;

  task automatic tune();
    integer s, p;
    s = state();
    p = pair();
    if (s != tuned_state || p != tuned_pair || trim !== tuned_trim || temp_c != tuned_temp) begin
      i_ptat_now  = iptat(s, p);
      i_be_now    = ibe(s, p);
      tuned_state = s;
      tuned_pair  = p;
      tuned_trim  = trim;
      tuned_temp  = temp_c;
    end
  endtask

  // DEM MOVES
  // For a few cycles after a move the loop is disturbed, and each copy carries (1 + change) of its settled
  // current on average over each cycle. The comparator sees the integrator only at the clock edges, so the
  // mean over a cycle is all that the count needs.
  integer since_move = MOVE_CYCLES;   // cycles begun since the last move, MOVE_CYCLES once settled
  integer last_pair = -1;

  function automatic real ptat_move();
    if (since_move >= MOVE_CYCLES) return 0.0;
    return poly(move_ptat_c0[since_move], move_ptat_c1[since_move], move_ptat_c2[since_move]);
  endfunction

  function automatic real be_move();
    if (since_move >= MOVE_CYCLES) return 0.0;
    return poly(move_be_c0[since_move], move_be_c1[since_move], move_be_c2[since_move]);
  endfunction

  task automatic note_move();
    integer k;
    if (!$isunknown(dem) && $countones(dem) == 1)
      for (k = 0; k < PAIRS; k++)
        if (dem[k]) begin
          if (last_pair >= 0 && k != last_pair) since_move = 0;
          last_pair = k;
        end
  endtask

  function automatic real steered();
    return bs ? i_be_now * (1.0 + be_move()) / cap_f : -i_ptat_now * (1.0 + ptat_move()) / cap_f;
  endfunction

  task automatic steer();
    if (en !== 1'b1 || rst_int !== 1'b0) begin
      out   = 0.0;
      slope = 0.0;
    end else begin
      tune();
      slope = steered();
    end
  endtask

  initial begin
    out = 0.0;
    slope = 0.0;
    last_time = 0.0;
    bs = 1'b0;
    ones = 0;
    decisions = 0;
    dvbe_pins = 0.0;
  end

  // The latch takes a few nanoseconds, so ct_control's register samples the decision of the previous edge
  task automatic decide();
    bs <= #(DECISION_NS) (out < comparator_offset);
  endtask

  // The comparator wakes with the integrator's release, while clk is still high, and decides at once
  always @(negedge rst_int) begin
    advance();
    ones = 0;
    decisions = 0;
    if (en && clk) decide();
    steer();
  end

  // ct_control moves dem at this edge too, but only after this block has run, so a move that comes with the
  // edge starts its first cycle from there.
  always @(posedge clk) begin
    advance();
    if (since_move < MOVE_CYCLES) since_move += 1;
    if (en && !rst_int) begin
      edge_level = out;
      decisions += 1;
      if (bs) ones += 1;
      -> counted;
      decide();
      slope = steered();
    end
  end

  // A decision only picks one of the two currents, so it skips tune(), which costs a third of the run time
  always @(bs) begin
    advance();
    if (en === 1'b1 && rst_int === 1'b0) slope = steered();
  end

  always @(posedge rst_int or en or chop or swap or dem or trim or temp_c) begin
    advance();
    note_move();
    steer();
  end

  // TEST PINS
  // dVBE is read with chop held at 0, VBE in every chop and swap state.
  always @(test_en or vbe_sel or en or chop or swap or dem or temp_c) begin
    if (test_en && en && vbe_sel)
      dvbe_pins = vbe3(state(), pair()) + vbe_pin_error[state()];
    else if (test_en && en)
      dvbe_pins = (swap ? -1.0 : 1.0) * (dvbe({1'b0, swap}, pair()) + pin_error[swap]);
    else
      dvbe_pins = 0.0;
  end

endmodule
