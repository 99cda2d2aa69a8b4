import subprocess
import sys
from pathlib import Path

import pytest

from planted import case_results, check_caught, check_patches, copy_with_patch, failed_cases, function_name

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
FAULTS = HERE / "cases" / "faults"

# Tests that must fail on each planted bug, at least one case of each
CAUGHT_BY = {
    "relock_pd_not_written": ["test_ip.py::test_relock_from_standby"],
    "lock_tol_fields_swapped": ["test_ip.py::test_lock_tolerance_field", "test_ip.py::test_loss_tolerance_field"],
    "auto_recal_bit_2": ["test_ip.py::test_loss_of_lock_with_auto_recal"],
    "no_loss_of_lock": ["test_ip.py::test_loss_of_lock_without_recalibration",
                        "test_ip.py::test_loss_of_lock_with_auto_recal", "test_ip.py::test_loss_tolerance_field",
                        "test_ip.py::test_loss_of_lock_on_phase"],
    "status_unsynchronised": ["test_ip.py::test_status_lags_two_reg_clk_edges",
                              "test_registers.py::test_random_reads_match_rtl"],
}

# The copy of the package is imported before pytest starts, so that the tests' own path set-up finds it loaded.
RUNNER = """
import sys
copy, report, *tests = sys.argv[1:]
sys.path.insert(0, copy)
from herqua import ip
if not ip.__file__.startswith(copy):
    sys.exit(f"herqua.ip was imported from {ip.__file__}, not from the copy in {copy}")
import pytest
sys.exit(pytest.main(["-q", "-p", "no:cacheprovider", f"--junitxml={report}", *tests]))
"""


def copy_package(folder, patch=None):
    copy_with_patch("herqua", folder, patch)
    return folder


def run_tests(folder, tests):
    """{test function: [(case, failure message or None)]} of the tests run on the package copy in folder."""
    report = folder / "report.xml"
    run = subprocess.run([sys.executable, "-c", RUNNER, str(folder), str(report),
                          *[f"tests/{test}" for test in tests]],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    return case_results(run, report, f"in {folder}", tests,
                        lambda case: f"{case.get('classname').rsplit('.', 1)[-1]}.py::{function_name(case)}")


def test_faults_found():
    check_patches(FAULTS, CAUGHT_BY)


def test_clean_copy_passes(tmp_path):
    tests = sorted({test for listed in CAUGHT_BY.values() for test in listed})
    failed = failed_cases(run_tests(copy_package(tmp_path), tests))
    assert not failed, f"the unpatched copy fails {failed}"


@pytest.mark.parametrize("fault", sorted(CAUGHT_BY))
def test_fault_is_caught(fault, tmp_path):
    results = run_tests(copy_package(tmp_path, FAULTS / f"{fault}.patch"), CAUGHT_BY[fault])
    check_caught(fault, results, ("AssertionError", "ScenarioError"))
