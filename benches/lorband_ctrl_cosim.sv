`timescale 1ns / 1ps

// ngspice's Icarus shim takes the root module's ports in the order declared, inputs
// before outputs and each vector from its most significant bit, and it needs a time
// unit, which lorband_ctrl leaves unset
module lorband_ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [1:0] mode,
  output logic       en_bias,
  output logic       en_h,
  output logic       en_l,
  output logic       en_if,
  output logic       ready
);

  lorband_ctrl controller (.*);

endmodule
