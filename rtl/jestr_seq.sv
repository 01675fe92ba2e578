module jestr_seq #(
    parameter int WD_CYCLES = 65536,
    // cycles from RESET falling to RESETBAR rising, while RST2 still holds A2
    parameter int HOLD_CYCLES = 1
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TRIP,
    input  logic RANGE,
    output logic RESET,
    output logic RESETBAR,
    output logic PULSE,
    output logic RANGE_Q
);
  localparam int watchdog_width = $clog2(WD_CYCLES);

  typedef enum logic [1:0] {
    ST_IDLE    = 2'd0,
    ST_RESET1  = 2'd1,
    ST_RESET2  = 2'd2,
    ST_RELEASE = 2'd3
  } state_t;

  // reset synchroniser, asserted at once and released on CLK
  logic rst_stage, rst_n_sync;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_sync, rst_stage} <= 2'b00;
    else        {rst_n_sync, rst_stage} <= {rst_stage, 1'b1};

  // trip latch
  logic trip_latch, clear, latch_set;
  assign latch_set = TRIP & rst_n_sync;
  always_ff @(posedge CLK or posedge latch_set)
    if (latch_set)        trip_latch <= 1'b1;
    else if (!rst_n_sync) trip_latch <= 1'b0;
    else if (clear)       trip_latch <= 1'b0;

  // synchronisers
  logic latch_stage, latch_sync, trip_stage, trip_sync;
  always_ff @(posedge CLK or negedge rst_n_sync)
    if (!rst_n_sync) begin
      {latch_sync, latch_stage} <= 2'b00;
      {trip_sync, trip_stage}   <= 2'b00;
    end else begin
      // cleared with the latch, so a stale 1 cannot start a second cycle
      latch_stage             <= clear ? 1'b0 : trip_latch;
      latch_sync              <= clear ? 1'b0 : latch_stage;
      {trip_sync, trip_stage} <= {trip_stage, TRIP};
    end

  // RANGE keeps being sampled through RST_N, so the power-on cycle already applies it
  logic range_stage, range_sync;
  always_ff @(posedge CLK) {range_sync, range_stage} <= {range_stage, RANGE};

  // watchdog
  logic [watchdog_width-1:0] watchdog_count;
  logic watchdog_done;
  assign watchdog_done = (watchdog_count == watchdog_width'(WD_CYCLES - 1));

  // sequence
  state_t state;
  logic resetbar_low;  // the power-on and watchdog cycles have no latch to hold RESETBAR low
  logic start;
  assign start = (state == ST_IDLE) && (latch_sync || watchdog_done);
  logic [1:0] hold_count;
  logic held;
  logic counted;  // this cycle has given its PULSE
  assign held  = (hold_count == 2'(HOLD_CYCLES - 1));
  assign clear = (state == ST_RELEASE) && !trip_sync && held;

  always_ff @(posedge CLK or negedge rst_n_sync)
    if (!rst_n_sync) begin
      // the first edge out of reset starts an uncounted cycle
      state          <= ST_IDLE;
      RESET          <= 1'b1;
      resetbar_low   <= 1'b0;
      PULSE          <= 1'b0;
      RANGE_Q        <= 1'b0;
      watchdog_count <= watchdog_width'(WD_CYCLES - 1);
      hold_count     <= '0;
      counted        <= 1'b1;
    end else begin
      PULSE <= 1'b0;
      case (state)
        ST_IDLE: begin
          watchdog_count <= watchdog_count + 1'b1;
          if (start) begin
            state          <= ST_RESET1;
            RESET          <= 1'b1;
            resetbar_low   <= 1'b1;
            PULSE          <= latch_sync;  // counted only when a trip started it
            counted        <= latch_sync;
            watchdog_count <= '0;
          end
        end
        ST_RESET1: begin
          state   <= ST_RESET2;
          RANGE_Q <= range_sync;  // RESET is high before and after this edge
          // a trip latched just before a watchdog cycle began is counted here, since this cycle clears it
          if (!counted && latch_sync) begin
            PULSE   <= 1'b1;
            counted <= 1'b1;
          end
        end
        ST_RESET2: begin
          state      <= ST_RELEASE;
          RESET      <= 1'b0;
          hold_count <= '0;
          if (!counted && latch_sync) begin
            PULSE   <= 1'b1;
            counted <= 1'b1;
          end
        end
        ST_RELEASE: begin
          if (!held) hold_count <= hold_count + 1'b1;
          if (clear) begin
            state        <= ST_IDLE;
            resetbar_low <= 1'b0;
          end
        end
        default: state <= ST_IDLE;
      endcase
    end

  // the latch and resetbar_low only fall together, at the clearing edge, so RESETBAR does not glitch
  assign RESETBAR = !((trip_latch & rst_n_sync) | resetbar_low);
endmodule
