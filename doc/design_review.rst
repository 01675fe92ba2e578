Second review of the plan: cases that held
==========================================

Two cases were found by reading the plan and the specification. Each held for the plan; each is kept here with
the change it led to and the run or test that shows it. The first review's findings (R1 to R14) and their runs are
in ``docs/review.md``.

Case 1: a dark rate that passes leakage of the wrong sign
---------------------------------------------------------

The dark bench measures a signed drift, and the dark-rate row has only a maximum. Computed from the signed drift,
a leakage against the counting direction gives a negative rate and passes any maximum, although a channel that
leaks 20 pA the wrong way builds a deficit of about 15 fine quanta per millisecond of quiet and may then miss a
whole short track.

Change: ``jestr.measure`` computes ``rate_khz`` from the magnitude of the drift and keeps the sign in ``leak_pa``
(positive in the counting direction). ``tests/test_measure.py::test_dark_sign_both_ways_rate_positive`` feeds
drifts of both signs and requires the same positive rate and opposite leakages. The counting direction itself is
an own row of ``signoff/jestr.toml`` (``dark_leak_direction``: ``dark.leak_pa`` at least 0 at tt and fast_hot).

Case 2: dropping RESETBAR removes TRIP before the clock can see it
------------------------------------------------------------------

TRIP sets the latch, RESETBAR falls, RST2 closes and pulls GOUT back toward VCM, so TRIP can fall within tens of
nanoseconds, between two edges of the 100 ns clock. A sequencer that starts RESET from a synchronised TRIP then
never starts it, and the channel waits with ISO open or resumes with A1 unreset and no PULSE.

Change: ``rtl/jestr_seq.sv`` synchronises the latch's output, not TRIP, to start RESET and PULSE; the synchronised
TRIP only permits clearing the latch after RESET. ``tests/test_seq.py`` drives a TRIP pulse that falls between
clock edges and requires RESET for exactly two cycles and one PULSE.
