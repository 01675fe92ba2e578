"""Slips planted in copies of rtl/jestr_seq.sv for the sequencer's two benches: each a list of (text, replacement)."""


EDITS = {
    "clear_wins_over_trip": [
        ("    if (latch_set)        trip_latch <= 1'b1;",
         "    if (latch_set && !clear) trip_latch <= 1'b1;"),
    ],
    "clear_without_trip_low": [
        ('assign clear = (state == ST_RELEASE) && !trip_sync && held && !late_trip;',
         'assign clear = (state == ST_RELEASE) && held && !late_trip;'),
    ],
    "latch_follows_trip": [
        ("else if (clear)       trip_latch <= 1'b0;",
         "else if (clear || !TRIP) trip_latch <= 1'b0;"),
    ],
    "latch_not_gated_by_reset": [
        ('assign RESETBAR = !((trip_latch & rst_n_sync) | resetbar_low);',
         'assign RESETBAR = !(trip_latch | resetbar_low);'),
    ],
    "late_trip_not_counted": [
        ("          if (late_trip) begin\n            PULSE   <= 1'b1;",
         "          if (1'b0) begin\n            PULSE   <= 1'b1;"),
    ],
    "no_poweron_cycle": [
        ('  localparam logic [watchdog_width-1:0] watchdog_initial = watchdog_last;',
         "  localparam logic [watchdog_width-1:0] watchdog_initial = '0;"),
    ],
    "no_watchdog": [
        ("watchdog_count <= watchdog_count + 1'b1;",
         'watchdog_count <= watchdog_count;'),
    ],
    "pulse_again_at_reset_end": [
        ("          hold_count <= '0;\n          if (!counted && latch_sync) begin",
         "          hold_count <= '0;\n          if (latch_sync) begin"),
    ],
    "pulse_from_trip_sync": [
        ('            PULSE          <= latch_sync;',
         '            PULSE          <= trip_sync;'),
    ],
    "pulse_not_reset": [
        ("      PULSE          <= 1'b0;\n      hold_count     <= '0;",
         "      hold_count     <= '0;"),
    ],
    "pulse_on_every_cycle": [
        ('PULSE          <= latch_sync;',
         "PULSE          <= 1'b1;"),
    ],
    "range_applied_always": [
        ('    else if (state == ST_RESET1)  RANGE_Q <= range_sync;',
         '    else                          RANGE_Q <= range_sync;'),
    ],
    "range_cleared_in_reset": [
        ('  always_ff @(posedge CLK) {range_sync, range_stage} <= {range_stage, RANGE};',
         "  always_ff @(posedge CLK or negedge rst_n_sync)\n    if (!rst_n_sync) {range_sync, range_stage} <= 2'b00;\n"
         "    else {range_sync, range_stage} <= {range_stage, RANGE};"),
    ],
    "reset_three_cycles": [
        ("          state      <= ST_RELEASE;\n          RESET      <= 1'b0;",
         '          state      <= ST_RELEASE;'),
        ('        ST_RELEASE: begin\n',
         "        ST_RELEASE: begin\n          RESET <= 1'b0;\n"),
    ],
    "resetbar_from_synchroniser": [
        ('assign RESETBAR = !((trip_latch & rst_n_sync) | resetbar_low);',
         'assign RESETBAR = !((latch_sync & rst_n_sync) | resetbar_low);'),
    ],
    "start_on_synced_trip": [
        ('(latch_sync || watchdog_done)',
         '(trip_sync || watchdog_done)'),
        ('PULSE          <= latch_sync;',
         'PULSE          <= trip_sync;'),
    ],
    "watchdog_gate_without_clear": [
        ('assign watchdog_enable = (state == ST_IDLE) && (start || watchdog_carry);',
         'assign watchdog_enable = (state == ST_IDLE) && watchdog_carry;'),
    ],
    "watchdog_one_short": [
        ("watchdog_last = watchdog_width'(WD_CYCLES - 1);",
         "watchdog_last = watchdog_width'(WD_CYCLES - 2);"),
    ],
    "watchdog_trip_lost": [
        ('            counted        <= latch_sync;',
         "            counted        <= 1'b1;"),
    ],
}


def mutate(text: str, name: str) -> str:
    """The RTL text with one planted slip; each text to replace must occur exactly once."""
    for old, new in EDITS[name]:
        if text.count(old) != 1:
            raise ValueError(f"mutant {name}: the text to replace is not found once: {old!r}")
        text = text.replace(old, new)
    return text
