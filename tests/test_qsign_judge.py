import importlib.util
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("qsign_bench", ROOT / "benches" / "qsign" / "qsign.py")
qsign_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(qsign_bench)

VDD = 1.2
T = np.arange(0, qsign_bench.TSTOP, 2.5e-12)


def tanks(lag_deg):
    phase = 2 * np.pi * 8e9 * T
    i = 0.3 * np.sin(phase)
    q = 0.3 * np.sin(phase - np.radians(lag_deg))
    return {"ip": 2.5 + i, "in": 2.5 - i, "qp": 2.5 + q, "qn": 2.5 - q}


def test_settling_is_the_last_time_q_left_its_level():
    q = np.where(T < 0.5e-9, VDD, 0.0)
    q[(T > 1e-9) & (T < 1.2e-9)] = VDD
    settled = qsign_bench.settling_time(T, q, VDD, 1)
    assert 1.2e-9 <= settled < 1.21e-9


def test_q_at_the_wrong_level_at_the_end_never_settles():
    assert qsign_bench.settling_time(T, np.zeros_like(T), VDD, -1) is None


def test_q_at_its_level_from_the_start_settles_at_once():
    assert qsign_bench.settling_time(T, np.full_like(T, VDD), VDD, -1) == 0.0


def test_wanted_mode_is_held_and_wrong_mode_is_not():
    _, held = qsign_bench.held_mode(T, tanks(90), 1)
    assert held
    _, held = qsign_bench.held_mode(T, tanks(90), -1)
    assert not held
    _, held = qsign_bench.held_mode(T, tanks(-90), -1)
    assert held


def test_mode_that_turns_inside_the_window_is_not_held():
    waves = tanks(-90)
    late = T > qsign_bench.JUDGED + 2e-9
    for node, wave in tanks(90).items():
        waves[node][late] = wave[late]
    _, held = qsign_bench.held_mode(T, waves, -1)
    assert not held
