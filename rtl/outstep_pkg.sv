// Shared constants of the Outstep conversion control.
package outstep_pkg;
  localparam int TAPS = 64;          // ladder units; taps run 0 to TAPS
  localparam int CLOCKS = 10;        // clocks a conversion

  // Field i (3 bits) is the overrange of the level compared at decision i + 1, written last first
  localparam logic [23:0] OVERRANGE_STAGE1 = {3'd0, 3'd1, 3'd1, 3'd1, 3'd2, 3'd3, 3'd4, 3'd0};
  localparam logic [23:0] OVERRANGE_STAGE2 = {3'd0, 3'd0, 3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd0};
endpackage
