"""How the loop bench reads the detector's phase_ok flag."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "loop"))

import loop  # noqa: E402

VDD = 1.2
PERIOD = 4e-9
EDGE = 30e-12
FIRST_REF = 20e-9


def flag(t, lows):
    """phase_ok high except over each (start, stop) in lows, with 10 ps edges."""
    level = np.ones_like(t)
    for start, stop in lows:
        level = np.minimum(level, 1.0 - np.interp(t, [start - 5e-12, start + 5e-12, stop - 5e-12, stop + 5e-12],
                                                  [0, 1, 1, 0], left=0, right=0))
    return VDD * level


def reference(t, first=FIRST_REF):
    """Low until first, then a 50% clock of PERIOD."""
    since = t - first
    phase = np.mod(since, PERIOD)
    high = np.interp(phase, [0, EDGE, PERIOD / 2, PERIOD / 2 + EDGE, PERIOD], [0, 1, 1, 0, 0])
    return VDD * np.where(since >= 0, high, 0.0)


# LOW TIME

@pytest.mark.parametrize("low", [4e-9, 40e-9])
def test_low_time_of_a_held_flag(low):
    t = np.arange(0.0, 100e-9, 2.5e-12)
    waves = {"phase_ok": flag(t, [(30e-9, 30e-9 + low)])}
    assert loop.phase_ok_low(t, waves, 0.0, t[-1], VDD) == pytest.approx(low, abs=5e-12)


def test_low_time_of_a_picosecond_dip():
    t = np.arange(0.0, 2e-9, 0.1e-12)
    level = np.full_like(t, VDD)
    level[(t >= 1e-9) & (t < 1e-9 + 1e-12)] = 0.0
    low = loop.phase_ok_low(t, {"phase_ok": level}, 0.0, t[-1], VDD)
    assert low == pytest.approx(1e-12, abs=0.15e-12)
    assert float(f"{low * 1e9:.4f}") == pytest.approx(0.001, abs=0.00015)


def test_low_time_of_a_flag_never_low():
    t = np.arange(0.0, 100e-9, 2.5e-12)
    assert loop.phase_ok_low(t, {"phase_ok": flag(t, [])}, 0.0, t[-1], VDD) == 0.0


def test_low_time_counts_only_the_span():
    t = np.arange(0.0, 100e-9, 2.5e-12)
    waves = {"phase_ok": flag(t, [(10e-9, 50e-9)])}
    assert loop.phase_ok_low(t, waves, 40e-9, 60e-9, VDD) == pytest.approx(10e-9, abs=5e-12)


def test_low_time_needs_points_in_the_span():
    t = np.arange(0.0, 10e-9, 1e-9)
    with pytest.raises(SystemExit, match="no time points"):
        loop.phase_ok_low(t, {"phase_ok": flag(t, [])}, 3.2e-9, 3.8e-9, VDD)


# LONG DN AFTER THE PRESET

def shown_flag(t, clock_to_output=0.25e-9):
    """A working detector: the cycle that clears the long DN is shown from the first reference fall to the next."""
    first_fall = FIRST_REF + PERIOD / 2
    return flag(t, [(first_fall + clock_to_output, first_fall + PERIOD + clock_to_output)])


def test_long_dn_cycle_of_a_working_flag():
    t = np.arange(0.0, 60e-9, 2.5e-12)
    waves = {"ref": reference(t), "phase_ok": shown_flag(t)}
    low = loop.long_dn_flag(t, waves, PERIOD, VDD)
    assert low == pytest.approx(0.75 * PERIOD + 0.25e-9, abs=20e-12)


def test_long_dn_cycle_of_a_flag_low_from_the_start():
    t = np.arange(0.0, 60e-9, 2.5e-12)
    first_fall = FIRST_REF + PERIOD / 2
    waves = {"ref": reference(t), "phase_ok": flag(t, [(-1e-9, first_fall + PERIOD + 0.25e-9)])}
    assert loop.long_dn_flag(t, waves, PERIOD, VDD) == pytest.approx(0.75 * PERIOD + 0.25e-9, abs=20e-12)


def test_long_dn_cycle_of_a_flag_stuck_high():
    t = np.arange(0.0, 60e-9, 2.5e-12)
    waves = {"ref": reference(t), "phase_ok": flag(t, [])}
    with pytest.raises(SystemExit, match="does not drop"):
        loop.long_dn_flag(t, waves, PERIOD, VDD)


def test_long_dn_cycle_of_a_flag_low_only_from_its_start_state():
    """The flop leaves its start state at the first fall, so a flag that then rises was not dropped by the DN."""
    t = np.arange(0.0, 60e-9, 2.5e-12)
    first_fall = FIRST_REF + PERIOD / 2
    waves = {"ref": reference(t), "phase_ok": flag(t, [(-1e-9, first_fall + 0.25e-9)])}
    with pytest.raises(SystemExit, match="does not drop"):
        loop.long_dn_flag(t, waves, PERIOD, VDD)


def test_long_dn_cycle_with_a_short_glitch():
    t = np.arange(0.0, 60e-9, 2.5e-12)
    first_fall = FIRST_REF + PERIOD / 2
    waves = {"ref": reference(t), "phase_ok": flag(t, [(first_fall + 2e-9, first_fall + 2.1e-9)])}
    with pytest.raises(SystemExit, match="does not drop"):
        loop.long_dn_flag(t, waves, PERIOD, VDD)


def test_long_dn_cycle_without_a_reference():
    t = np.arange(0.0, 60e-9, 2.5e-12)
    waves = {"ref": np.zeros_like(t), "phase_ok": flag(t, [])}
    with pytest.raises(SystemExit, match="never rose"):
        loop.long_dn_flag(t, waves, PERIOD, VDD)


def test_long_dn_cycle_cut_short():
    t = np.arange(0.0, FIRST_REF + 1.2 * PERIOD, 2.5e-12)
    waves = {"ref": reference(t), "phase_ok": shown_flag(t)}
    with pytest.raises(SystemExit, match="ended before"):
        loop.long_dn_flag(t, waves, PERIOD, VDD)
