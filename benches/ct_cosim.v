// One input vector and one output vector around ct_control for ngspice's d_cosim.
`timescale 1ns/1ps
module ct_cosim (
  input  wire [11:0] din,   // {test_vbe, test_chop, test_dem[2:0], bs, test_swap, test_mode, long_conv, start, rst_n, clk}
  output wire [25:0] dout   // {~vbe_sel, ~dem[5:0], count[12:0], done, ~test_en, ~swap, ~chop, ~rst_int, ~en}
);
  wire [5:0] dem;
  wire       en, rst_int, chop, swap, test_en, vbe_sel;

  ct_control control (
    .clk(din[0]), .rst_n(din[1]), .start(din[2]), .long_conv(din[3]),
    .test_mode(din[4]), .test_swap(din[5]), .bs(din[6]), .test_dem(din[9:7]),
    .test_chop(din[10]), .test_vbe(din[11]),
    .en, .rst_int, .chop, .swap, .test_en, .vbe_sel, .done(dout[5]), .count(dout[18:6]), .dem
  );

  // The bench's output cells are inverters, so the macro's control lines leave here inverted
  assign dout[25]    = ~vbe_sel;
`ifdef HELD_PAIR
  assign dout[24:19] = ~6'b000001;   // mirror pair 0 kept on the 1I node, as without DEM
`else
  assign dout[24:19] = ~dem;
`endif
  assign dout[4:0]   = ~{test_en, swap, chop, rst_int, en};
endmodule
