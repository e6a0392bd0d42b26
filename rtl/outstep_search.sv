// Single-sided overrange search of one stage, with both candidate taps selected ahead of each decision.
module outstep_search
  import outstep_pkg::*;
#(
  parameter logic [23:0] OVERRANGE = OVERRANGE_STAGE1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,        // rising edge: sample taken, middle tap on the bottom plate
  input  logic       capture,      // rising edge: take the comparator's decision
  input  logic       above,        // input above the compared level
  input  logic       propose,      // falling edge: put the next candidates on the buses
  input  logic       preset,       // falling edge: middle tap on UP for the next sample
  output logic [8:0] up_row,
  output logic [7:0] up_column,
  output logic [8:0] down_row,
  output logic [7:0] down_column,
  output logic [6:0] level,        // tap on the bottom plate after the last decision
  output logic [6:0] low_next      // low after the decision being captured
);
  logic [6:0] low, high;
  logic       rising;              // level was reached from below
  logic [2:0] step;                // decisions taken

  // CANDIDATES
  logic [2:0] overrange_now, overrange_next;
  logic [6:0] up_low, up_level, down_high, down_level;
  logic [7:0] up_span, down_span;

  assign overrange_now  = OVERRANGE[3 * step +: 3];
  assign overrange_next = OVERRANGE[3 * (step + 3'd1) +: 3];

  always_comb begin
    up_low     = rising ? level - 7'(overrange_now) : level;
    down_high  = rising ? level : level + 7'(overrange_now);
    up_span    = 8'(high - up_low) + 8'(overrange_next) + 8'd1;
    down_span  = 8'(down_high - low) + 8'(overrange_next) + 8'd1;
    up_level   = up_low + 7'(up_span >> 1);
    down_level = down_high - 7'(down_span >> 1);
  end

  assign low_next = above ? up_low : low;

  // STATE
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      low    <= 7'd0;
      high   <= 7'(TAPS);
      level  <= 7'(TAPS / 2);
      rising <= 1'b1;
      step   <= 3'd0;
    end else if (start) begin
      low    <= 7'd0;
      high   <= 7'(TAPS);
      level  <= 7'(TAPS / 2);
      rising <= 1'b1;
      step   <= 3'd0;
    end else if (capture) begin
      if (above) begin
        low   <= up_low;
        level <= up_level;
      end else begin
        high  <= down_high;
        level <= down_level;
      end
      rising <= above;
      step   <= step + 3'd1;
    end

  // BUS SELECTS
  // tap = 8 * row + column
  function automatic logic [8:0] row_of(input logic [3:0] row);
    return 9'b1 << row;
  endfunction

  function automatic logic [7:0] column_of(input logic [2:0] column);
    return 8'b1 << column;
  endfunction

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      up_row      <= '0;
      up_column   <= '0;
      down_row    <= '0;
      down_column <= '0;
    end else if (propose) begin
      up_row      <= row_of(up_level[6:3]);
      up_column   <= column_of(up_level[2:0]);
      down_row    <= row_of(down_level[6:3]);
      down_column <= column_of(down_level[2:0]);
    end else if (preset) begin
      up_row      <= row_of(4'(TAPS / 16));
      up_column   <= column_of(3'd0);
      down_row    <= '0;
      down_column <= '0;
    end
endmodule
