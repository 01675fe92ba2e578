"""Tests of the sequencer's bench around the loop model (jestr/seq_bench.py, model/seq_bench.sv): the runner's
reading of known logs, its refusals, the clean RTL, and each mutant of a copy failing the check named for it."""
import os
import pathlib
import shutil
import stat

import pytest

from jestr import seq_bench as B
from seq_mutants import mutate

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RTL = ROOT / "rtl" / "jestr_seq.sv"

CHECKS = [
    "reset_outputs_known", "poweron_levels", "poweron_cycle", "trip_resetbar_at_once", "trip_reset_two_periods",
    "trip_restore_one_period", "trip_one_pulse", "count_fine_1na", "count_coarse_1na", "count_coarse_4na",
    "count_fine_025na", "range_to_coarse", "range_to_fine", "range_through_rst_n", "rstn_in_reset", "rstn_in_hold",
    "glitch_trip_after_model", "hold_trip_inside", "hold_trip_over_clear", "glitch_trip_quiet", "held_trip_waits",
    "watchdog_period", "watchdog_uncounted", "watchdog_trip_latched_before", "watchdog_trip_in_flight",
    "watchdog_product", "outputs_never_unknown", "reset_always_two_periods", "pulse_always_one_period",
    "no_pulse_without_trip", "range_q_only_in_reset", "one_pulse_per_reset", "cycle_limit",
]

# checks that the present RTL fails, each with its reason (none)
MISSES: dict[str, str] = {}


def case(name):
    return (CASES / name).read_text()


# reading

def test_known_log():
    failures, verdicts = B.read_log(case("seq_bench_known.txt"))
    assert failures == 2
    assert verdicts == {"reset_outputs_known": True, "poweron_cycle": True, "trip_one_pulse": False,
                        "watchdog_period": False, "cycle_limit": True}


def test_known_log_with_every_check_passing():
    text = case("seq_bench_known.txt").replace(" FAIL ", " PASS ").replace("FAILURES = 2", "FAILURES = 0")
    assert B.read_log(text)[0] == 0


@pytest.mark.parametrize("name", ["seq_bench_no_failures.txt", "seq_bench_garbled.txt",
                                  "seq_bench_missing_check.txt"])
def test_bad_logs_fail(name):
    with pytest.raises(B.BenchError):
        B.read_log(case(name))


def test_missing_check_is_named():
    with pytest.raises(B.BenchError, match="poweron_cycle"):
        B.read_log(case("seq_bench_missing_check.txt"))


@pytest.mark.parametrize("old,new", [
    # a check twice with different verdicts
    ("CHECK cycle_limit PASS", "CHECK trip_one_pulse PASS again\nCHECK cycle_limit PASS"),
    # a FAILURES line that disagrees with the verdicts, in either direction
    ("FAILURES = 2", "FAILURES = 1"),
    ("FAILURES = 2", "FAILURES = 3"),
    ("FAILURES = 2", "FAILURES = two"),
    ("FAILURES = 2", "FAILURES = 2\nFAILURES = 2"),
    # a check that the PLAN does not name, a missing or a second PLAN
    ("CHECK cycle_limit PASS", "CHECK extra PASS\nCHECK cycle_limit PASS"),
    ("PLAN reset_outputs_known", "PLAN_reset_outputs_known"),
    ("CHECK cycle_limit PASS", "PLAN cycle_limit\nCHECK cycle_limit PASS"),
    # a CHECK with no verdict, or after FAILURES
    ("CHECK cycle_limit PASS ended", "CHECK cycle_limit ended"),
    ("FAILURES = 2", "FAILURES = 2\nCHECK cycle_limit PASS"),
])
def test_edited_logs_fail(old, new):
    text = case("seq_bench_known.txt")
    assert text.count(old) == 1
    with pytest.raises(B.BenchError):
        B.read_log(text.replace(old, new))


def test_same_verdict_twice_is_read_once():
    text = case("seq_bench_known.txt").replace("CHECK cycle_limit PASS",
                                                "CHECK trip_one_pulse FAIL again\nCHECK cycle_limit PASS")
    assert B.read_log(text)[0] == 2


# the runner's refusals: exit non-zero and print no figure

def figures(out):
    return [line for line in out.splitlines() if " = " in line]


def test_missing_tools_fail(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert B.main([]) != 0
    assert figures(capsys.readouterr().out) == []


def test_failing_vvp_fails(tmp_path, monkeypatch, capsys):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog not found: a check that can't run fails")
    tools = tmp_path / "bin"
    tools.mkdir()
    os.symlink(shutil.which("iverilog"), tools / "iverilog")
    fake = tools / "vvp"
    fake.write_text("#!/bin/sh\necho 'CHECK cycle_limit PASS'\nexit 3\n")
    fake.chmod(fake.stat().st_mode | stat.S_IEXEC)
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert B.main([]) != 0
    assert figures(capsys.readouterr().out) == []


def test_garbled_rtl_fails(tmp_path, monkeypatch, capsys):
    rtl = tmp_path / "jestr_seq.sv"
    rtl.write_text(RTL.read_text().replace("endmodule", "", 1))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert B.main(["--rtl", str(rtl)]) != 0
    assert figures(capsys.readouterr().out) == []


def test_cycle_limit_fails(tmp_path):
    with pytest.raises(B.BenchError, match="not reported"):
        B.run(str(tmp_path), cycle_limit=100)
    assert "CHECK cycle_limit FAIL" in (tmp_path / "seq_bench.log").read_text()


# the clean RTL, through the command as signoff runs it

@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    run = tmp_path_factory.mktemp("clean")
    saved = os.environ.get("SIGNOFF_DIR")
    os.environ["SIGNOFF_DIR"] = str(run)
    try:
        status = B.main([])
    finally:
        if saved is None:
            del os.environ["SIGNOFF_DIR"]
        else:
            os.environ["SIGNOFF_DIR"] = saved
    log = (run / "seq_bench.log").read_text()
    return status, B.read_log(log), log


def test_clean_checks_are_the_plan(clean):
    status, (_, verdicts), _ = clean
    assert status == 0
    assert sorted(verdicts) == sorted(CHECKS)


@pytest.mark.parametrize("name", [
    pytest.param(n, marks=pytest.mark.xfail(reason=MISSES[n], strict=True)) if n in MISSES else n for n in CHECKS])
def test_clean_check(clean, name):
    _, (_, verdicts), log = clean
    assert verdicts[name], f"check {name} failed:\n" + "\n".join(
        line for line in log.splitlines() if line.startswith(f"CHECK {name} "))


def test_clean_no_failures(clean):
    _, (failures, _), _ = clean
    assert failures == 0


# one slip per family of checks (tests/seq_mutants.py) and the checks that it must fail
MUTANTS = [
    ("resetbar_from_synchroniser", ["trip_resetbar_at_once", "glitch_trip_quiet"]),
    ("latch_follows_trip", ["glitch_trip_quiet", "glitch_trip_after_model"]),
    ("clear_wins_over_trip", ["hold_trip_over_clear"]),
    ("clear_without_trip_low", ["held_trip_waits"]),
    ("late_trip_not_counted", ["watchdog_trip_in_flight"]),
    ("reset_three_cycles", ["trip_reset_two_periods", "reset_always_two_periods"]),
    ("pulse_again_at_reset_end", ["trip_one_pulse", "one_pulse_per_reset"]),
    ("pulse_from_trip_sync", ["count_fine_1na", "count_coarse_4na"]),
    ("pulse_on_every_cycle", ["no_pulse_without_trip", "watchdog_uncounted", "poweron_cycle"]),
    ("range_applied_always", ["range_q_only_in_reset", "range_to_coarse"]),
    ("range_cleared_in_reset", ["range_through_rst_n"]),
    ("latch_not_gated_by_reset", ["rstn_in_reset", "rstn_in_hold"]),
    ("pulse_not_reset", ["reset_outputs_known"]),
    ("watchdog_one_short", ["watchdog_period", "watchdog_product"]),
    ("watchdog_trip_lost", ["watchdog_trip_latched_before"]),
]


@pytest.mark.parametrize("name,must_fail", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_mutant(tmp_path, name, must_fail):
    rtl = tmp_path / "jestr_seq.sv"
    rtl.write_text(mutate(RTL.read_text(), name))
    failures, verdicts, log = B.run(str(tmp_path), str(rtl))
    assert failures > 0, f"mutant {name} passed every check"
    for check in must_fail:
        assert verdicts[check] is False, f"mutant {name}: check {check} did not fail:\n" + "\n".join(
            line for line in log.splitlines() if line.startswith("CHECK "))
