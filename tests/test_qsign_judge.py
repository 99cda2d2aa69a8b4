import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load_bench():
    spec = importlib.util.spec_from_file_location("qsign_bench", ROOT / "benches" / "qsign" / "qsign.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


# The planted bug tests load a patched copy of the bench before pytest starts, and that copy is the one judged.
qsign_bench = sys.modules.get("qsign_bench") or load_bench()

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


def test_mode_that_turns_in_the_last_ns_is_not_held():
    waves = tanks(90)
    late = T > qsign_bench.TSTOP - qsign_bench.SEGMENT
    for node, wave in tanks(-90).items():
        waves[node][late] = wave[late]
    phases, held = qsign_bench.held_mode(T, waves, 1)
    assert len(phases) == round((qsign_bench.TSTOP - qsign_bench.JUDGED) / qsign_bench.SEGMENT)
    assert not held


def test_segment_without_oscillation_is_not_held():
    waves = tanks(90)
    still = (T > qsign_bench.JUDGED + 1e-9) & (T < qsign_bench.JUDGED + 2e-9)
    for node in ("ip", "qp"):
        waves[node][still] = 2.8
    for node in ("in", "qn"):
        waves[node][still] = 2.5
    phases, held = qsign_bench.held_mode(T, waves, 1)
    assert np.isnan(phases[1])
    assert not held


def test_q_between_the_levels_at_the_end_never_settles():
    assert qsign_bench.settling_time(T, np.full_like(T, 0.3 * VDD), VDD, 1) is None
    assert qsign_bench.settling_time(T, np.full_like(T, 0.7 * VDD), VDD, -1) is None


# JUDGE ON WRITTEN RUNS

def q_settling_at(settled, sign):
    """q at the wrong level until settled, then at the level of the mode."""
    wanted, away = (0.0, VDD) if sign == 1 else (VDD, 0.0)
    return np.where(T < settled, away, wanted)


def write_run(folder, band, seed, waves, t=T):
    columns = []
    for node in qsign_bench.VECTORS:
        columns += [t, waves[node]]
    path = folder / f"{qsign_bench.run_name(band, seed)}.txt"
    np.savetxt(path, np.column_stack(columns), fmt="%.10e")
    return path


def held_run(seed, settled):
    sign = qsign_bench.SEEDS[seed]
    return {**tanks(90 * sign), "qsign": q_settling_at(settled, sign)}


@pytest.mark.parametrize("seed", sorted(qsign_bench.SEEDS))
def test_run_that_settles_early_has_no_sign_error(tmp_path, seed):
    write_run(tmp_path, 8, seed, held_run(seed, 2e-9))
    verdict = qsign_bench.judge(tmp_path, 8, seed, VDD)
    assert verdict.read and not verdict.sign_error
    assert 2e-9 <= verdict.settled < 2.01e-9


def test_run_that_settles_inside_the_judged_window_is_a_sign_error(tmp_path):
    write_run(tmp_path, 8, "wrong", held_run("wrong", 7e-9))
    verdict = qsign_bench.judge(tmp_path, 8, "wrong", VDD)
    assert verdict.read and verdict.sign_error
    assert 7e-9 <= verdict.settled < 7.01e-9


def test_run_that_leaves_its_mode_is_a_sign_error_without_settling(tmp_path):
    waves = held_run("wrong", 1e-9)
    late = T > qsign_bench.JUDGED + 2e-9
    for node, wave in tanks(90).items():
        waves[node][late] = wave[late]
    write_run(tmp_path, 8, "wrong", waves)
    verdict = qsign_bench.judge(tmp_path, 8, "wrong", VDD)
    assert verdict.read and verdict.sign_error
    assert verdict.settled is None


def test_run_with_an_unread_segment_is_a_sign_error(tmp_path):
    waves = held_run("wanted", 1e-9)
    still = T > qsign_bench.JUDGED + 3e-9
    for node in qsign_bench.oscdeck.TANK_NODES:
        waves[node][still] = 2.5
    write_run(tmp_path, 15, "wanted", waves)
    verdict = qsign_bench.judge(tmp_path, 15, "wanted", VDD)
    assert verdict.read and verdict.sign_error
    assert verdict.settled is None


def test_run_with_q_between_the_levels_is_a_sign_error(tmp_path):
    waves = held_run("wanted", 1e-9)
    waves["qsign"] = np.full_like(T, 0.3 * VDD)
    write_run(tmp_path, 0, "wanted", waves)
    verdict = qsign_bench.judge(tmp_path, 0, "wanted", VDD)
    assert verdict.read and verdict.sign_error


# UNREAD RUNS

def stopped_early(folder):
    stop = T < 8e-9
    write_run(folder, 8, "wrong", {node: wave[stop] for node, wave in held_run("wrong", 2e-9).items()}, T[stop])


def garbled(folder):
    path = write_run(folder, 8, "wrong", held_run("wrong", 2e-9))
    lines = path.read_text().splitlines(keepends=True)
    lines[len(lines) // 2] = lines[len(lines) // 2].replace("e", "x", 1)
    path.write_text("".join(lines))


def not_finite(folder):
    waves = held_run("wrong", 2e-9)
    waves["qsign"][T > 9e-9] = np.nan
    write_run(folder, 8, "wrong", waves)


def missing(folder):
    """No run is written."""


@pytest.mark.parametrize("damage", [stopped_early, garbled, not_finite, missing])
def test_unread_run_is_a_failed_sign_error(tmp_path, damage):
    damage(tmp_path)
    assert qsign_bench.judge(tmp_path, 8, "wrong", VDD) == qsign_bench.Verdict(False, True, None)


# FIGURES

def verdict(sign_error=False, settled=0.6e-9):
    return qsign_bench.Verdict(read=True, sign_error=sign_error, settled=settled)


def test_figures_count_the_sign_errors_of_every_run():
    verdicts = [verdict(True, None), verdict(), verdict(True, 7e-9), verdict(), verdict(), verdict()]
    assert qsign_bench.figures(verdicts)["sign_errors"] == 2


def test_figures_take_the_worst_settling_of_the_runs_that_settled():
    found = qsign_bench.figures([verdict(settled=0.5e-9), verdict(True, None), verdict(settled=0.6e-9)])
    assert found == {"sign_errors": 1, "settling_ns": pytest.approx(0.6)}


def test_figures_without_a_settled_run_give_no_settling():
    assert qsign_bench.figures([verdict(True, None), verdict(True, None)]) == {"sign_errors": 2}


def test_one_unread_run_leaves_no_figures():
    verdicts = [verdict() for _ in range(5)] + [qsign_bench.Verdict(read=False, sign_error=True, settled=None)]
    assert qsign_bench.figures(verdicts) is None


def test_figures_of_an_early_stop_written_to_disk(tmp_path):
    for band in qsign_bench.BANDS:
        for seed in qsign_bench.SEEDS:
            write_run(tmp_path, band, seed, held_run(seed, 2e-9))
    stopped_early(tmp_path)
    verdicts = [qsign_bench.judge(tmp_path, band, seed, VDD) for band in qsign_bench.BANDS
                for seed in qsign_bench.SEEDS]
    assert sum(verdict.sign_error for verdict in verdicts) == 1
    assert qsign_bench.figures(verdicts) is None
