// ---------------------------------------------------------------------------
// cutwake_seq_cosim.sv    Scalar-port shell for co-simulation
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module cutwake_seq_cosim (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic hold6,
  input  logic hold5,
  input  logic hold4,
  input  logic hold3,
  input  logic hold2,
  input  logic hold1,
  input  logic hold0,
  input  logic boost,
  input  logic window_release,
  input  logic window_low,
  output logic pd_n,
  output logic split_n,
  output logic prebias,
  output logic pgood,
  output logic boost_mode
);

  logic pd;
  logic split;

  // Set-type outputs leave inverted, so that every output starts low
  assign pd_n    = ~pd;
  assign split_n = ~split;

  cutwake_seq seq (
    .clk            (clk),
    .rst_n          (rst_n),
    .en             (en),
    .hold           ({hold6, hold5, hold4, hold3, hold2, hold1, hold0}),
    .boost          (boost),
    .window_release (window_release),
    .window_low     (window_low),
    .pd             (pd),
    .split          (split),
    .prebias        (prebias),
    .pgood          (pgood),
    .boost_mode     (boost_mode)
  );

endmodule
