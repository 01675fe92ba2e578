// jestr_seq: reset sequencer of the Jestr channel.
//
// The cycle (architecture "The cycle", review findings R4, R9, R10, R13):
//   - TRIP sets an asynchronous latch (a flop with TRIP on its asynchronous set) that drops RESETBAR at once.
//     TRIP may fall again within tens of ns, so the LATCH is synchronised (two flops) to start the sequence.
//   - RESET is high for exactly two CLK cycles, falls, and one cycle later RESETBAR rises: the latch is
//     cleared at that edge, and only once the synchronised TRIP (two flops) reads low; until then RESETBAR
//     stays low. TRIP high at the clearing edge wins (the set dominates), so no trip is lost.
//   - PULSE is high for one CLK cycle per counted reset (the first RESET cycle).
//   - While RST_N is low, RESET and RESETBAR are both high; when RST_N rises, one ordinary reset cycle runs,
//     with no PULSE.
//   - RANGE is synchronised and applied to RANGE_Q only while RESET is high (at the edge that ends the first
//     RESET cycle, so RANGE_Q never moves while RESET is low).
//   - Watchdog: after WD_CYCLES clock cycles without a cycle, one reset cycle with no PULSE (2^16 in the
//     product; the parameter lets a test shorten it).
// All outputs are flop outputs except RESETBAR, which is the NOR of the latch and a flop (both only fall
// together at the clearing edge, so it does not glitch).
module jestr_seq #(
    parameter int WD_CYCLES = 65536,
    // cycles from RESET falling to RESETBAR rising: A1's and A2's settling after RST1 opens is absorbed while
    // RST2 is still closed (R9); one cycle: two left less charge per reset (design-notes 25) but parked more of
    // each quantum at 1 nA fine / 4 nA coarse and left A2 unsettled there, so the top ramp steps ran high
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
  localparam int WDW = $clog2(WD_CYCLES);

  typedef enum logic [1:0] {
    ST_IDLE = 2'd0,
    ST_R1   = 2'd1,
    ST_R2   = 2'd2,
    ST_REL  = 2'd3
  } state_t;

  // ---- reset synchroniser: asserts at once, releases on CLK ----
  logic rst_s1, rst_n_s;
  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) {rst_n_s, rst_s1} <= 2'b00;
    else        {rst_n_s, rst_s1} <= {rst_s1, 1'b1};

  // ---- the trip latch: set asynchronously while TRIP is high (only out of reset), cleared on CLK ----
  logic lat, clr, lat_set;
  assign lat_set = TRIP & rst_n_s;
  always_ff @(posedge CLK or posedge lat_set)
    if (lat_set)      lat <= 1'b1;
    else if (!rst_n_s) lat <= 1'b0;
    else if (clr)     lat <= 1'b0;

  // ---- synchronisers: the latch (starts the cycle), TRIP (permits the clear), RANGE ----
  logic lat_s1, lat_s2, trip_s1, trip_s2, range_s1, range_s2;
  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      {lat_s2, lat_s1}     <= 2'b00;
      {trip_s2, trip_s1}   <= 2'b00;
      {range_s2, range_s1} <= 2'b00;
    end else begin
      // the latch's synchroniser is cleared with the latch, so a stale 1 cannot start a second cycle
      lat_s1               <= clr ? 1'b0 : lat;
      lat_s2               <= clr ? 1'b0 : lat_s1;
      {trip_s2, trip_s1}   <= {trip_s1, TRIP};
      {range_s2, range_s1} <= {range_s1, RANGE};
    end

  // ---- watchdog ----
  logic [WDW-1:0] wd_cnt;
  logic wd_done;
  assign wd_done = (wd_cnt == WDW'(WD_CYCLES - 1));

  // ---- sequence ----
  state_t state;
  logic rb_low;  // holds RESETBAR low for the whole cycle (the power-on and watchdog cycles have no latch)
  logic start;
  assign start = (state == ST_IDLE) && (lat_s2 || wd_done);
  logic [1:0] hold_cnt;
  logic held;
  assign held  = (hold_cnt == 2'(HOLD_CYCLES - 1));
  assign clr   = (state == ST_REL) && !trip_s2 && held;

  always_ff @(posedge CLK or negedge rst_n_s)
    if (!rst_n_s) begin
      // power-on: RESET high, RESETBAR high; the first edge out of reset starts an uncounted cycle
      state   <= ST_IDLE;
      RESET   <= 1'b1;
      rb_low  <= 1'b0;
      PULSE   <= 1'b0;
      RANGE_Q <= 1'b0;
      wd_cnt  <= WDW'(WD_CYCLES - 1);
      hold_cnt <= '0;
    end else begin
      PULSE <= 1'b0;
      case (state)
        ST_IDLE: begin
          wd_cnt <= wd_cnt + 1'b1;
          if (start) begin
            state  <= ST_R1;
            RESET  <= 1'b1;
            rb_low <= 1'b1;
            PULSE  <= lat_s2;  // counted only when a trip started it
            wd_cnt <= '0;
          end
        end
        ST_R1: begin
          state   <= ST_R2;
          RANGE_Q <= range_s2;  // RESET is high before and after this edge
        end
        ST_R2: begin
          state    <= ST_REL;
          RESET    <= 1'b0;
          hold_cnt <= '0;
        end
        ST_REL: begin
          if (!held) hold_cnt <= hold_cnt + 1'b1;
          if (clr) begin
            state  <= ST_IDLE;
            rb_low <= 1'b0;
          end
        end
        default: state <= ST_IDLE;
      endcase
    end

  assign RESETBAR = !((lat & rst_n_s) | rb_low);
endmodule
