import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402

CASES = Path(__file__).parent / "cases" / "flow"


def make_flow(root, drc="", route_log="route_clean.log", metrics="6_report.json"):
    results, reports, logs = root / "results", root / "reports", root / "logs"
    for folder in (results, reports, logs):
        folder.mkdir(parents=True)
    (results / "6_final.odb").write_bytes(b"")
    (results / "6_final.spef").write_text("")
    (reports / "6_finish.rpt").write_text("")
    if drc:
        shutil.copy(CASES / drc, reports / "5_route_drc.rpt")
    else:
        (reports / "5_route_drc.rpt").write_text("")
    shutil.copy(CASES / route_log, logs / "5_2_route.log")
    shutil.copy(CASES / metrics, logs / "6_report.json")
    return root


def run(root, timing, capsys):
    argv = ["--results", str(root / "results"), "--reports", str(root / "reports"),
            "--logs", str(root / "logs"), "--timing", *[str(CASES / name) for name in timing]]
    status = flow_report.main(argv)
    out, err = capsys.readouterr()
    figures = dict(line.split(" = ") for line in out.splitlines())
    return status, figures, err


# KNOWN ANSWER
def test_known_answer(tmp_path, capsys):
    status, figures, _ = run(make_flow(tmp_path), ["timing_slow.rpt", "timing_fast.rpt"], capsys)
    assert status == 0
    assert figures == {
        "setup_slack_ns": "489.805",
        "hold_slack_ns": "0.122",
        "route_violations": "0",
        "area_um2": "19007.7",
        "cell_area_um2": "10743.1",
        "cell_count": "806",
    }


# WORST CORNER
@pytest.mark.parametrize("timing", [["timing_slow.rpt", "timing_fast.rpt"],
                                    ["timing_fast.rpt", "timing_slow.rpt"]])
def test_slow_setup_and_fast_hold_in_either_order(tmp_path, capsys, timing):
    _, figures, _ = run(make_flow(tmp_path), timing, capsys)
    assert figures["setup_slack_ns"] == "489.805"
    assert figures["hold_slack_ns"] == "0.122"


def test_fast_setup_worse_than_slow_keeps_its_sign(tmp_path, capsys):
    status, figures, _ = run(make_flow(tmp_path), ["timing_slow.rpt", "timing_fast_violated.rpt"], capsys)
    assert status == 0
    assert float(figures["setup_slack_ns"]) == -1.843


# ROUTING
def test_violations_are_counted(tmp_path, capsys):
    root = make_flow(tmp_path, drc="route_drc_three.rpt", route_log="route_three.log")
    _, figures, _ = run(root, ["timing_slow.rpt"], capsys)
    assert figures["route_violations"] == "3"


def test_report_that_disagrees_with_the_router_fails(tmp_path, capsys):
    root = make_flow(tmp_path, drc="route_drc_three.rpt")
    status, _, err = run(root, ["timing_slow.rpt"], capsys)
    assert status == 1 and "last count" in err


def test_missing_drc_report_fails(tmp_path, capsys):
    root = make_flow(tmp_path)
    (root / "reports" / "5_route_drc.rpt").unlink()
    status, figures, err = run(root, ["timing_slow.rpt"], capsys)
    assert status == 1 and figures == {} and "5_route_drc.rpt: missing" in err


# BROKEN FLOW
def test_garbled_slack_fails(tmp_path, capsys):
    status, figures, err = run(make_flow(tmp_path), ["timing_slow.rpt", "timing_fast_garbled.rpt"], capsys)
    assert status == 1 and figures == {} and "0.1z2" in err


def test_missing_timing_report_fails(tmp_path, capsys):
    status, _, err = run(make_flow(tmp_path), ["timing_slow.rpt", "timing_typical.rpt"], capsys)
    assert status == 1 and "missing" in err


def test_corner_timed_twice_fails(tmp_path, capsys):
    status, _, err = run(make_flow(tmp_path), ["timing_slow.rpt", "timing_slow.rpt"], capsys)
    assert status == 1 and "twice" in err


def test_report_without_paths_fails(tmp_path, capsys):
    empty = tmp_path / "timing_empty.rpt"
    empty.write_text("corner slow\nNo paths found.\n")
    status, _, err = run(make_flow(tmp_path / "flow"), [empty], capsys)
    assert status == 1 and "no setup path" in err


def test_flow_that_stopped_before_the_final_stage_fails(tmp_path, capsys):
    root = make_flow(tmp_path)
    (root / "results" / "6_final.odb").unlink()
    status, _, err = run(root, ["timing_slow.rpt", "timing_fast.rpt"], capsys)
    assert status == 1 and "stopped early" in err


def test_area_that_is_not_a_number_fails(tmp_path, capsys):
    root = make_flow(tmp_path)
    (root / "logs" / "6_report.json").write_text('{"finish__design__core__area": "N/A"}')
    status, _, err = run(root, ["timing_slow.rpt", "timing_fast.rpt"], capsys)
    assert status == 1 and "finish__design__core__area" in err
