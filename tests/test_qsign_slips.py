import subprocess
import sys
from pathlib import Path

import pytest

from planted import case_results, check_caught, check_patches, copy_with_patch, failed_cases, function_name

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
    copy_with_patch("benches/qsign", folder, patch)
    return folder / "benches" / "qsign" / "qsign.py"


def run_tests(bench, tests):
    """{test function: [(case, failure message or None)]} of the judge tests run on the bench copy."""
    report = bench.parent / "report.xml"
    run = subprocess.run([sys.executable, "-c", RUNNER, str(ROOT / "benches"), str(bench), str(report),
                          *[f"{JUDGE_TESTS}::{test}" for test in tests]],
                         cwd=ROOT, capture_output=True, text=True, timeout=120)
    return case_results(run, report, str(bench), tests, function_name)


def test_slips_found():
    check_patches(SLIPS, CAUGHT_BY)


def test_clean_copy_passes(tmp_path):
    tests = sorted({test for listed in CAUGHT_BY.values() for test in listed})
    failed = failed_cases(run_tests(copy_bench(tmp_path), tests))
    assert not failed, f"the unpatched copy fails {failed}"


@pytest.mark.parametrize("slip", sorted(CAUGHT_BY))
def test_slip_is_caught(slip, tmp_path):
    results = run_tests(copy_bench(tmp_path, SLIPS / f"{slip}.patch"), CAUGHT_BY[slip])
    check_caught(slip, results, ("AssertionError",))
