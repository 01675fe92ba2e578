module jestr_seq #(
    parameter int WD_CYCLES = 65536,
    // cycles from RESET falling to RESETBAR rising, while RST2 still holds A2
    parameter int HOLD_CYCLES = 1,
    // watchdog bits clocked at every edge; WD_CYCLES must exceed 2^WATCHDOG_LOW_BITS
    parameter int WATCHDOG_LOW_BITS = 3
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

  // Registers that hold through idle take a gated clock: it runs in reset, during a cycle and at the edge that
  // starts one, and stops in idle, where only the trip latch, the trip and RANGE synchronisers and the watchdog's
  // low bits must see every edge.
  state_t state;
  logic start, rst_n_sync, sequence_enable, sequence_clock;
  assign sequence_enable = !rst_n_sync || (state != ST_IDLE) || start;
  jestr_clock_gate sequence_gate (.CLK(CLK), .ENABLE(sequence_enable), .GCLK(sequence_clock));

  // reset synchroniser, asserted at once and released on CLK
  logic rst_stage;
  always_ff @(posedge sequence_clock or negedge RST_N)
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
    if (!rst_n_sync) {latch_sync, latch_stage} <= 2'b00;
    else begin
      // cleared with the latch, so a stale 1 cannot start a second cycle
      latch_stage <= clear ? 1'b0 : trip_latch;
      latch_sync  <= clear ? 1'b0 : latch_stage;
    end

  // trip_sync is read in the release state only, three gated edges after the start, so a gated synchroniser serves
  always_ff @(posedge sequence_clock or negedge rst_n_sync)
    if (!rst_n_sync) {trip_sync, trip_stage} <= 2'b00;
    else             {trip_sync, trip_stage} <= {trip_stage, TRIP};

  // RANGE keeps being sampled through RST_N, so the power-on cycle already applies it
  logic range_stage, range_sync;
  always_ff @(posedge CLK) {range_sync, range_stage} <= {range_stage, RANGE};

  // RESET is high before and after the edge that leaves the first reset state
  always_ff @(posedge CLK or negedge rst_n_sync)
    if (!rst_n_sync)              RANGE_Q <= 1'b0;
    else if (state == ST_RESET1)  RANGE_Q <= range_sync;

  // watchdog
  // Only the low bits see every edge. The high bits are clocked through a clock gate on the low bits' carry and
  // on the clear at a cycle's start, so the count, and the watchdog period, are those of one binary counter.
  localparam logic [watchdog_width-1:0] watchdog_last = watchdog_width'(WD_CYCLES - 1);
  // the power-on count is the last one, so the first edge out of reset starts the uncounted cycle
  localparam logic [watchdog_width-1:0] watchdog_initial = watchdog_last;
  logic [WATCHDOG_LOW_BITS-1:0] watchdog_count;
  logic [watchdog_width-1:WATCHDOG_LOW_BITS] watchdog_high;
  logic watchdog_done, watchdog_carry, watchdog_enable, watchdog_clock;
  assign watchdog_done   = ({watchdog_high, watchdog_count} == watchdog_last);
  assign watchdog_carry  = (watchdog_count == '1);
  assign watchdog_enable = (state == ST_IDLE) && (start || watchdog_carry);
  jestr_clock_gate watchdog_gate (.CLK(CLK), .ENABLE(watchdog_enable), .GCLK(watchdog_clock));

  always_ff @(posedge CLK or negedge rst_n_sync)
    if (!rst_n_sync)            watchdog_count <= watchdog_initial[WATCHDOG_LOW_BITS-1:0];
    else if (start)             watchdog_count <= '0;
    else if (state == ST_IDLE)  watchdog_count <= watchdog_count + 1'b1;

  always_ff @(posedge watchdog_clock or negedge rst_n_sync)
    if (!rst_n_sync) watchdog_high <= watchdog_initial[watchdog_width-1:WATCHDOG_LOW_BITS];
    else if (start)  watchdog_high <= '0;
    else             watchdog_high <= watchdog_high + 1'b1;

  // sequence
  logic resetbar_low;  // the power-on and watchdog cycles have no latch to hold RESETBAR low
  assign start = (state == ST_IDLE) && (latch_sync || watchdog_done);
  logic [1:0] hold_count;
  logic held;
  logic counted;  // this cycle has given its PULSE
  assign held  = (hold_count == 2'(HOLD_CYCLES - 1));
  logic late_trip;  // a trip of this watchdog cycle, synchronised only in the release state
  assign late_trip = !counted && latch_sync;
  assign clear = (state == ST_RELEASE) && !trip_sync && held && !late_trip;

  always_ff @(posedge sequence_clock or negedge rst_n_sync)
    if (!rst_n_sync) begin
      // the first edge out of reset starts an uncounted cycle
      state          <= ST_IDLE;
      RESET          <= 1'b1;
      resetbar_low   <= 1'b0;
      PULSE          <= 1'b0;
      hold_count     <= '0;
      counted        <= 1'b1;
    end else begin
      PULSE <= 1'b0;
      case (state)
        ST_IDLE: begin
          if (start) begin
            state          <= ST_RESET1;
            RESET          <= 1'b1;
            resetbar_low   <= 1'b1;
            PULSE          <= latch_sync;  // counted only when a trip started it
            counted        <= latch_sync;
          end
        end
        ST_RESET1: begin
          state   <= ST_RESET2;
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
          // A trip that reached the latch just after a watchdog cycle's starting edge (GOUT crossed before RESETBAR
          // fell, the comparator's delay brought TRIP later) is synchronised only now, and its quantum was reset.
          // Its PULSE comes here, and the clearing edge waits a cycle for it, since the gated clock stops in idle.
          if (late_trip) begin
            PULSE   <= 1'b1;
            counted <= 1'b1;
          end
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

// Latch-based clock gate: GCLK follows CLK in the cycles whose rising edge finds ENABLE high. Synthesis takes the
// kit's integrated gate, whose enable latch and gating are one timed cell.
module jestr_clock_gate (
    input  logic CLK,
    input  logic ENABLE,
    output logic GCLK
);
`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(CLK), .GATE(ENABLE), .GCLK(GCLK));
`else
  logic enable_latch;
  always_latch if (!CLK) enable_latch = ENABLE;
  assign GCLK = CLK & enable_latch;
`endif
endmodule
