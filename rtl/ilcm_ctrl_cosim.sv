// ILCM controller for ngspice d_cosim

// The Icarus bridge of d_cosim advances in time units, so the unit is the
// precision.
`timescale 1ps / 1ps

// Verilator reorders ports, so the controller takes one input vector and one
// output vector. The node lists of the d_cosim instance begin with the most
// significant bit.
module ilcm_ctrl_cosim (
  input  wire [20:0] ins,
  output wire [11:0] outs
);

  ilcm_ctrl controller (
    .\ref    (ins[20]),
    .cnt_clk (ins[19]),
    .rst_n   (ins[18]),
    .en      (ins[17]),
    .mult    (ins[16:12]),
    .win     (ins[11:10]),
    .manual  (ins[9]),
    .code_in (ins[8:1]),
    .inj_in  (ins[0]),
    .code    (outs[11:4]),
    .inj_en  (outs[3]),
    .div_en  (outs[2]),
    .locked  (outs[1]),
    .err     (outs[0])
  );

endmodule
