"""Frequency track and 20 MHz ripple fit of the oscillator bench's supply pushing runs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "osc"))

import osc  # noqa: E402
from oscdeck import BenchError  # noqa: E402

F_OSC = 8e9
STEP = 10e-12   # 12.5 samples a period, enough for the cubic crossings
SWING = 0.2
COMMON = 1.0


def tank_waves(deviation=0.0, angle=0.0, drift=0.0, q_leads=False, stop=osc.RIPPLE_STOP, dies_at=None):
    """Differential I and Q at F_OSC, frequency-modulated from RIPPLE_START by deviation * sin(w t + angle) plus
    drift (Hz/s) times the time since RIPPLE_START."""
    t = np.arange(0.0, stop + STEP / 2, STEP)
    since = np.clip(t - osc.RIPPLE_START, 0.0, None)
    w = 2 * np.pi * osc.RIPPLE_HZ
    phase = 2 * np.pi * (F_OSC * t + drift * since ** 2 / 2
                         + deviation / w * (np.cos(angle) - np.cos(w * since + angle)))
    i = np.sin(phase)
    q = np.cos(phase) if q_leads else -np.cos(phase)
    if dies_at is not None:
        i[t >= dies_at] = 0.0
        q[t >= dies_at] = 0.0
    waves = {"ip": COMMON + SWING * i, "in": COMMON - SWING * i, "qp": COMMON + SWING * q, "qn": COMMON - SWING * q}
    return t, waves


def write_run(folder, name, t, waves):
    """The run as wrdata leaves it: a time column before each vector, in the order of TANK_NODES."""
    table = np.column_stack([column for node in osc.oscdeck.TANK_NODES for column in (t, waves[node])])
    np.savetxt(folder / f"{name}.txt", table, fmt="% .12e", delimiter="  ")


# FREQUENCY TRACK

def test_track_of_a_steady_carrier():
    t, waves = tank_waves(stop=6e-9)
    centres, frequency = osc.frequency_track(t, waves, 2e-9)
    assert frequency == pytest.approx(np.full(frequency.size, F_OSC), rel=1e-4)
    assert np.all(np.diff(centres) >= 0)


def test_track_keeps_periods_from_start():
    t, waves = tank_waves(stop=6e-9)
    start = 2e-9 + 0.3 / F_OSC
    centres, frequency = osc.frequency_track(t, waves, start)
    assert np.all(centres - 0.5 / frequency >= start)
    assert centres.min() - 0.5 / F_OSC < start + 0.25 / F_OSC + 1e-13

    # four estimates a period, from both edges of both pairs
    assert centres.size == pytest.approx(4 * (6e-9 - start) * F_OSC, abs=8)


def test_track_follows_a_drift():
    t, waves = tank_waves(drift=4e15, stop=8e-9)
    centres, frequency = osc.frequency_track(t, waves, osc.RIPPLE_START)
    expected = F_OSC + 4e15 * (centres - osc.RIPPLE_START)
    assert frequency == pytest.approx(expected, rel=2e-4)


def test_track_with_too_few_periods():
    t, waves = tank_waves(stop=3e-9)
    with pytest.raises(BenchError, match="too few periods"):
        osc.frequency_track(t, waves, 3e-9 - 1 / F_OSC)


# RIPPLE FIT

@pytest.mark.parametrize("angle_deg", [0.0, 60.0, -135.0])
def test_ripple_fit_reads_the_peak_deviation(tmp_path, angle_deg):
    deviation = 4e6
    t, waves = tank_waves(deviation, np.radians(angle_deg), drift=4e13)
    write_run(tmp_path, "ripple_all", t, waves)
    fit = osc.ripple_fit(tmp_path, "ripple_all")
    assert isinstance(fit, complex)
    assert abs(fit) == pytest.approx(deviation, rel=0.02)
    assert np.degrees(np.angle(fit * np.exp(-1j * np.radians(angle_deg)))) == pytest.approx(0.0, abs=2.0)


def test_drift_alone_reads_no_ripple(tmp_path):
    # Over a single ripple period a drift projects onto the sine, so the fit must take it out with its own term.
    t, waves = tank_waves(drift=1e14)
    write_run(tmp_path, "ripple_core", t, waves)
    assert abs(osc.ripple_fit(tmp_path, "ripple_core")) < 0.05e6


def test_ripple_fit_refuses_the_wrong_mode(tmp_path):
    t, waves = tank_waves(4e6, q_leads=True)
    write_run(tmp_path, "ripple_all", t, waves)
    with pytest.raises(BenchError, match="ripple_all ran in the wrong mode"):
        osc.ripple_fit(tmp_path, "ripple_all")


def test_ripple_fit_refuses_a_run_cut_short(tmp_path):
    t, waves = tank_waves(4e6, stop=0.9 * osc.RIPPLE_STOP)
    write_run(tmp_path, "ripple_all", t, waves)
    with pytest.raises(BenchError, match="stops at"):
        osc.ripple_fit(tmp_path, "ripple_all")


def test_ripple_fit_refuses_less_than_a_ripple_period(tmp_path):
    t, waves = tank_waves(4e6, dies_at=osc.RIPPLE_START + 0.8 / osc.RIPPLE_HZ)
    write_run(tmp_path, "ripple_all", t, waves)
    with pytest.raises(BenchError, match="covers"):
        osc.ripple_fit(tmp_path, "ripple_all")
