import shutil
import subprocess
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def copy_with_patch(part, folder, patch=None):
    """A copy of the repository's part (a folder) under folder, with the planted bug applied when one is given."""
    shutil.copytree(ROOT / part, folder / part, ignore=shutil.ignore_patterns("__pycache__"))
    if patch is not None:
        applied = subprocess.run(["git", "apply", "--verbose", str(patch)], cwd=folder, capture_output=True,
                                 text=True)
        if applied.returncode != 0:
            pytest.fail(f"{patch.name} does not apply to {part}/:\n{applied.stderr}")


def case_results(run, report, where, tests, key):
    """{key(case): [(case name, failure message or None)]} from the JUnit report of a pytest run on a copy. A run
    that stopped, a case that errored or was skipped, and a listed test with no case each fail the caller."""
    if run.returncode not in (0, 1) or not report.exists():
        pytest.fail(f"pytest on the copy {where} stopped (exit {run.returncode}):\n{run.stdout}{run.stderr}")
    results = {}
    for case in ElementTree.parse(report).iter("testcase"):
        if case.find("error") is not None or case.find("skipped") is not None:
            pytest.fail(f"{case.get('name')} did not run on the copy {where}:\n{run.stdout}")
        failure = case.find("failure")
        message = None if failure is None else failure.get("message", "")
        results.setdefault(key(case), []).append((case.get("name"), message))
    missing = set(tests) - results.keys()
    if missing:
        pytest.fail(f"no cases of {sorted(missing)} ran on the copy {where}:\n{run.stdout}")
    return results


def function_name(case):
    return case.get("name").split("[", 1)[0]


def check_patches(folder, names):
    """Every patch in folder is listed, and says first that it is a deliberate test bug."""
    assert sorted(path.stem for path in folder.glob("*.patch")) == sorted(names)
    for path in folder.glob("*.patch"):
        assert path.read_text().startswith("Deliberate test bug"), f"{path.name} does not say it is a planted bug"


def failed_cases(results):
    return [name for cases in results.values() for name, message in cases if message is not None]


def check_caught(bug, results, reasons=("AssertionError",)):
    """At least one case of every listed test fails on the bug, and each by an assertion or a listed error."""
    for test, cases in results.items():
        messages = [message for _, message in cases if message is not None]
        assert messages, f"{bug}: every case of {test} passes"
        for message in messages:
            assert message.startswith("assert") or any(reason in message for reason in reasons), \
                f"{bug}: {test} fails for another reason: {message}"
