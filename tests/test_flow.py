"""Tests of flow/flow_figures.py, the reader of the sequencer flow's three figures."""
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
READER = ROOT / "flow" / "flow_figures.py"
CASES = ROOT / "tests" / "cases"
SLOW = CASES / "flow_sta_slow.rpt"
FAST = CASES / "flow_sta_fast.rpt"
ROUTE = CASES / "flow_route.json"


def run(timing, route):
    return subprocess.run([sys.executable, str(READER), "--timing", *map(str, timing), "--route", str(route)],
                          capture_output=True, text=True)


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name] = value
    return values


def report(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def route(tmp_path, drc, antenna):
    return report(tmp_path, "route.json", json.dumps({"detailedroute__route__drc_errors": drc,
                                                      "detailedroute__antenna__violating__nets": antenna}))


def assert_fails(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "flow_figures:" in result.stderr


# known answers from the flow's own excerpts: setup is worst at slow (0.8336 against 2.3623), hold at fast
# (0.1679 against 0.5350)
def test_known_answer():
    result = run([SLOW, FAST], ROUTE)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == ["setup_slack_ns = 0.8336", "hold_slack_ns = 0.1679", "violations = 0"]


def test_worst_in_both_orders():
    assert run([SLOW, FAST], ROUTE).stdout == run([FAST, SLOW], ROUTE).stdout


def test_negative_slack_is_the_worst(tmp_path):
    a = report(tmp_path, "a.rpt", "worst slack max 0.3000\nworst slack min -0.0420\n")
    b = report(tmp_path, "b.rpt", "worst slack max -1.2500\nworst slack min 0.0420\n")
    for order in ([a, b], [b, a]):
        values = figures(run(order, ROUTE).stdout)
        assert values["setup_slack_ns"] == "-1.2500"
        assert values["hold_slack_ns"] == "-0.0420"


def test_violations_add_drc_and_antenna(tmp_path):
    values = figures(run([SLOW, FAST], route(tmp_path, 3, 2)).stdout)
    assert values["violations"] == "5"


def test_missing_timing_report(tmp_path):
    assert_fails(run([SLOW, tmp_path / "absent.rpt"], ROUTE))


def test_missing_route_metrics(tmp_path):
    assert_fails(run([SLOW, FAST], tmp_path / "absent.json"))


def test_garbled_timing_reports(tmp_path):
    cases = {
        "not_a_number": "worst slack max 0.8O36\nworst slack min 0.1679\n",
        "no_min": "worst slack max 0.8336\n",
        "no_max": "worst slack min 0.1679\n",
        "twice": "worst slack max 0.8336\nworst slack max 0.9000\nworst slack min 0.1679\n",
        "infinite": "worst slack max INF\nworst slack min 0.1679\n",
        "unconstrained": "worst slack max 1e+30\nworst slack min 0.1679\n",
        "unconstrained_endpoints": "worst slack max 0.8336\nworst slack min 0.1679\n"
                                   "Warning: There are 2 unconstrained endpoints.\n",
        "empty": "",
    }
    for name, text in cases.items():
        result = run([SLOW, report(tmp_path, name + ".rpt", text)], ROUTE)
        assert result.returncode != 0 and result.stdout == "", name


def test_garbled_route_metrics(tmp_path):
    cases = {
        "not_json": "detailedroute__route__drc_errors = 0\n",
        "no_antenna": json.dumps({"detailedroute__route__drc_errors": 0}),
        "no_drc": json.dumps({"detailedroute__antenna__violating__nets": 0}),
        "fraction": json.dumps({"detailedroute__route__drc_errors": 0.5,
                                "detailedroute__antenna__violating__nets": 0}),
        "negative": json.dumps({"detailedroute__route__drc_errors": -1,
                                "detailedroute__antenna__violating__nets": 0}),
        "text": json.dumps({"detailedroute__route__drc_errors": "0",
                            "detailedroute__antenna__violating__nets": 0}),
        "list": json.dumps([0, 0]),
    }
    for name, text in cases.items():
        result = run([SLOW, FAST], report(tmp_path, name + ".json", text))
        assert result.returncode != 0 and result.stdout == "", name


def test_no_timing_report_given():
    result = subprocess.run([sys.executable, str(READER), "--route", str(ROUTE)], capture_output=True, text=True)
    assert result.returncode != 0 and result.stdout == ""
