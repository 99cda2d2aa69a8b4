import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic_bench", ROOT / "benches" / "logic" / "logic.py")
logic_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic_bench)

SHARED = [{"case": "c", "check": "icp_scale follows ICP_CODE_BY_BAND", "ok": True, "detail": ""},
          {"case": "c", "check": "outputs known after reset", "ok": True, "detail": ""}]


def rows(own, own_checks):
    return own + SHARED + [{"case": "c", "finished": True, "checks": len(own) + 2, "own_checks": own_checks}]


def test_case_with_own_checks_is_judged():
    own = [{"case": "c", "check": "locked", "ok": True, "detail": ""}]
    assert logic_bench.judge(rows(own, 1), {"c": True}) == ([], [])


def test_case_with_only_shared_checks_is_not_judged():
    failures, broken = logic_bench.judge(rows([], 0), {"c": True})
    assert failures == []
    assert broken == ["case c made no check of its own"]


def test_finished_row_without_own_count_is_not_judged():
    finished = rows([{"case": "c", "check": "locked", "ok": True, "detail": ""}], 1)
    del finished[-1]["own_checks"]
    assert logic_bench.judge(finished, {"c": True})[1] == ["case c made no check of its own"]


def test_failed_own_check_is_a_failure():
    own = [{"case": "c", "check": "locked", "ok": False, "detail": "within 40 us"}]
    failures, broken = logic_bench.judge(rows(own, 1), {"c": True})
    assert failures == ["c: locked within 40 us"]
    assert broken == []


def test_unfinished_case_is_not_judged():
    assert logic_bench.judge(SHARED, {"c": True})[1] == ["0 of 1 cases ran to their end"]
