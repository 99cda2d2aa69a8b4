import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "pump"))

import null  # noqa: E402

PERIOD = 4e-9
ICP = 330e-6


def pulse_train(width, cycles=6, step=2e-12, first=2e-9, height=ICP, rise=20e-12):
    """Trapezoidal current pulses of the given width (at half height) from each period's first edge, on a grid
    that does not fall on the edges."""
    t = np.arange(0.0, first + cycles * PERIOD, step) + step / 3
    t[0] = 0.0
    current = np.zeros_like(t)
    for k in range(cycles):
        start = first + k * PERIOD
        edges = [start - rise / 2, start + rise / 2, start + width - rise / 2, start + width + rise / 2]
        current += height * np.interp(t, edges, [0, 1, 1, 0], left=0, right=0)
    return t, current


# CHARGE A CYCLE

def test_charge_of_known_pulses():
    t, current = pulse_train(100e-12)
    charges = null.cycle_charges(t, current, 1e-9, PERIOD, 6)
    assert charges == pytest.approx(np.full(6, ICP * 100e-12), rel=1e-3)


def test_charge_keeps_its_sign():
    t, current = pulse_train(40e-12, height=-ICP)
    charges = null.cycle_charges(t, current, 1e-9, PERIOD, 6)
    assert charges == pytest.approx(np.full(6, -ICP * 40e-12), rel=1e-3)


def test_charge_of_a_constant_reads_the_whole_window():
    # Windows that do not fall on the grid are closed by interpolation, so a constant gives I times the period.
    t = np.linspace(0, 20e-9, 4001)
    charges = null.cycle_charges(t, np.full_like(t, 1e-6), 0.3e-9, PERIOD, 4)
    assert charges == pytest.approx(np.full(4, 1e-6 * PERIOD), rel=1e-9)


def test_charge_of_each_cycle_is_its_own():
    t, current = pulse_train(100e-12)
    current[(t > 9e-9) & (t < 13e-9)] *= 2   # the third cycle alone, read from 1 ns before its edge
    charges = null.cycle_charges(t, current, 1e-9, PERIOD, 6)
    assert charges[2] == pytest.approx(2 * ICP * 100e-12, rel=1e-3)
    assert charges[[0, 1, 3, 4, 5]] == pytest.approx(np.full(5, ICP * 100e-12), rel=1e-3)


def test_charge_raises_on_too_short_a_trace():
    t, current = pulse_train(100e-12, cycles=3)
    with pytest.raises(null.NullError, match="outside the trace"):
        null.cycle_charges(t, current, 1e-9, PERIOD, 6)


def test_charge_raises_on_too_few_points():
    t = np.linspace(0, 20e-9, 21)
    with pytest.raises(null.NullError, match="points"):
        null.cycle_charges(t, np.zeros_like(t), 0.0, PERIOD, 4)


@pytest.mark.parametrize("garble", ["nan", "backwards", "length"])
def test_charge_raises_on_a_garbled_trace(garble):
    t, current = pulse_train(100e-12)
    if garble == "nan":
        current[500] = np.nan
    elif garble == "backwards":
        t[500], t[501] = t[501], t[500]
    else:
        current = current[:-1]
    with pytest.raises(null.NullError):
        null.cycle_charges(t, current, 1e-9, PERIOD, 6)


# NULL AND SLOPE

def test_null_and_slope_of_a_known_line():
    offsets = np.array([-30.0, 0.0, 30.0])
    slope = 0.3e-15                    # C a ps
    charges = slope * (offsets + 8.7)  # zero at -8.7 ps
    found, fitted, residual = null.null_fit(offsets, charges)
    assert found == pytest.approx(-8.7, abs=1e-9)
    assert fitted == pytest.approx(slope, rel=1e-9)
    assert residual == pytest.approx(0, abs=1e-24)


def test_null_on_the_late_side():
    offsets = [-30.0, -15.0, 0.0, 15.0, 30.0]
    charges = [0.33e-15 * (x - 4.2) for x in offsets]
    found, fitted, _ = null.null_fit(offsets, charges)
    assert found == pytest.approx(4.2, abs=1e-9)
    assert fitted == pytest.approx(0.33e-15, rel=1e-9)


def test_null_fit_reads_the_residual():
    offsets = [-30.0, 0.0, 30.0]
    charges = [0.3e-15 * (x + 1) for x in offsets]
    charges[1] += 0.03e-15              # a bow at the middle point
    found, _, residual = null.null_fit(offsets, charges)
    assert residual == pytest.approx(0.02e-15, rel=1e-6)
    assert found == pytest.approx(-1 - 0.01 / 0.3, abs=1e-9)


def test_null_fit_refuses_a_falling_line():
    # Charge that falls as div comes later is a swapped sign, not a null.
    with pytest.raises(null.NullError, match="rise"):
        null.null_fit([-30.0, 0.0, 30.0], [3e-15, 0.0, -3e-15])


@pytest.mark.parametrize("offsets, charges", [([-30.0, 30.0], [-9e-15, 9e-15]),
                                               ([0.0, 0.0, 30.0], [0.0, 0.0, 9e-15]),
                                               ([-30.0, 0.0, 30.0], [-9e-15, 0.0]),
                                               ([-30.0, 0.0, 30.0], [-9e-15, np.nan, 9e-15])])
def test_null_fit_raises_on_too_few_or_bad_points(offsets, charges):
    with pytest.raises(null.NullError):
        null.null_fit(offsets, charges)


# DUMP EXCURSION

def test_excursion_reads_the_largest_difference_with_its_sign():
    t = np.linspace(0, 8e-9, 8001)
    vctrl = np.full_like(t, 0.85)
    dump = vctrl + 0.010 * np.sin(2 * np.pi * t / PERIOD)
    dump[(t > 5.0e-9) & (t < 5.2e-9)] -= 0.031   # a dip of 31 mV after the pulses of the second cycle
    assert null.excursion(t, dump, vctrl, 4e-9, 8e-9) == pytest.approx(-0.031 + 0.010 * np.sin(2 * np.pi * 5.2 / 4),
                                                                       abs=2e-4)
    assert null.excursion(t, dump, vctrl, 0.0, 4e-9) == pytest.approx(0.010, abs=1e-6)


def test_excursion_follows_vctrl():
    t = np.linspace(0, 4e-9, 2001)
    vctrl = 0.35 + 0.1 * t / 4e-9
    assert null.excursion(t, vctrl + 0.020, vctrl, 0.0, 4e-9) == pytest.approx(0.020, abs=1e-12)


def test_excursion_raises_outside_the_trace():
    t = np.linspace(0, 4e-9, 2001)
    with pytest.raises(null.NullError):
        null.excursion(t, np.zeros_like(t), np.zeros_like(t), 2e-9, 6e-9)


# RUN FILES

def test_read_trace(tmp_path):
    t = np.linspace(0, 1e-9, 50)
    table = np.column_stack([t, t * 2, t, t * 3, t, t * 4])
    path = tmp_path / "null.txt"
    np.savetxt(path, table)
    times, (a, b, c) = null.read_trace(path, 3)
    assert times == pytest.approx(t)
    assert c == pytest.approx(4 * t)


@pytest.mark.parametrize("text", ["", "1 2 3\n" * 50, "0 1 0 2 0 x\n" * 50, "0 1 0 2 0 3\n" * 5,
                                  "".join(f"{k} 1 {k + 1} 2 {k} 3\n" for k in range(50))])
def test_read_trace_raises_on_short_or_garbled_files(tmp_path, text):
    path = tmp_path / "null.txt"
    path.write_text(text)
    with pytest.raises(null.NullError):
        null.read_trace(path, 3)


def test_read_trace_raises_on_a_missing_file(tmp_path):
    with pytest.raises(null.NullError, match="missing"):
        null.read_trace(tmp_path / "null.txt", 3)


# PUMP CODE

def test_codes_follow_the_preset_bands():
    # The committed tables' preset bands are 7, 3 and 11 (the loop bench's bands at tt and slow), and the
    # crossings take the sign-off corner of their process.
    assert null.preset_code("tt") == (3, 7)
    assert null.preset_code("slow") == (0, 3)
    assert null.preset_code("fast") == (3, 11)
    assert [null.signoff_corner(name) for name in ("tt", "slow@-40", "slow_cold", "fast_hot_low", "fast_hot_high",
                                                    "slow_bcs", "fast_wcs")] == ["tt", "slow", "slow", "fast",
                                                                                 "fast", "slow", "fast"]


def test_code_raises_on_a_missing_or_wrong_table(tmp_path):
    with pytest.raises(null.NullError):
        null.preset_code("tt", tables=tmp_path)
    data = json.loads((null.TABLES / "tt.json").read_text())
    data["corner"] = "slow"
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(null.NullError, match="table of slow"):
        null.preset_code("tt", tables=tmp_path)
    data["corner"] = "tt"
    data["oscillator_noise"]["band"] = 6
    (tmp_path / "tt.json").write_text(json.dumps(data))
    with pytest.raises(null.NullError, match="names band 6"):
        null.preset_code("tt", tables=tmp_path)
