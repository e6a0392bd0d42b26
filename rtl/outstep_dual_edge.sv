// Output bit that either clock edge may set or clear without a glitch.
module outstep_dual_edge (
  input  logic clk,
  input  logic rst_n,
  input  logic rise_load,   // at the rising edge, take rise_value
  input  logic rise_value,
  input  logic fall_load,   // at the falling edge, take fall_value
  input  logic fall_value,
  output logic q
);
  logic rise_half, fall_half;

  // q is the XOR of one flop per edge, so each edge moves a single input of the XOR
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rise_half <= 1'b0;
    else if (rise_load) rise_half <= rise_value ^ fall_half;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) fall_half <= 1'b0;
    else if (fall_load) fall_half <= fall_value ^ rise_half;

  assign q = rise_half ^ fall_half;
endmodule
