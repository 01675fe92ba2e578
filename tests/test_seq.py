"""Icarus tests of rtl/jestr_seq.sv with tests/seq_tb.sv: every check on the RTL, and each mutant of a copy
failing the check named for it."""
import pathlib
import re
import shutil
import subprocess

import pytest

from seq_mutants import mutate

ROOT = pathlib.Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "jestr_seq.sv"
TB = ROOT / "tests" / "seq_tb.sv"

CHECKS = [
    "poweron_levels", "poweron_cycle", "poweron_no_pulse",
    "short_trip_resetbar_at_once", "short_trip_one_cycle", "short_trip_reset_2cyc", "short_trip_restore_1cyc",
    "glitch_trip_one_cycle", "held_trip_waits", "range_applied_in_reset", "range_applied_again",
    "watchdog_cycle", "watchdog_no_pulse", "no_x_on_outputs", "range_only_in_reset",
    "reset_width_always_2cyc", "pulse_width_always_1cyc", "range_through_rst_n", "trip_at_watchdog_counted",
    "watchdog_period", "watchdog_idle_cycles",
]


def run_bench(rtl_text, workdir):
    """Compile and run the bench on the given RTL text; return ({check: passed}, failures, log)."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("iverilog/vvp not found: a check that can't run fails")
    rtl = workdir / "jestr_seq.sv"
    rtl.write_text(rtl_text)
    vvp = workdir / "seq_tb.vvp"
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(rtl), str(TB)],
                          capture_output=True, text=True, cwd=workdir)
    assert comp.returncode == 0, "iverilog failed:\n" + comp.stdout + comp.stderr
    sim = subprocess.run(["vvp", "-n", str(vvp)], capture_output=True, text=True, cwd=workdir, timeout=120)
    log = sim.stdout + sim.stderr
    results = {}
    for m in re.finditer(r"^CHECK (\S+) (PASS|FAIL)", log, re.M):
        # a check printed twice counts as failed if either print failed
        results[m.group(1)] = results.get(m.group(1), True) and m.group(2) == "PASS"
    f = re.search(r"^FAILURES = (\d+)\s*$", log, re.M)
    assert f is not None, "the bench printed no FAILURES line:\n" + log
    return results, int(f.group(1)), log


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    return run_bench(RTL.read_text(), tmp_path_factory.mktemp("clean"))


@pytest.mark.parametrize("name", CHECKS)
def test_check(clean, name):
    results, _, log = clean
    assert name in results, f"check {name} was not run:\n{log}"
    assert results[name], f"check {name} failed:\n{log}"


def test_no_failures_and_no_unknown_checks(clean):
    results, failures, log = clean
    assert failures == 0, log
    assert set(results) == set(CHECKS), f"checks printed {sorted(results)}"


# one slip per check family (tests/seq_mutants.py) and the checks that it must fail
MUTANTS = [
    ("watchdog_trip_lost", ["trip_at_watchdog_counted"]),
    ("start_on_synced_trip", ["short_trip_one_cycle"]),
    ("resetbar_from_synchroniser", ["short_trip_resetbar_at_once"]),
    ("reset_three_cycles", ["short_trip_reset_2cyc", "reset_width_always_2cyc"]),
    ("latch_follows_trip", ["glitch_trip_one_cycle"]),
    ("clear_without_trip_low", ["held_trip_waits"]),
    ("pulse_on_every_cycle", ["poweron_no_pulse", "watchdog_no_pulse"]),
    ("range_applied_always", ["range_only_in_reset", "range_applied_in_reset"]),
    ("no_watchdog", ["watchdog_cycle"]),
    ("pulse_not_reset", ["no_x_on_outputs"]),
    ("no_poweron_cycle", ["poweron_cycle"]),
    ("range_cleared_in_reset", ["range_through_rst_n"]),
    ("watchdog_gate_without_clear", ["watchdog_idle_cycles"]),
]


@pytest.mark.parametrize("name,must_fail", MUTANTS, ids=[m[0] for m in MUTANTS])
def test_mutant(tmp_path, name, must_fail):
    results, failures, log = run_bench(mutate(RTL.read_text(), name), tmp_path)
    assert failures > 0, f"mutant {name} passed every check:\n{log}"
    for check in must_fail:
        assert results.get(check) is False, f"mutant {name}: check {check} did not fail:\n{log}"


def test_garbled_rtl_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_bench(RTL.read_text().replace("endmodule", ""), tmp_path)
