"""Loop margins of the pump's buffer and replica amplifiers from open-loop gain rows."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

import buffer_loop  # noqa: E402

LOOP_NAMES = sorted(buffer_loop.LOOPS)
GRID_RATIO = 10 ** (1 / 200)   # ac dec 200, as the bench sweeps


def sweep():
    return np.logspace(4, 10, 6 * 200 + 1)


def poles_gain(frequency, dc_gain, poles):
    gain = np.full(frequency.shape, complex(dc_gain))
    for pole in poles:
        gain /= 1 + 1j * frequency / pole
    return gain


def rows_of(frequency, gain):
    return [[f, g.real, g.imag] for f, g in zip(frequency, gain)]


def unity_of_poles(dc_gain, poles):
    """Unity-gain frequency, from a bisection on log frequency of the falling gain."""
    low, high = math.log(1.0), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        if abs(poles_gain(np.array([math.exp(middle)]), dc_gain, poles)[0]) > 1:
            low = middle
        else:
            high = middle
    return math.exp(low)


def phase_margin_of_poles(unity, poles):
    return 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)


# TWO-POLE LOOP

DC_GAIN = 1000.0
POLES = (100e3, 150e6)


@pytest.mark.parametrize("loop", LOOP_NAMES)
def test_two_pole_loop(loop):
    frequency = sweep()
    gain = poles_gain(frequency, DC_GAIN, POLES)
    low, unity, margin, gain_margin, crossings = buffer_loop.margins(rows_of(frequency, gain), loop)

    # exact crossing, quadratic in f squared
    a = 1 / (POLES[0] * POLES[1]) ** 2
    b = 1 / POLES[0] ** 2 + 1 / POLES[1] ** 2
    exact = math.sqrt((-b + math.sqrt(b * b - 4 * a * (1 - DC_GAIN ** 2))) / (2 * a))

    assert low == pytest.approx(20 * math.log10(abs(gain[0])), abs=1e-9)
    assert exact <= unity < exact * GRID_RATIO
    assert margin == pytest.approx(phase_margin_of_poles(exact, POLES), abs=1.0)
    assert 55 < margin < 65
    assert gain_margin == math.inf
    assert crossings == 1


def test_unity_is_the_grid_point_after_the_crossing():
    frequency = sweep()
    gain = poles_gain(frequency, DC_GAIN, POLES)
    _, unity, _, _, _ = buffer_loop.margins(rows_of(frequency, gain))
    index = int(np.flatnonzero(frequency == unity)[0])
    assert abs(gain[index - 1]) > 1 > abs(gain[index])


def test_single_pole_loop_has_ninety_degrees():
    frequency = sweep()
    gain = poles_gain(frequency, 300.0, (1e6,))
    _, unity, margin, gain_margin, _ = buffer_loop.margins(rows_of(frequency, gain), "replica")
    assert unity == pytest.approx(300e6, rel=0.012)
    assert margin == pytest.approx(90.0, abs=0.5)
    assert gain_margin == math.inf


# THIRD POLE

def test_third_pole_gives_a_finite_gain_margin():
    frequency = sweep()
    poles = (100e3, 150e6, 400e6)
    gain = poles_gain(frequency, DC_GAIN, poles)
    _, unity, margin, gain_margin, _ = buffer_loop.margins(rows_of(frequency, gain))

    # frequency of -180 degrees
    low, high = 1e6, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if sum(math.atan(middle / pole) for pole in poles) < math.pi:
            low = middle
        else:
            high = middle
    exact_margin = -20 * math.log10(abs(poles_gain(np.array([low]), DC_GAIN, poles)[0]))

    assert margin == pytest.approx(phase_margin_of_poles(unity_of_poles(DC_GAIN, poles), poles), abs=1.0)
    assert math.isfinite(gain_margin)
    assert gain_margin == pytest.approx(exact_margin, abs=0.5)
    assert gain_margin > 0


UNSTABLE_GAIN = 1e5
UNSTABLE_POLES = (10e3, 20e6, 30e6)


def test_unstable_loop_gives_a_negative_phase_margin():
    # Past -180 degrees cmath.phase wraps to positive, and the margin must still come out below zero.
    frequency = sweep()
    gain = poles_gain(frequency, UNSTABLE_GAIN, UNSTABLE_POLES)
    _, unity, margin, _, _ = buffer_loop.margins(rows_of(frequency, gain))
    exact = unity_of_poles(UNSTABLE_GAIN, UNSTABLE_POLES)
    assert exact <= unity < exact * GRID_RATIO
    assert margin < 0
    assert margin == pytest.approx(phase_margin_of_poles(exact, UNSTABLE_POLES), abs=1.0)


def test_unstable_loop_gives_a_negative_gain_margin():
    frequency = sweep()
    gain = poles_gain(frequency, UNSTABLE_GAIN, UNSTABLE_POLES)
    _, _, _, gain_margin, _ = buffer_loop.margins(rows_of(frequency, gain))
    assert gain_margin < 0


# SEVERAL CROSSINGS

def test_a_resonance_past_unity_counts_three_crossings():
    frequency = sweep()
    gain = poles_gain(frequency, DC_GAIN, (100e3,))
    resonance, quality = 1e9, 20.0
    gain *= 1 / (1 - (frequency / resonance) ** 2 + 1j * frequency / (quality * resonance))
    _, unity, _, _, crossings = buffer_loop.margins(rows_of(frequency, gain))
    assert crossings == 3
    assert unity == pytest.approx(100e6, rel=0.02)


# NO CROSSING

@pytest.mark.parametrize("loop", LOOP_NAMES)
def test_gain_above_unity_everywhere(loop):
    frequency = sweep()
    gain = poles_gain(frequency, 1e6, (1e5,))
    with pytest.raises(SystemExit, match=f"the {loop} loop gain never crosses unity"):
        buffer_loop.margins(rows_of(frequency, gain), loop)


@pytest.mark.parametrize("loop", LOOP_NAMES)
def test_gain_below_unity_everywhere(loop):
    frequency = sweep()
    gain = poles_gain(frequency, 0.5, (1e6, 1e8))
    with pytest.raises(SystemExit, match=f"the {loop} loop gain never crosses unity"):
        buffer_loop.margins(rows_of(frequency, gain), loop)
