// Conversion control of the Outstep channel: phases, both stages' searches, pipeline and decode.
module outstep_control
  import outstep_pkg::*;
(
  input  logic       clk,
  input  logic       rst_n,
  input  logic       above1,        // stage-1 comparator, input above the level
  input  logic       above2,
  output logic [8:0] up1_row,
  output logic [7:0] up1_column,
  output logic [8:0] down1_row,
  output logic [7:0] down1_column,
  output logic [8:0] up2_row,
  output logic [7:0] up2_column,
  output logic [8:0] down2_row,
  output logic [7:0] down2_column,
  output logic       hold1_up,
  output logic       hold1_down,
  output logic       hold1_bypass,  // keeps the residue hold through the low half of clock 9
  output logic       hold2_up,
  output logic       hold2_down,
  output logic       strobe1_enable,
  output logic       strobe2_enable,
  output logic       track1,
  output logic       track2,
  output logic       autozero,
  output logic       connect,       // far plates of C_in on the stage-1 top plates
  output logic       join_plates,   // far plates of the two C_in joined
  output logic [9:0] code,
  output logic       done
);
  // PHASE
  logic [3:0] phase, phase_next;

  assign phase_next = (phase == 4'(CLOCKS - 1)) ? 4'd0 : phase + 4'd1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) phase <= 4'(CLOCKS - 1);
    else phase <= phase_next;

  // STAGE 1: sample at 2T, decisions at 2.5T to 8.5T, residue held through clock 9
  logic       start1, capture1, propose1, preset1;
  logic [6:0] level1;

  assign start1   = phase_next == 4'd2;
  assign capture1 = phase_next >= 4'd3 && phase_next <= 4'd9;
  assign propose1 = phase >= 4'd2 && phase <= 4'd8;
  assign preset1  = phase == 4'd0;

  outstep_search #(.OVERRANGE(OVERRANGE_STAGE1)) stage1 (
    .clk, .rst_n, .start(start1), .capture(capture1), .above(above1), .propose(propose1), .preset(preset1),
    .up_row(up1_row), .up_column(up1_column), .down_row(down1_row), .down_column(down1_column),
    .level(level1), .low_next()
  );

  // STAGE 2: sample at 8T, decisions at 8.5T to 4.5T of the next conversion
  logic       start2, capture2, propose2, preset2;
  logic [6:0] low2_next;

  assign start2   = phase_next == 4'd8;
  assign capture2 = phase_next == 4'd9 || phase_next <= 4'd5;
  assign propose2 = phase >= 4'd8 || phase <= 4'd4;
  assign preset2  = phase == 4'd5;

  outstep_search #(.OVERRANGE(OVERRANGE_STAGE2)) stage2 (
    .clk, .rst_n, .start(start2), .capture(capture2), .above(above2), .propose(propose2), .preset(preset2),
    .up_row(up2_row), .up_column(up2_column), .down_row(down2_row), .down_column(down2_column),
    .level(), .low_next(low2_next)
  );

  // HOLDS
  // Set on the rising edge on the bus just chosen, cleared on the falling edge. The stage-1
  // residue hold is not cleared at 9.5T, since C_in samples the top plate until 10T.
  logic stage2_holds;

  assign stage2_holds = start2 || (capture2 && phase_next != 4'd5);

  outstep_dual_edge hold1_up_bit (
    .clk, .rst_n, .rise_load(start1 || capture1), .rise_value(start1 || above1),
    .fall_load(phase != 4'd9), .fall_value(1'b0), .q(hold1_up)
  );
  outstep_dual_edge hold1_down_bit (
    .clk, .rst_n, .rise_load(start1 || capture1), .rise_value(!start1 && !above1),
    .fall_load(phase != 4'd9), .fall_value(1'b0), .q(hold1_down)
  );
  outstep_dual_edge hold2_up_bit (
    .clk, .rst_n, .rise_load(stage2_holds), .rise_value(start2 || above2),
    .fall_load(1'b1), .fall_value(1'b0), .q(hold2_up)
  );
  outstep_dual_edge hold2_down_bit (
    .clk, .rst_n, .rise_load(stage2_holds), .rise_value(!start2 && !above2),
    .fall_load(1'b1), .fall_value(1'b0), .q(hold2_down)
  );

  // TRACKING: stage 1 from 0.5T to 2T, stage 2 from 5.5T to 8T
  outstep_dual_edge track1_bit (
    .clk, .rst_n, .rise_load(start1), .rise_value(1'b0),
    .fall_load(phase == 4'd0), .fall_value(1'b1), .q(track1)
  );
  outstep_dual_edge track2_bit (
    .clk, .rst_n, .rise_load(start2), .rise_value(1'b0),
    .fall_load(phase == 4'd5), .fall_value(1'b1), .q(track2)
  );

  // STROBES, AMPLIFIER PHASES
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      strobe1_enable <= 1'b0;
      strobe2_enable <= 1'b0;
      hold1_bypass   <= 1'b0;
      autozero       <= 1'b0;
      connect        <= 1'b0;
      join_plates    <= 1'b0;
    end else begin
      strobe1_enable <= phase_next >= 4'd2 && phase_next <= 4'd8;
      strobe2_enable <= phase_next >= 4'd8 || phase_next <= 4'd4;
      hold1_bypass   <= phase_next == 4'd9;
      autozero       <= phase_next == 4'd9;
      connect        <= phase_next == 4'd9;
      join_plates    <= phase_next <= 4'd8;
    end

  // PIPELINE AND DECODE
  // k1 is taken at 10T, when stage 1's search has ended, and passed to stage 2 when it samples
  // that residue at 8T; the code follows at 5T of the conversion after.
  logic [6:0]  k1_held, k1_stage2;
  logic [1:0]  filled;
  logic signed [11:0] raw_code;

  assign raw_code = 12'sd16 * $signed({5'd0, k1_stage2}) + $signed({5'd0, low2_next}) - 12'sd32;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      k1_held   <= 7'(TAPS / 2);
      k1_stage2 <= 7'(TAPS / 2);
      filled    <= 2'd0;
      code      <= 10'd0;
      done      <= 1'b0;
    end else begin
      if (phase_next == 4'd0) k1_held <= level1;
      if (phase_next == 4'd8) k1_stage2 <= k1_held;
      if (start1 && filled != 2'd3) filled <= filled + 2'd1;
      done <= phase_next == 4'd5 && filled == 2'd3;
      if (phase_next == 4'd5)
        code <= raw_code < 0 ? 10'd0 : raw_code > 12'sd1023 ? 10'd1023 : raw_code[9:0];
    end
endmodule
