"""Settle time of a transient column, as the start-up and hold benches read it."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

from common import settle_time  # noqa: E402

STEP = 2e-9
HOLD_RELEASE = 2e-6
TAU = 80e-9
TOLERANCE = 2e-3


def exponential(stop=4e-6, start=HOLD_RELEASE, initial=0.55, final=0.62, tau=TAU):
    """nbias held at one level until start, then settling on another, on the bench's 2 ns grid."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    value = np.where(t < start, initial, final + (initial - final) * np.exp(-(t - start) / tau))
    return [[time, level] for time, level in zip(t, value)]


# EXPONENTIAL SETTLE

def test_exponential_settle():
    rows = exponential()
    time, final = settle_time(rows, 1, HOLD_RELEASE, TOLERANCE)
    exact = TAU * math.log(0.07 / TOLERANCE)
    assert exact - STEP <= time <= exact
    assert final == rows[-1][1]
    assert final == pytest.approx(0.62, abs=1e-9)


def test_given_final_value():
    rows = exponential(stop=2.5e-6)
    time, final = settle_time(rows, 1, HOLD_RELEASE, TOLERANCE, final=0.62)
    assert final == 0.62
    assert TAU * math.log(0.07 / TOLERANCE) - STEP <= time <= TAU * math.log(0.07 / TOLERANCE)


def test_settle_from_below_and_above_alike():
    rising, _ = settle_time(exponential(initial=0.55, final=0.62), 1, HOLD_RELEASE, TOLERANCE)
    falling, _ = settle_time(exponential(initial=0.69, final=0.62), 1, HOLD_RELEASE, TOLERANCE)
    assert rising == pytest.approx(falling, abs=1e-15)


def test_reads_the_named_column():
    # wrdata writes a time column before every vector, so the second vector sits in column 3.
    quick = exponential(tau=20e-9)
    slow = exponential(tau=200e-9)
    rows = [[a[0], a[1], b[0], b[1]] for a, b in zip(quick, slow)]
    assert settle_time(rows, 1, HOLD_RELEASE, TOLERANCE)[0] == settle_time(quick, 1, HOLD_RELEASE, TOLERANCE)[0]
    assert settle_time(rows, 3, HOLD_RELEASE, TOLERANCE)[0] == settle_time(slow, 1, HOLD_RELEASE, TOLERANCE)[0]


# WHERE THE WINDOW OPENS

def test_samples_before_start_are_ignored():
    rows = [[0.0, 5.0], [1.0, 5.0], [2.0, 1.0], [3.0, 1.0], [4.0, 1.0], [5.0, 1.0]]
    assert settle_time(rows, 1, 2.0, 0.1) == (0.0, 1.0)


def test_already_settled_gives_zero():
    rows = [[k * 1.0, 1.0] for k in range(10)]
    assert settle_time(rows, 1, 3.0, 0.01) == (0.0, 1.0)


def test_start_past_the_trace_never_settles():
    rows = [[k * 1.0, 1.0] for k in range(10)]
    with pytest.raises(RuntimeError, match="never settled"):
        settle_time(rows, 1, 12.0, 0.01)


# BAND EDGES

def test_last_excursion_counts():
    # A late glitch out of the band moves the settle time to it, though the trace had been inside before.
    values = [0.0, 0.5, 0.9, 1.0, 1.0, 1.3, 1.0, 1.0, 1.0, 1.0]
    rows = [[k * 1.0, value] for k, value in enumerate(values)]
    assert settle_time(rows, 1, 0.0, 0.1) == (5.0, 1.0)


def test_a_sample_on_the_band_edge_is_inside():
    values = [1.0, 1.25, 1.0, 0.75, 1.0, 1.0]
    rows = [[k * 1.0, value] for k, value in enumerate(values)]
    assert settle_time(rows, 1, 0.0, 0.25) == (0.0, 1.0)


# NEVER SETTLED

def test_trace_away_from_a_given_final_never_settles():
    rows = exponential(final=0.62)
    with pytest.raises(RuntimeError, match="never settled"):
        settle_time(rows, 1, HOLD_RELEASE, TOLERANCE, final=0.70)


def test_ringing_around_a_given_final_never_settles():
    t = np.arange(0.0, 4e-6, STEP)
    rows = [[time, 0.62 + 0.01 * math.sin(2 * math.pi * 7.3e6 * time)] for time in t]
    with pytest.raises(RuntimeError, match="never settled"):
        settle_time(rows, 1, HOLD_RELEASE, TOLERANCE, final=0.62)


def test_ramp_still_moving_at_the_end_never_settles():
    t = np.arange(0.0, 4e-6 + STEP / 2, STEP)
    rows = [[time, 0.5 + 0.1 * time / 4e-6] for time in t]
    with pytest.raises(RuntimeError, match="never settled"):
        settle_time(rows, 1, HOLD_RELEASE, TOLERANCE)
