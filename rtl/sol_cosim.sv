// Flat wrapper of sol_ctrl for d_cosim.

`timescale 1ns / 1ps

// The ports are sorted by storage size in the generated model and the vlnggen
// shim cannot carry a port over 32 bits, so din and dout travel as words of 24
// to 29 bits. Words of one size class keep their declaration order, so the
// d_cosim node lists run from din[72] down to din[0] and from dout[113] down
// to dout[0].
module sol_cosim (
    input  logic [24:0] din_2,    // din[72:48]
    input  logic [23:0] din_1,    // din[47:24]
    input  logic [23:0] din_0,    // din[23:0]
    output logic [28:0] dout_3,   // dout[113:85]
    output logic [28:0] dout_2,   // dout[84:56]
    output logic [27:0] dout_1,   // dout[55:28]
    output logic [27:0] dout_0    // dout[27:0]
);

  logic [72:0]  din;   // {clk, rst_n, en, trim_load, dec, code, trim_in}
  logic [113:0] dout;  // {therm, bin, trim, sel_a, sel_b, en_a, cmp_ck, done}

  assign din = {din_2, din_1, din_0};
  assign {dout_3, dout_2, dout_1, dout_0} = dout;

  sol_ctrl ctrl (
      .clk       (din[72]),
      .rst_n     (din[71]),
      .en        (din[70]),
      .trim_load (din[69]),
      .dec       (din[68]),
      .code      (din[67:60]),
      .trim_in   (din[59:0]),
      .therm     (dout[113:99]),
      .bin       (dout[98:95]),
      .trim      (dout[94:35]),
      .sel_a     (dout[34:19]),
      .sel_b     (dout[18:3]),
      .en_a      (dout[2]),
      .cmp_ck    (dout[1]),
      .done      (dout[0])
  );

endmodule
