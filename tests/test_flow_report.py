import importlib.util
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "flow" / "flow.py"
SPEC = importlib.util.spec_from_file_location("flow_bench", BENCH)
flow_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow_bench)

CASES = ROOT / "tests" / "cases" / "flow"
GOOD = (CASES / "good.rpt").read_text()


def report(tmp_path, text):
    path = tmp_path / "timing_slow.rpt"
    path.write_text(text)
    return path


def finished_run(tmp_path, slow=GOOD, fast=GOOD, metrics=None, definition=None):
    """A work folder laid out as the flow leaves it, with the given reports."""
    work = tmp_path / "flow"
    logs = work / "logs" / flow_bench.PLATFORM / flow_bench.DESIGN / "base"
    results = work / "results" / flow_bench.PLATFORM / flow_bench.DESIGN / "base"
    logs.mkdir(parents=True)
    results.mkdir(parents=True)
    (work / "timing_slow.rpt").write_text(slow)
    (work / "timing_fast.rpt").write_text(fast)
    (logs / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    if metrics is None:
        metrics = {"finish__design__core__area": 45000.0, "finish__design__die__area": 62000.0,
                   "finish__design__instance__count__stdcell": 1700}
    (logs / "6_report.json").write_text(json.dumps(metrics))
    if definition is not None:
        (results / "6_final.def").write_text(definition)
    return work


def reread(work):
    return subprocess.run([sys.executable, str(BENCH), "--reread", str(work)], capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


# ONE REPORT
def test_good_report_gives_both_slacks():
    slack, violated = flow_bench.read_timing(CASES / "good.rpt", "slow")
    assert slack == {"max": 2.218, "min": 0.09}
    assert violated == []


def test_unindented_driver_list_is_read():
    with pytest.raises(flow_bench.FlowError, match=r"1 drivers at slow have no parasitics, first _0412_/Y"):
        flow_bench.read_timing(CASES / "unindented.rpt", "slow")


def test_unindented_clock_loads_alone_pass(tmp_path):
    text = GOOD.replace(" clkload0/Y\n clkload1/Y\n", "clkload0/Y\nclkload1/Y\n")
    assert flow_bench.read_timing(report(tmp_path, text), "slow")[1] == []


GARBLED = [
    ("Found 2 unannotated drivers.", "Found 3 unannotated drivers.", "counts 3 unannotated drivers and lists 2"),
    ("Found 0 partially unannotated drivers.", "Found 1 partially unannotated drivers.\n _0388_/Y", "first _0388_/Y"),
    ("Found 0 partially unannotated drivers.\n", "", "no count of partially unannotated drivers"),
    (" clkload1/Y\n", " clkload1/Y\nWarning: net clk_root has 2 drivers\n", "unparsed line"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
def test_garbled_driver_list_fails(tmp_path, old, new, message):
    text = GOOD.replace(old, new)
    assert text != GOOD
    with pytest.raises(flow_bench.FlowError, match=message):
        flow_bench.read_timing(report(tmp_path, text), "slow")


def test_missing_section_fails():
    with pytest.raises(flow_bench.FlowError, match="0 '## setup check' lines"):
        flow_bench.read_timing(CASES / "no_setup_section.rpt", "slow")


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="no timing report at slow"):
        flow_bench.read_timing(tmp_path / "timing_slow.rpt", "slow")


def test_missing_worst_slack_fails(tmp_path):
    with pytest.raises(flow_bench.FlowError, match="no worst min slack"):
        flow_bench.read_timing(report(tmp_path, GOOD.replace("worst slack min 0.0900\n", "")), "slow")


def test_report_without_hold_paths_fails(tmp_path):
    text = GOOD[:GOOD.index("Startpoint: reg_wdata[7]")]
    with pytest.raises(flow_bench.FlowError, match="lists no min path"):
        flow_bench.read_timing(report(tmp_path, text), "slow")


def test_slew_row_is_violated():
    violated = flow_bench.read_timing(CASES / "slew_violated.rpt", "slow")[1]
    assert [check for check, _ in violated] == ["slew"]


@pytest.mark.parametrize("title, check", [("max capacitance", "capacitance"), ("max fanout", "fanout")])
def test_limit_rows_are_named(tmp_path, title, check):
    text = (CASES / "slew_violated.rpt").read_text().replace("max slew\n", f"{title}\n")
    assert [kind for kind, _ in flow_bench.read_timing(report(tmp_path, text), "slow")[1]] == [check]


@pytest.mark.parametrize("side, check", [("max", "setup"), ("min", "hold")])
def test_path_rows_are_named(tmp_path, side, check):
    head, tail = GOOD.split(f"Path Type: {side}\n")
    text = head + f"Path Type: {side}\n" + tail.replace("slack (MET)", "slack (VIOLATED)", 1)
    assert [kind for kind, _ in flow_bench.read_timing(report(tmp_path, text), "slow")[1]] == [check]


def test_unparsed_limit_row_fails(tmp_path):
    text = (CASES / "slew_violated.rpt").read_text().replace(" (VIOLATED)\n", "\n")
    with pytest.raises(flow_bench.FlowError, match="unparsed row in a limit table"):
        flow_bench.read_timing(report(tmp_path, text), "slow")


def test_die_area_from_def(tmp_path):
    definition = tmp_path / "6_final.def"
    definition.write_text("VERSION 5.8 ;\nDESIGN herqua_logic ;\nUNITS DISTANCE MICRONS 1000 ;\n"
                          "DIEAREA ( 0 0 ) ( 250000 248000 ) ;\n")
    assert flow_bench.def_die_area(definition) == pytest.approx(62000.0)


# WHOLE BENCH ON A FINISHED RUN
def test_good_run_passes(tmp_path):
    run = reread(finished_run(tmp_path))
    assert run.returncode == 0, run.stderr
    found = figures(run.stdout)
    assert found["die_area_um2"] == "62000.0"
    assert found["core_area_um2"] == "45000.0"
    assert found["setup_slack_ns"] == "2.2180"
    assert found["hold_slack_ns"] == "0.0900"


def test_violated_slew_fails_the_bench(tmp_path):
    run = reread(finished_run(tmp_path, slow=(CASES / "slew_violated.rpt").read_text()))
    assert run.returncode == 1
    assert "1 slew rows VIOLATED at slow" in run.stderr


@pytest.mark.parametrize("case", ["unindented.rpt", "no_setup_section.rpt"])
def test_garbled_report_fails_the_bench(tmp_path, case):
    run = reread(finished_run(tmp_path, fast=(CASES / case).read_text()))
    assert run.returncode == 1
    assert "setup_slack_ns" not in figures(run.stdout)


def test_die_area_falls_back_to_def(tmp_path):
    metrics = {"finish__design__core__area": 45000.0, "finish__design__instance__count__stdcell": 1700}
    definition = "UNITS DISTANCE MICRONS 2000 ;\nDIEAREA ( 0 0 ) ( 500000 496000 ) ;\n"
    run = reread(finished_run(tmp_path, metrics=metrics, definition=definition))
    assert run.returncode == 0, run.stderr
    assert figures(run.stdout)["die_area_um2"] == "62000.0"


def test_no_die_area_fails_the_bench(tmp_path):
    metrics = {"finish__design__core__area": 45000.0, "finish__design__instance__count__stdcell": 1700}
    run = reread(finished_run(tmp_path, metrics=metrics))
    assert run.returncode == 1
    assert "die_area_um2" not in figures(run.stdout)


def test_missing_run_fails_the_bench(tmp_path):
    assert reread(tmp_path / "nothing").returncode == 1
