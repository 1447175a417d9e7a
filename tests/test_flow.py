# Flow figure parsing tests

import pytest

from louvik import flow

ROUTE_LOG = """\
[INFO DRT-0195] Start 0th optimization iteration.
    Completing 100% with 2 violations.
[INFO DRT-0199]   Number of violations = 2.
[INFO DRT-0195] Start 1st optimization iteration.
    Completing 100% with 0 violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""


TREE_LOG = """\
[INFO CTS-0010]  Clock net "CLK_GATED" has 10 sinks.
[INFO CTS-0008] TritonCTS found 1 clock nets.
"""

SKIPPED_TREE_LOG = """\
[WARNING CTS-0105] Net "CLK_GATED" already has clock buffer output4. Skipping...
[WARNING CTS-0083] No clock nets have been found.
[INFO CTS-0008] TritonCTS found 0 clock nets.
"""


def timing_log(setup, hold):
    return f"""\
Warning: There are 2 unconstrained endpoints.
  CLK_GATED
  clock_gate/GATE
          7998.5942   slack (MET)
             0.3524   slack (MET)
worst slack max {setup}
worst slack min {hold}
"""


def write_run(folder, tree=TREE_LOG, route=ROUTE_LOG, slow=timing_log("7998.5942", "0.3524"), fast=timing_log("7999.2988", "0.1195")):
    (folder / flow.LOGS).mkdir(parents=True)
    for name, text in ((flow.TREE_LOG, tree), (flow.ROUTE_LOG, route)):
        if text is not None:
            (folder / name).write_text(text)
    for corner, text in (("slow", slow), ("fast", fast)):
        if text is not None:
            (folder / f"timing_{corner}.log").write_text(text)
    return folder


def run(capsys, folder):
    code = flow.main([str(folder)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return code, figures, captured.err


def test_reads_known_run(capsys, tmp_path):
    print("checking the figures of a run with known counts and slacks")
    code, figures, _ = run(capsys, write_run(tmp_path))
    assert code == 0
    assert figures == {"route_violations": 0, "setup_slack_ns": 7998.5942, "hold_slack_ns": 0.1195}


def test_takes_last_router_count():
    print("checking the router's last count wins over earlier iterations")
    assert flow.route_violations(ROUTE_LOG) == 0
    assert flow.route_violations(ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 12.\n") == 12


@pytest.mark.parametrize("slow_worse", [True, False], ids=["slow worse", "fast worse"])
def test_picks_worst_corner(capsys, tmp_path, slow_worse):
    print("checking each slack is the smaller of the two corners")
    worse, better = timing_log("-0.0300", "0.0200"), timing_log("12.5000", "0.4000")
    slow, fast = (worse, better) if slow_worse else (better, worse)
    code, figures, _ = run(capsys, write_run(tmp_path, slow=slow, fast=fast))
    assert code == 0
    assert figures["setup_slack_ns"] == -0.03
    assert figures["hold_slack_ns"] == 0.02


def test_picks_setup_and_hold_from_different_corners():
    print("checking setup and hold may come from different corners")
    figures = flow.flow_figures(ROUTE_LOG, [timing_log("5.0", "0.9"), timing_log("7.0", "0.1")])
    assert (figures["setup_slack_ns"], figures["hold_slack_ns"]) == (5.0, 0.1)


@pytest.mark.parametrize("missing", ["tree", "route", "slow", "fast"])
def test_missing_report_fails(capsys, tmp_path, missing):
    print(f"checking a run without its {missing} report fails")
    code, figures, error = run(capsys, write_run(tmp_path, **{missing: None}))
    assert code == 1
    assert figures == {}
    assert error.startswith("flow: ")


@pytest.mark.parametrize("text", [SKIPPED_TREE_LOG, ""], ids=["no clock net", "empty"])
def test_run_without_clock_tree_fails(capsys, tmp_path, text):
    print("checking a run whose tree builder found no clock net fails")
    code, figures, error = run(capsys, write_run(tmp_path, tree=text))
    assert code == 1
    assert figures == {}
    assert "clock" in error


@pytest.mark.parametrize("text", [
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = many.\n",
    "",
], ids=["no count", "garbled count", "empty"])
def test_garbled_route_log_fails(capsys, tmp_path, text):
    print("checking a route log without a readable count fails")
    code, figures, _ = run(capsys, write_run(tmp_path, route=text))
    assert code == 1
    assert figures == {}


@pytest.mark.parametrize("text", [
    timing_log("7998.59x", "0.3524"),
    timing_log("7998.5942", "INF"),
    timing_log("1e+30", "0.3524"),
    timing_log("nan", "0.3524"),
    timing_log("7998.5942", "0.3524") + "worst slack min 0.2000\n",
    "Error: cannot read file 6_final.spef.\n",
], ids=["garbled", "infinite", "untimed", "nan", "twice", "crashed"])
def test_garbled_timing_log_fails(capsys, tmp_path, text):
    print("checking a timing log without one readable slack of each kind fails")
    code, figures, _ = run(capsys, write_run(tmp_path, fast=text))
    assert code == 1
    assert figures == {}


def test_prints_exactly_three_figures(capsys, tmp_path):
    print("checking the run prints three figure lines and nothing else with an equals sign")
    flow.main([str(write_run(tmp_path))])
    lines = [line for line in capsys.readouterr().out.splitlines() if "=" in line]
    assert [line.split(" = ")[0] for line in lines] == ["route_violations", "setup_slack_ns", "hold_slack_ns"]
