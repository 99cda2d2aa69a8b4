import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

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
    shutil.copytree(ROOT / "herqua", folder / "herqua", ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=folder, capture_output=True,
                                 text=True)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply to herqua/:\n{applied.stderr}")
    return folder


def run_tests(folder, tests):
    """{test function: [(case, failure message or None)]} of the tests run on the package copy in folder."""
    report = folder / "report.xml"
    run = subprocess.run([sys.executable, "-c", RUNNER, str(folder), str(report),
                          *[f"tests/{test}" for test in tests]],
                         cwd=ROOT, capture_output=True, text=True, timeout=900)
    if run.returncode not in (0, 1) or not report.exists():
        pytest.fail(f"pytest on the copy in {folder} stopped (exit {run.returncode}):\n{run.stdout}{run.stderr}")

    results = {}
    for case in ElementTree.parse(report).iter("testcase"):
        if case.find("error") is not None or case.find("skipped") is not None:
            pytest.fail(f"{case.get('name')} did not run on the copy in {folder}:\n{run.stdout}")
        failure = case.find("failure")
        module = case.get("classname").rsplit(".", 1)[-1]
        function = case.get("name").split("[", 1)[0]
        message = None if failure is None else failure.get("message", "")
        results.setdefault(f"{module}.py::{function}", []).append((case.get("name"), message))
    missing = set(tests) - results.keys()
    if missing:
        pytest.fail(f"no cases of {sorted(missing)} ran on the copy in {folder}:\n{run.stdout}")
    return results


def test_faults_found():
    assert sorted(path.stem for path in FAULTS.glob("*.patch")) == sorted(CAUGHT_BY)
    for path in FAULTS.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), f"{path.name} does not say it is a planted bug"


def test_clean_copy_passes(tmp_path):
    tests = sorted({test for listed in CAUGHT_BY.values() for test in listed})
    results = run_tests(copy_package(tmp_path), tests)
    failed = [name for cases in results.values() for name, message in cases if message is not None]
    assert not failed, f"the unpatched copy fails {failed}"


@pytest.mark.parametrize("fault", sorted(CAUGHT_BY))
def test_fault_is_caught(fault, tmp_path):
    results = run_tests(copy_package(tmp_path, FAULTS / f"{fault}.patch"), CAUGHT_BY[fault])
    for test, cases in results.items():
        messages = [message for _, message in cases if message is not None]
        assert messages, f"{fault}: every case of {test} passes"
        for message in messages:
            assert message.startswith("assert") or "AssertionError" in message or "ScenarioError" in message, \
                f"{fault}: {test} fails for another reason: {message}"
