"""The planted fault that ties the input of phase_ok's flop high."""
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "faults" / "phase_ok_stuck_high.patch"


def test_patch_says_it_is_a_test_bug():
    assert PATCH.read_text().lower().startswith("deliberate test bug")


def test_patch_ties_the_flag_flop_input_high(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "pfd.sp", tmp_path / "cells" / "pfd.sp")
    result = subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    flops = [line.split() for line in (tmp_path / "cells" / "pfd.sp").read_text().splitlines()
             if line.startswith("xfok ")]
    assert len(flops) == 1
    assert flops[0][1:4] == ["phase_ok", "refb", "vdd"]
