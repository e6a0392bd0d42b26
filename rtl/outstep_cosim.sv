// Control of the Outstep channel with one input vector and its output vector split in three, for d_cosim.
module outstep_cosim (
  input  logic [3:0]  in_vec,
  output logic [29:0] out_high,   // d_cosim reads ports of 31 bits at most
  output logic [29:0] out_middle,
  output logic [30:0] out_low
);
  logic [90:0] out_vec;

  // d_cosim lists the ports in this order, each from its top bit down
  assign {out_high, out_middle, out_low} = out_vec;

  outstep_control control (
    .rst_n(in_vec[3]), .clk(in_vec[2]), .above1(in_vec[1]), .above2(in_vec[0]),
    .code(out_vec[90:81]), .done(out_vec[80]),
    .up1_row(out_vec[79:71]), .up1_column(out_vec[70:63]), .down1_row(out_vec[62:54]), .down1_column(out_vec[53:46]),
    .up2_row(out_vec[45:37]), .up2_column(out_vec[36:29]), .down2_row(out_vec[28:20]), .down2_column(out_vec[19:12]),
    .hold1_up(out_vec[11]), .hold1_down(out_vec[10]), .hold1_bypass(out_vec[9]),
    .hold2_up(out_vec[8]), .hold2_down(out_vec[7]),
    .strobe1_enable(out_vec[6]), .strobe2_enable(out_vec[5]),
    .track1(out_vec[4]), .track2(out_vec[3]),
    .autozero(out_vec[2]), .connect(out_vec[1]), .join_plates(out_vec[0])
  );
endmodule
