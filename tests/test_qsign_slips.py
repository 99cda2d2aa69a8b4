import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
SLIPS = HERE / "cases" / "qsign"
JUDGE_TESTS = "tests/test_qsign_judge.py"

# Judge tests that must fail on each planted bug, at least one case of each
CAUGHT_BY = {
    "settling_against_stop": ["test_run_that_settles_inside_the_judged_window_is_a_sign_error"],
    "mode_loss_not_counted": ["test_run_that_leaves_its_mode_is_a_sign_error_without_settling"],
    "unread_segment_held": ["test_segment_without_oscillation_is_not_held",
                            "test_run_with_an_unread_segment_is_a_sign_error"],
    "last_ns_dropped": ["test_mode_that_turns_in_the_last_ns_is_not_held"],
    "last_run_errors_only": ["test_figures_count_the_sign_errors_of_every_run"],
    "unread_run_passes": ["test_unread_run_is_a_failed_sign_error", "test_figures_of_an_early_stop_written_to_disk"],
    "levels_at_half_vdd": ["test_q_between_the_levels_at_the_end_never_settles",
                           "test_run_with_q_between_the_levels_is_a_sign_error"],
}

# The copy of the bench is loaded before pytest starts, under the name the judge tests look for. Its own path
# set-up finds no netlists or oscdeck beside it, so those come from the repository's benches.
RUNNER = """
import importlib.util
import sys
benches, bench, report, *tests = sys.argv[1:]
sys.path.insert(0, benches)
spec = importlib.util.spec_from_file_location("qsign_bench", bench)
copy = importlib.util.module_from_spec(spec)
sys.modules["qsign_bench"] = copy
spec.loader.exec_module(copy)
import pytest
code = pytest.main(["-q", "-p", "no:cacheprovider", f"--junitxml={report}", *tests])
judged = [module.qsign_bench for name, module in sys.modules.items() if name.endswith("test_qsign_judge")]
if judged != [copy]:
    sys.exit(f"the judge tests did not run on the copy in {bench}")
sys.exit(code)
"""


def copy_bench(folder, patch=None):
    shutil.copytree(ROOT / "benches" / "qsign", folder / "benches" / "qsign",
                    ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=folder, capture_output=True,
                                 text=True)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply to benches/qsign/:\n{applied.stderr}")
    return folder / "benches" / "qsign" / "qsign.py"


def run_tests(bench, tests):
    """{test function: [(case, failure message or None)]} of the judge tests run on the bench copy."""
    report = bench.parent / "report.xml"
    run = subprocess.run([sys.executable, "-c", RUNNER, str(ROOT / "benches"), str(bench), str(report),
                          *[f"{JUDGE_TESTS}::{test}" for test in tests]],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    if run.returncode not in (0, 1) or not report.exists():
        pytest.fail(f"pytest on the copy {bench} stopped (exit {run.returncode}):\n{run.stdout}{run.stderr}")

    results = {}
    for case in ElementTree.parse(report).iter("testcase"):
        if case.find("error") is not None or case.find("skipped") is not None:
            pytest.fail(f"{case.get('name')} did not run on the copy {bench}:\n{run.stdout}")
        failure = case.find("failure")
        function = case.get("name").split("[", 1)[0]
        results.setdefault(function, []).append((case.get("name"), None if failure is None else
                                                 failure.get("message", "")))
    missing = set(tests) - results.keys()
    if missing:
        pytest.fail(f"no cases of {sorted(missing)} ran on the copy {bench}:\n{run.stdout}")
    return results


def test_slips_found():
    assert sorted(path.stem for path in SLIPS.glob("*.patch")) == sorted(CAUGHT_BY)
    for path in SLIPS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), f"{path.name} does not say it is a planted bug"


def test_clean_copy_passes(tmp_path):
    tests = sorted({test for listed in CAUGHT_BY.values() for test in listed})
    results = run_tests(copy_bench(tmp_path), tests)
    failed = [name for cases in results.values() for name, message in cases if message is not None]
    assert not failed, f"the unpatched copy fails {failed}"


@pytest.mark.parametrize("slip", sorted(CAUGHT_BY))
def test_slip_is_caught(slip, tmp_path):
    results = run_tests(copy_bench(tmp_path, SLIPS / f"{slip}.patch"), CAUGHT_BY[slip])
    for test, cases in results.items():
        messages = [message for _, message in cases if message is not None]
        assert messages, f"{slip}: every case of {test} passes"
        for message in messages:
            assert message.startswith("assert") or "AssertionError" in message, \
                f"{slip}: {test} fails for another reason: {message}"
