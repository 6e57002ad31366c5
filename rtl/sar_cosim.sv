// d_cosim wrapper of sar_logic with one input vector and one output vector.
`timescale 1ns / 1ps
module sar_cosim (
  input  wire [2:0]  in_vec,    // clk rst_n comp
  output wire [33:0] out_vec    // track lsb_rst comp_clk ctl_p[9:0] ctl_n[9:0] data[9:0] valid
);

  sar_logic logic_core (
    .clk      (in_vec[2]),
    .rst_n    (in_vec[1]),
    .comp     (in_vec[0]),
    .track    (out_vec[33]),
    .lsb_rst  (out_vec[32]),
    .comp_clk (out_vec[31]),
    .ctl_p    (out_vec[30:21]),
    .ctl_n    (out_vec[20:11]),
    .data     (out_vec[10:1]),
    .valid    (out_vec[0])
  );

endmodule
