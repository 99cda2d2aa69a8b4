import math
from pathlib import Path

import numpy as np
import pytest

from herqua import measure

CASES = Path(__file__).resolve().parent / "cases"
F_OSC = 8e9
W_OSC = 2 * np.pi * F_OSC


def sine(points_per_period, periods, phase_deg=0.0, start=0.7):
    t = np.arange(int(points_per_period * periods)) / (F_OSC * points_per_period)
    return t, np.sin(W_OSC * t + start - np.radians(phase_deg))


def copy_case(tmp_path, name, edit):
    lines = (CASES / "good.txt").read_text().splitlines(keepends=True)
    edit(lines)
    path = tmp_path / name
    path.write_text("".join(lines))
    return path


# FREQUENCY

def test_frequency_coarse_sampling():
    t, v = sine(5.3, 200)
    assert measure.frequency(t, v) == pytest.approx(F_OSC, rel=1e-4)


def test_frequency_fine_sampling():
    t, v = sine(100, 50)
    assert measure.frequency(t, v) == pytest.approx(F_OSC, rel=1e-9)
    assert measure.frequency(t, v, periods=10) == pytest.approx(F_OSC, rel=1e-9)


def test_frequency_level():
    t, v = sine(100, 20)
    assert measure.frequency(t, 2.5 + 0.3 * v, level=2.5) == pytest.approx(F_OSC, rel=1e-9)


def test_frequency_track_follows_step():
    t = np.arange(200000) * 0.1e-12
    f = np.where(t < 10e-9, 8.0e9, 8.1e9)
    phase = 2 * np.pi * np.cumsum(f) * 0.1e-12
    t_mid, track = measure.frequency_track(t, np.sin(phase), periods=10)
    assert track[0] == pytest.approx(8.0e9, rel=1e-4)
    assert track[-1] == pytest.approx(8.1e9, rel=1e-4)
    assert np.all(np.diff(t_mid) > 0)
    assert t_mid.size == track.size == 16


# FINE CROSSINGS

def test_fine_crossings_single_periods():
    # A limited swing at 7.93 GHz on the 2.5 ps grid, where straight lines between samples miss single
    # periods by 1.5 MHz.
    frequency = 7.93e9
    t = np.arange(4000) * 2.5e-12
    v = np.tanh(3 * np.sin(2 * np.pi * frequency * t + 0.4))
    fine = 1 / np.diff(measure.fine_crossings(t, v))
    coarse = 1 / np.diff(measure.crossings(t, v))
    assert np.max(np.abs(fine - frequency)) < 0.4e6
    assert np.max(np.abs(coarse - frequency)) > 1.0e6


def test_fine_crossings_edges_and_level():
    t, v = sine(50, 12)
    rise = measure.fine_crossings(t, 1.2 + 0.4 * v, level=1.2, edge="rise")
    fall = measure.fine_crossings(t, 1.2 + 0.4 * v, level=1.2, edge="fall")
    assert np.diff(rise) == pytest.approx(np.full(rise.size - 1, 1 / F_OSC), rel=1e-6)
    first_fall = fall[fall > rise[0]][0]
    assert first_fall - rise[0] == pytest.approx(0.5 / F_OSC, rel=1e-4)
    assert measure.fine_crossings(t, -v, edge="fall") == pytest.approx(rise, rel=1e-9)


def test_fine_crossings_flat_start():
    # A run that starts from rest crosses zero by 1e-10 V on a flat line, which must not move the crossing.
    t = np.arange(12) * 2.5e-12
    v = np.array([0.0, -1e-10, 0.0, 0.0, 0.0, -0.5, -0.2, 0.1, 0.4, 0.5, 0.5, 0.5])
    with np.errstate(all="raise"):
        found = measure.fine_crossings(t, v)
    assert found[0] == pytest.approx(t[1] + 2.5e-12, abs=1e-15)
    assert t[6] < found[1] < t[7]


def test_fine_crossings_need_samples_around():
    t = np.arange(8) * 2.5e-12
    v = np.array([-1.0, -0.9, -0.8, -0.7, -0.6, -0.5, -0.4, 0.4])
    with pytest.raises(ValueError):
        measure.fine_crossings(t, v)
    assert measure.crossings(t, v).size == 1
    with pytest.raises(ValueError):
        measure.fine_crossings(t, -v, edge="up")


# EDGES

def test_fall_is_half_period_after_rise():
    t = np.arange(5000) * 1e-12
    v = np.tanh(4 * np.sin(2 * np.pi * 1e9 * t + 0.3))
    rise = measure.crossings(t, v, edge="rise")
    fall = measure.crossings(t, v, edge="fall")
    w = 2 * np.pi * 1e9
    assert rise[0] == pytest.approx((2 * np.pi - 0.3) / w, abs=0.1e-12)
    assert fall[0] == pytest.approx((np.pi - 0.3) / w, abs=0.1e-12)
    assert np.allclose(rise[:4] - fall[:4], 0.5e-9, atol=0.1e-12)


def test_pulse_edges_not_swapped():
    corners = np.array([0.0, 0.10, 0.12, 0.35, 0.37, 1.0, 1.10, 1.12, 1.35, 1.37, 2.0]) * 1e-9
    levels = np.array([0.0, 0.0, 1.2, 1.2, 0.0, 0.0, 0.0, 1.2, 1.2, 0.0, 0.0])
    rise = measure.crossings(corners, levels, level=0.6, edge="rise")
    fall = measure.crossings(corners, levels, level=0.6, edge="fall")
    assert np.allclose(rise, [0.11e-9, 1.11e-9], rtol=0, atol=1e-18)
    assert np.allclose(fall, [0.36e-9, 1.36e-9], rtol=0, atol=1e-18)


def test_crossings_rejects_unknown_edge():
    t, v = sine(20, 4)
    with pytest.raises(ValueError):
        measure.crossings(t, v, edge="both")


def test_crossings_none_found():
    t = np.linspace(0, 1e-9, 100)
    with pytest.raises(ValueError):
        measure.crossings(t, 0.5 + 0 * t)


# QUADRATURE

@pytest.mark.parametrize("q_lag, error", [(93.0, 3.0), (87.0, -3.0)])
def test_iq_error_skew(q_lag, error):
    t, i = sine(97.3, 40)
    _, q = sine(97.3, 40, phase_deg=q_lag)
    assert measure.iq_error_deg(t, i, q) == pytest.approx(error, abs=0.05)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_iq_error_edges_split_by_offset(offset):
    # An offset on i moves its rising crossings earlier and its falling ones later by asin(offset).
    t, i = sine(97.3, 40)
    _, q = sine(97.3, 40, phase_deg=90.0)
    skew = np.degrees(np.arcsin(offset))
    assert measure.iq_error_deg(t, i + offset, q, "rise") == pytest.approx(skew, abs=0.05)
    assert measure.iq_error_deg(t, i + offset, q, "fall") == pytest.approx(-skew, abs=0.05)


def test_iq_error_rejects_unknown_edge():
    t, i = sine(97.3, 40)
    with pytest.raises(ValueError):
        measure.iq_error_deg(t, i, i, "both")


def test_quadrature_right_sign_and_swapped():
    t, i = sine(97.3, 40)
    _, q = sine(97.3, 40, phase_deg=90.0)
    assert measure.quadrature_phase_deg(t, i, q) == pytest.approx(90.0, abs=0.05)
    assert measure.quadrature_phase_deg(t, q, i) == pytest.approx(-90.0, abs=0.05)


def test_quadrature_wraps_near_zero():
    t, i = sine(97.3, 40)
    _, q = sine(97.3, 40, phase_deg=-0.5)
    assert measure.quadrature_phase_deg(t, i, q) == pytest.approx(-0.5, abs=0.05)


def test_quadrature_rejects_unrelated_frequency():
    t, i = sine(97.3, 40)
    q = np.sin(W_OSC * 1.37 * t)
    with pytest.raises(ValueError):
        measure.quadrature_phase_deg(t, i, q)


# WORST CORNER

@pytest.mark.parametrize("values, expected", [
    ([1.2, -3.4], -3.4),
    ([-3.4, 1.2], -3.4),
    ([2.0, -1.0], 2.0),
    ([-1.0, 2.0], 2.0),
])
def test_worst(values, expected):
    assert measure.worst(values) == expected


# LOCK

def test_edge_offsets_nearest():
    ref = np.array([0.0, 4.0, 8.0, 12.0]) * 1e-9
    div = np.array([-0.5, 4.3, 9.9, 13.0]) * 1e-9
    expected = np.array([-0.5, 0.3, 1.9, 1.0]) * 1e-9
    assert np.allclose(measure.edge_offsets(ref, div), expected, rtol=0, atol=1e-18)


@pytest.mark.parametrize("sign", [1, -1])
def test_lock_error_constant_offset(sign):
    ref = np.arange(40) * 2.0**-28
    offset = sign * 2.0**-35
    assert measure.lock_error(ref, ref + offset) == (0.0, offset)


def test_lock_error_ramp_uses_last_cycles():
    ref = np.arange(40) * 4e-9
    div = ref + np.arange(40) * 1e-12
    div[:10] += 1.5e-9
    error, mean = measure.lock_error(ref, div, cycles=20)
    assert error == pytest.approx(9.5e-12, rel=1e-6)
    assert mean == pytest.approx(29.5e-12, rel=1e-6)


def test_lock_error_one_sided_excursion():
    # One late cycle below a flat run: the spread about the mean is set by the excursion, not the flat part.
    ref = np.arange(30) * 4e-9
    offsets = np.zeros(30)
    offsets[20] = -10e-12
    error, mean = measure.lock_error(ref, ref + offsets, cycles=20)
    assert mean == pytest.approx(-0.5e-12, rel=1e-6)
    assert error == pytest.approx(9.5e-12, rel=1e-6)


def test_lock_error_too_few_pairs():
    ref = np.arange(19) * 4e-9
    with pytest.raises(ValueError):
        measure.lock_error(ref, ref + 1e-12, cycles=20)


# SPUR

def ripple():
    rng = np.random.default_rng(7)
    t = np.sort(np.concatenate([[0.13e-9, 40.13e-9], rng.uniform(0.13e-9, 40.13e-9, 4000)]))
    v = 0.6 + 1e-3 * np.sin(2 * np.pi * 250e6 * t + 0.4) + 10e-3 * np.sin(2 * np.pi * 500e6 * t + 1.1)
    return t, v


def test_tone_amplitude():
    t, v = ripple()
    assert measure.tone_amplitude(t, v, 250e6) == pytest.approx(1e-3, rel=0.01)
    assert measure.tone_amplitude(t, v, 250e6, periods=4) == pytest.approx(1e-3, rel=0.01)
    assert measure.tone_amplitude(t, v, 500e6) == pytest.approx(10e-3, rel=0.01)


def test_tone_amplitude_too_many_periods():
    t, v = ripple()
    with pytest.raises(ValueError):
        measure.tone_amplitude(t, v, 250e6, periods=11)


def test_ref_spur_dbc():
    t, v = ripple()
    expected = 20 * math.log10(1e-3 * 330e6 / 500e6)
    assert measure.ref_spur_dbc(t, v, 250e6, 330e6) == pytest.approx(expected, abs=0.05)


# NGSPICE TABLES

def test_read_table_good():
    table = measure.read_table(CASES / "good.txt", 2)
    assert table.shape == (64, 3)
    assert table[1, 0] == 25e-12
    assert table[63, 0] == pytest.approx(1.575e-9, rel=1e-12)
    assert measure.frequency(table[:, 0], table[:, 1]) == pytest.approx(2e9, rel=1e-3)
    assert measure.quadrature_phase_deg(table[:, 0], table[:, 1], table[:, 2]) == pytest.approx(90.0, abs=0.1)


@pytest.mark.parametrize("name, columns", [
    ("truncated.txt", 2),
    ("garbled.txt", 2),
    ("empty.txt", 2),
    ("missing.txt", 2),
    ("good.txt", 1),
    ("good.txt", 3),
])
def test_read_table_bad_file(name, columns):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name, columns)


def test_read_table_nan(tmp_path):
    def edit(lines):
        lines[20] = lines[20].replace(lines[20].split()[3], "nan")
    with pytest.raises(ValueError, match="line 21"):
        measure.read_table(copy_case(tmp_path, "nan.txt", edit), 2)


def test_read_table_time_goes_back(tmp_path):
    def edit(lines):
        lines[30], lines[31] = lines[31], lines[30]
    with pytest.raises(ValueError, match="time does not increase"):
        measure.read_table(copy_case(tmp_path, "back.txt", edit), 2)


def test_read_table_time_columns_disagree(tmp_path):
    def edit(lines):
        fields = lines[10].split()
        fields[2] = "2.60000000e-10"
        lines[10] = " ".join(fields) + "\n"
    with pytest.raises(ValueError, match="disagree"):
        measure.read_table(copy_case(tmp_path, "skew.txt", edit), 2)


# SHORT AND GARBLED INPUT

T_SHORT, V_SHORT = sine(50, 1.5)
EDGES_19 = np.arange(19) * 4e-9

SHORT = {
    "crossings": lambda: measure.crossings([0.0], [1.0]),
    "frequency": lambda: measure.frequency(T_SHORT, V_SHORT),
    "frequency_track": lambda: measure.frequency_track(T_SHORT, V_SHORT, periods=2),
    "quadrature_phase_deg": lambda: measure.quadrature_phase_deg(T_SHORT, V_SHORT, V_SHORT),
    "iq_error_deg": lambda: measure.iq_error_deg(T_SHORT, V_SHORT, V_SHORT),
    "worst": lambda: measure.worst([]),
    "edge_offsets": lambda: measure.edge_offsets([0.0], [0.0]),
    "lock_error": lambda: measure.lock_error(EDGES_19, EDGES_19),
    "tone_amplitude": lambda: measure.tone_amplitude(T_SHORT, V_SHORT, F_OSC),
    "ref_spur_dbc": lambda: measure.ref_spur_dbc(T_SHORT, V_SHORT, F_OSC, 330e6),
}


@pytest.mark.parametrize("name", sorted(SHORT))
def test_too_short(name):
    with pytest.raises(ValueError):
        SHORT[name]()


def test_read_table_too_short(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 0.00000000e+00  1.00000000e+00 \n")
    with pytest.raises(ValueError):
        measure.read_table(path, 1)


@pytest.mark.parametrize("t_edit, v_edit", [
    (lambda t: t, lambda v: np.where(np.arange(v.size) == 40, np.nan, v)),
    (lambda t: t[::-1], lambda v: v),
    (lambda t: t[:-1], lambda v: v),
    (lambda t: t, lambda v: ["x"] * v.size),
])
def test_garbled_waveform(t_edit, v_edit):
    t, v = sine(20, 10)
    with pytest.raises(ValueError):
        measure.frequency(t_edit(t), v_edit(v))


def test_read_table_repeated_last_point(tmp_path):
    def edit(lines):
        lines.append(lines[-1])
    good = measure.read_table(CASES / "good.txt", 2)
    table = measure.read_table(copy_case(tmp_path, "repeat.txt", edit), 2)
    assert table.shape == good.shape
    assert np.array_equal(table, good)


# WHOLE RECORD

def test_read_table_cut_inside_last_number(tmp_path):
    def edit(lines):
        lines[-1] = lines[-1].rstrip()[:-6]
    path = copy_case(tmp_path, "cut.txt", edit)
    assert len(path.read_text().splitlines()[-1].split()) == 4
    with pytest.raises(ValueError):
        measure.read_table(path, 2)


def ramp_then_hold(f_start=200e6, f_end=250e6, ramp=20e-9, hold=20e-9, step=10e-12, phase=0.3):
    """A tone whose frequency rises linearly from f_start to f_end, then stays at f_end."""
    t = np.arange(round((ramp + hold) / step) + 1) * step
    slope = (f_end - f_start) / ramp
    cycles = np.where(t < ramp, f_start * t + slope * t**2 / 2,
                      f_start * ramp + slope * ramp**2 / 2 + f_end * (t - ramp))
    return t, np.sin(2 * np.pi * cycles + phase), (f_start, slope, ramp, f_end)


def rising_zero_times(shape, phase, stop):
    """Exact rising zero crossings of ramp_then_hold, from its cycle count."""
    f_start, slope, ramp, f_end = shape
    at_ramp_end = f_start * ramp + slope * ramp**2 / 2
    times = []
    whole = math.ceil(-phase / (2 * np.pi))
    while True:
        target = whole - phase / (2 * np.pi)
        if target <= at_ramp_end:
            time = (-f_start + math.sqrt(f_start**2 + 2 * slope * target)) / slope
        else:
            time = ramp + (target - at_ramp_end) / f_end
        if time > stop:
            return np.array(times)
        if time > 0:
            times.append(time)
        whole += 1


def test_frequency_of_a_chirp_needs_the_end():
    t, v, shape = ramp_then_hold()
    edges = rising_zero_times(shape, 0.3, t[-1])
    whole = (edges.size - 1) / (edges[-1] - edges[0])
    assert measure.frequency(t, v) == pytest.approx(whole, rel=1e-5)
    assert measure.frequency(t, v, periods=4) == pytest.approx(250e6, rel=1e-5)
    assert measure.frequency(t, v, periods=4) > 1.02 * whole


def test_tone_amplitude_of_a_chirp_needs_the_end():
    t, v, _ = ramp_then_hold()
    assert measure.tone_amplitude(t, v, 250e6, periods=4) == pytest.approx(1.0, rel=1e-3)
    assert measure.tone_amplitude(t, v, 250e6) < 0.9


def test_lock_error_default_is_twenty_cycles():
    ref = np.arange(45) * 4e-9
    offsets = np.where(np.arange(45) < 25, 3e-12, np.where(np.arange(45) % 2, 1e-12, -1e-12))
    error, mean = measure.lock_error(ref, ref + offsets)
    assert error == pytest.approx(1e-12, rel=1e-6)
    assert mean == pytest.approx(0.0, abs=1e-18)
