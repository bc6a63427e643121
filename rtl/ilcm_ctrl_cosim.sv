// ILCM controller for ngspice d_cosim

// The Icarus bridge of d_cosim advances in time units, so the unit is the
// precision.
`timescale 1ps / 1ps

// Because Verilator reorders ports, the controller takes one input vector and
// one output vector. The node lists of the d_cosim instance begin with the most
// significant bit.
module ilcm_ctrl_cosim (
  input  wire [21:0] ins,
  output wire [11:0] outs
);

  ilcm_ctrl controller (
    .\ref    (ins[21]),
    .cnt_clk (ins[20]),
    .rst_n   (ins[19]),
    .en      (ins[18]),
    .mult    (ins[17:13]),
    .win     (ins[12:11]),
    .manual  (ins[10]),
    .code_in (ins[9:2]),
    .inj_in  (ins[1]),
    .slow    (ins[0]),
    .code    (outs[11:4]),
    .inj_en  (outs[3]),
    .div_en  (outs[2]),
    .locked  (outs[1]),
    .err     (outs[0])
  );

endmodule
