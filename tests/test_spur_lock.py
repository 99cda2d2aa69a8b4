import math
import sys
import types
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "spur"))
import spur  # noqa: E402

POINT = types.SimpleNamespace(name="vmid", vctrl=0.6)


def figures(**changes):
    locked = {"start_offset_ps": 100.0, "pull_in_ns": 40.0, "lock_offset_ps": -3.0, "lock_wander_ps": 1.0,
              "vctrl_locked": 0.6005}
    locked.update(changes)
    return locked


def test_locked_run_passes():
    assert spur.lock_problems(POINT, figures()) == []


@pytest.mark.parametrize("name", ["start_offset_ps", "pull_in_ns", "lock_offset_ps", "lock_wander_ps",
                                  "vctrl_locked"])
def test_nan_fails(name):
    problems = spur.lock_problems(POINT, figures(**{name: math.nan}))
    assert len(problems) == 1 and "nan" in problems[0]


@pytest.mark.parametrize("name, value, reason", [
    ("start_offset_ps", 50.0, "too close"), ("pull_in_ns", math.inf, "never halved"),
    ("pull_in_ns", 150.0, "to halve"), ("lock_offset_ps", -31.0, "offset"), ("lock_wander_ps", 6.0, "wander"),
    ("vctrl_locked", 0.597, "vctrl"),
])
def test_limits(name, value, reason):
    problems = spur.lock_problems(POINT, figures(**{name: value}))
    assert len(problems) == 1 and reason in problems[0]
