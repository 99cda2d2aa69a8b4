import json
import math
from pathlib import Path

import numpy as np
import pytest

from herqua import model

CASES = Path(__file__).resolve().parent / "cases"


def parameters(**changes):
    data = json.loads((CASES / "model_good.json").read_text())
    data.update(changes)
    return model.LoopParameters(data)


# LOOP GAIN

def test_crossover_and_margin_closed_form():
    # With C2 = 0 and no delay, L = K (1 + s tau) / s^2 has a crossover and margin in closed form.
    icp, kvco, n, r1, c1 = 300e-6, 440e6, 32, 8.1e3, 15.7e-12
    gain = model.LoopGain(icp, kvco, n, r1, c1, 0.0, 0.0)
    k, tau = icp * kvco / (n * c1), r1 * c1
    omega = math.sqrt((k ** 2 * tau ** 2 + math.sqrt(k ** 4 * tau ** 4 + 4 * k ** 2)) / 2)
    assert gain.crossover_hz() == pytest.approx(omega / (2 * math.pi), rel=1e-6)
    assert gain.phase_margin_deg() == pytest.approx(math.degrees(math.atan(omega * tau)), abs=1e-6)


def test_delay_takes_margin_only():
    plain = model.LoopGain(300e-6, 440e6, 32, 8.1e3, 15.7e-12, 1.04e-12, 0.0)
    delayed = model.LoopGain(300e-6, 440e6, 32, 8.1e3, 15.7e-12, 1.04e-12, 2.1e-9)
    crossover = plain.crossover_hz()
    assert delayed.crossover_hz() == pytest.approx(crossover, rel=1e-9)
    assert plain.phase_margin_deg() - delayed.phase_margin_deg() == pytest.approx(
        math.degrees(2 * math.pi * crossover * 2.1e-9), abs=1e-6)


def test_plan_loop():
    gain = model.LoopGain(300e-6, 440e6, 32, 8.1e3, 15.7e-12, 1.04e-12, 2.1e-9)
    assert gain.crossover_hz() == pytest.approx(4.99e6, rel=0.01)
    assert gain.phase_margin_deg() == pytest.approx(58.2, abs=0.2)
    angle = math.degrees(np.angle(gain(2j * math.pi * gain.crossover_hz())))
    assert angle == pytest.approx(gain.phase_margin_deg() - 180, abs=1e-6)


@pytest.mark.parametrize("worst", [1, 14])
def test_survey_finds_the_worst_band(worst):
    data = json.loads((CASES / "model_good.json").read_text())
    rows = np.array(data["tuning"]["frequency_hz"], dtype=float)
    vctrl = np.array(data["tuning"]["vctrl_v"])
    rows[worst] = rows[worst][6] + 50e6 * (vctrl - 0.6)       # a flat band has the least gain and margin
    data["tuning"]["frequency_hz"] = rows.tolist()
    result = model.survey(model.LoopParameters(data))
    assert result.pm_band == worst
    assert result.pm_deg == pytest.approx(min(result.pm_by_band))


# PARAMETERS

def test_good_parameters_load():
    loaded = model.LoopParameters.load(CASES / "model_good.json")
    assert loaded.icp(2) == pytest.approx(300e-6 * 1.33)
    assert loaded.tuning.kvco(0, 0.6) > loaded.tuning.kvco(15, 0.6)


@pytest.mark.parametrize("name", ["model_missing_icp.json", "model_bands_swapped.json", "model_short_band.json",
                                  "model_truncated.json", "empty.txt", "absent.json"])
def test_bad_parameters_fail(name):
    with pytest.raises(ValueError):
        model.LoopParameters.load(CASES / name)


@pytest.mark.parametrize("key, value", [("icp_scale", [1.0, 1.2, 1.4]), ("n", 32.5), ("r1_ohm", "8.1k"),
                                        ("delay_s", float("nan")), ("window_v", [0.85, 0.35]), ("run", "")])
def test_garbled_values_fail(key, value):
    with pytest.raises(ValueError):
        parameters(**{key: value})


def test_filter_c2_may_be_zero_but_not_negative():
    bank = {"vctrl_v": [0.35, 0.85], "capacitance_f": [1.0e-12, 1.1e-12]}
    assert parameters(c2_lpf_f=0.0, bank_c=bank).c2(0.35) == pytest.approx(1.0e-12)
    with pytest.raises(ValueError):
        parameters(c2_lpf_f=-1e-16, bank_c=bank)


def partial(bands):
    data = json.loads((CASES / "model_good.json").read_text())
    full = data["tuning"]["frequency_hz"]
    data["tuning"]["frequency_hz"] = [full[band] for band in bands]
    data["tuning"]["bands"] = bands
    return data


def test_partial_tuning_table_holds_its_bands_only():
    complete = parameters()
    loaded = model.LoopParameters(partial([6, 7]))
    assert loaded.tuning.bands == (6, 7)
    assert not loaded.tuning.complete
    assert loaded.tuning.f(7, 0.6) == pytest.approx(complete.tuning.f(7, 0.6), rel=1e-12)
    assert loaded.tuning.kvco(6, 0.5) == pytest.approx(complete.tuning.kvco(6, 0.5), rel=1e-12)
    assert loaded.tuning.as_dict()["bands"] == [6, 7]
    for band in (0, 5, 8, -1):
        with pytest.raises(ValueError):
            loaded.tuning.f(band, 0.6)
        with pytest.raises(ValueError):
            loaded.tuning.kvco(band, 0.6)
    with pytest.raises(ValueError):
        model.survey(loaded)
    with pytest.raises(ValueError):
        model.choose_codes(loaded)


def test_partial_tuning_table_steps_like_the_whole_one():
    whole = model.step_response(parameters(delay_s=0.5e-9), 7, 0.6, 50e-12, 0.0, 40)
    part = model.step_response(model.LoopParameters(dict(partial([7]), delay_s=0.5e-9)), 7, 0.6, 50e-12, 0.0, 40)
    assert np.allclose(part, whole, rtol=0, atol=1e-18)


@pytest.mark.parametrize("bands, rows", [([7, 6], [7, 6]), ([6, 7], [7, 6]), ([6, 7], [6]), ([15, 16], [14, 15]),
                                         ([], []), ([True, 2], [1, 2]), ("6", [6]), ([6, 6], [6, 6])])
def test_bad_partial_tuning_tables_fail(bands, rows):
    data = json.loads((CASES / "model_good.json").read_text())
    full = data["tuning"]["frequency_hz"]
    data["tuning"]["frequency_hz"] = [full[row] for row in rows]
    data["tuning"]["bands"] = bands
    with pytest.raises(ValueError):
        model.LoopParameters(data)


def test_wrong_start_needs_the_wrong_mode_offset():
    data = json.loads((CASES / "model_good.json").read_text())
    del data["wrong_mode_offset"]
    loaded = model.LoopParameters(data)
    assert loaded.wrong_mode_offset is None
    plant = model.Plant(loaded, 250e6)
    plant.band, plant.osc_en = 8, True
    plant.start_signs = [-1]
    with pytest.raises(ValueError):
        plant.advance(0.3e-6)


# EVENT LOOP

def test_step_response_corrects_both_signs():
    loaded = parameters(delay_s=0.5e-9)
    for start in (50e-12, -50e-12):
        error = model.step_response(loaded, 8, 0.6, start, 0.0, 60)
        assert error[0] == pytest.approx(start, abs=1e-13)
        assert abs(error[1]) < abs(start)
        assert abs(error[-1]) < 0.1 * abs(start)


def test_plant_flags_a_dead_oscillator_and_a_wrong_start():
    loaded = parameters()
    plant = model.Plant(loaded, 250e6, phase_s=1e-9)
    plant.band, plant.osc_en, plant.hold = 8, True, True
    plant.start_signs = [-1, 0]
    assert plant.advance(0.3e-6)
    assert plant.qsign
    assert plant.frequency_hz == pytest.approx(loaded.tuning.f(8, 0.6) * (1 - 0.045), rel=1e-9)
    plant.osc_en = False
    plant.advance(0.4e-6)
    plant.osc_en, plant.boost = True, True
    plant.advance(0.7e-6)
    assert not plant.qsign
    plant.dead, plant.hold = True, False
    plant.advance(0.8e-6)
    assert not plant.phase_ok


# NOISE AND JITTER

def test_jitter_of_known_spectra():
    offset = np.logspace(4, 8, 200)
    level = 1e-10
    assert model.integrated_jitter(offset, level / offset ** 2, 8e9) == pytest.approx(
        math.sqrt(level * (1e-4 - 1e-8)) / (2 * math.pi * 8e9), rel=1e-4)
    assert model.integrated_jitter(offset, np.full_like(offset, 1e-17), 8e9) == pytest.approx(
        math.sqrt(1e-17 * (1e8 - 1e4)) / (2 * math.pi * 8e9), rel=1e-4)


@pytest.mark.parametrize("offset, density", [(np.logspace(5, 8, 50), np.ones(50)),
                                             (np.logspace(4, 8, 50), -np.ones(50)),
                                             (np.logspace(4, 8, 50), np.ones(49))])
def test_jitter_rejects_bad_spectra(offset, density):
    with pytest.raises(ValueError):
        model.integrated_jitter(offset, density, 8e9)


def lc_tank(kick_times, charge, capacitance=0.66e-12, amplitude=0.8, f0=8e9, points=256):
    """An ideal LC tank that takes each kick as a step of charge on its capacitor, sampled exactly."""
    omega = 2 * math.pi * f0
    stop = kick_times[-1] + 6 / f0
    t = np.arange(0, stop, 1 / (f0 * points))
    theta0, a = 0.3, amplitude
    steps = []
    phase = np.full_like(t, theta0)
    size = np.full_like(t, amplitude)
    for kick in kick_times:
        theta = omega * kick + theta0
        x, y = a * math.cos(theta) + charge / capacitance, a * math.sin(theta)
        a = math.hypot(x, y)
        step = (math.atan2(y, x) - theta + math.pi) % (2 * math.pi) - math.pi
        theta0 += step
        steps.append(-step / omega)
        later = t >= kick
        phase[later], size[later] = theta0, a
    i_wave = size * np.cos(omega * t + phase)
    q_wave = size * np.cos(omega * t + phase - math.pi / 2)
    return t, i_wave, q_wave, np.array(steps)


def test_isf_of_an_lc_tank():
    f0, capacitance, amplitude, charge = 8e9, 0.66e-12, 0.8, 5e-15
    kicks = [1e-9 + k * (7 + 1 / 20) / f0 for k in range(20)]
    t, i_wave, q_wave, steps = lc_tank(kicks, charge)
    shift, phase, period = model.isf_from_kicks(t, i_wave, q_wave, kicks)
    assert period == pytest.approx(1 / f0, rel=1e-6)
    # Charge on the capacitor at the rising zero crossing of v delays it most: dt = -q cos(2 pi x) / (omega C V)
    expected = -charge * np.cos(2 * np.pi * phase) / (2 * math.pi * f0 * capacitance * amplitude)
    assert np.max(np.abs(shift - steps)) < 1e-3 * np.max(np.abs(steps))
    assert np.max(np.abs(shift - expected)) < 0.05 * np.max(np.abs(expected))


def test_phase_noise_of_a_cosine_isf():
    # Hajimiri's result for white noise: L = Gamma_rms^2 (i^2 / df) / (2 q_max^2 domega^2), Gamma = cos(x)
    f0, q_max, psd = 8e9, 0.5e-12, 1e-22
    phase = np.arange(20) / 20
    sensitivity = np.cos(2 * np.pi * phase) / (q_max * 2 * math.pi * f0)
    diffusion = model.timing_diffusion(phase, sensitivity, np.arange(16) / 16, np.full(16, psd))
    offset = 1e6
    single_sideband = model.free_running_phase_noise(f0, diffusion, offset) / 2
    assert single_sideband == pytest.approx(0.5 * psd / (2 * q_max ** 2 * (2 * math.pi * offset) ** 2), rel=1e-6)


def test_gated_pump_noise():
    # A white density passes with the duty, a density only near DC with the duty squared
    data = json.loads((CASES / "model_good.json").read_text())
    data["pump_noise"] = {"frequency_hz": [1e4, 1e9], "current_a2_per_hz": [1e-21, 1e-21]}
    white = model.pump_psd(model.LoopParameters(data), np.array([1e6]), 0.05)
    assert white[0] == pytest.approx(0.05 * 1e-21, rel=1e-9)
    data["pump_noise"] = {"frequency_hz": [1e4, 1e9], "current_a2_per_hz": [1e-21, 1e-30]}
    low = model.pump_psd(model.LoopParameters(data), np.array([1e4]), 0.05)
    assert low[0] == pytest.approx(0.05 ** 2 * 1e-21, rel=1e-6)
    data["pump_noise"] = {"frequency_hz": [1e4], "current_a2_per_hz": [1e-21]}
    with pytest.raises(ValueError):
        model.pump_psd(model.LoopParameters(data), np.array([1e6]), 0.05)


# OSCILLATOR FLICKER

F0, WHITE, AMPLITUDE = 8e9, 4e-22, 37.0
KICKS = np.arange(20) / 20 + 0.013
BIAS = np.arange(16) / 16
SLOW_HZ = np.logspace(4, 8, 13)


def noisy(isf, slow_rows, **changes):
    """model_good.json with an oscillator of sensitivity isf(phase) (s/C), white pin noise WHITE and the slow table
    slow_rows (bias points by SLOW_HZ), and a quiet pump."""
    data = json.loads((CASES / "model_good.json").read_text())
    data["oscillator_noise"] = {
        "band": 8, "vctrl_v": 0.6, "frequency_hz": F0, "kick_phase": KICKS.tolist(),
        "sensitivity_s_per_c": isf(KICKS).tolist(), "bias_phase": BIAS.tolist(),
        "current_a2_per_hz": [WHITE] * 16, "cores": 2,
        "flicker": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": np.asarray(slow_rows).tolist()}}
    data["oscillator_noise"].update(changes)
    data["pump_noise"] = {"frequency_hz": [1e4, 1e9], "current_a2_per_hz": [1e-30, 1e-30]}
    return model.LoopParameters(data)


def flat_flicker(corner):
    """Slow pin noise WHITE corner / f at every bias point."""
    return np.tile(WHITE * corner / SLOW_HZ, (16, 1))


@pytest.mark.parametrize("mean", [3.0, -6.0])
def test_flicker_of_a_known_isf_mean(mean):
    # Hajimiri and Lee: a 1/f corner fc gives a 1/f^3 corner of fc (Gamma_dc / Gamma_rms)^2, at a level of
    # f0^2 c0^2 S fc / f^3 for each core.
    corner = 2e6
    loaded = noisy(lambda x: mean + AMPLITUDE * np.cos(2 * np.pi * x), flat_flicker(corner))
    level = model.flicker_phase_noise(loaded, np.array([1e5]))[0]
    assert level == pytest.approx(2 * F0 ** 2 * mean ** 2 * WHITE * corner / 1e5 ** 3, rel=1e-6)
    expected = corner * mean ** 2 / (mean ** 2 + AMPLITUDE ** 2 / 2)
    result = model.jitter(loaded)
    assert result.flicker_corner_hz == pytest.approx(expected, rel=1e-3)
    assert model.pin_flicker_corner(loaded) == pytest.approx(corner, rel=1e-9)
    plain = model.jitter(loaded, flicker="none")
    assert "flicker" not in plain.by_source_s and plain.flicker_corner_hz == 0
    assert result.total_s ** 2 == pytest.approx(plain.total_s ** 2 + result.by_source_s["flicker"] ** 2, rel=1e-3)


def test_flicker_follows_the_noise_over_the_cycle():
    # Noise whose amplitude goes as 1 + cos carries A/2 through a zero-mean cosine sensitivity, and its density
    # (1 + cos)^2 would give 3A/4 instead.
    shape = (1 + np.cos(2 * np.pi * BIAS)) ** 2
    loaded = noisy(lambda x: AMPLITUDE * np.cos(2 * np.pi * x), shape[:, None] * flat_flicker(1e6))
    mean = model.slow_sensitivity(KICKS, AMPLITUDE * np.cos(2 * np.pi * KICKS), BIAS, shape[:, None] * flat_flicker(1e6))
    assert mean[0] == pytest.approx(AMPLITUDE / 2 * math.sqrt(WHITE * 1e6 / 1e4), rel=1e-6)
    assert model.flicker_phase_noise(loaded, np.array([1e4]))[0] == pytest.approx(
        2 * F0 ** 2 * (AMPLITUDE / 2) ** 2 * WHITE * 1e6 / 1e4 ** 3, rel=1e-6)


def test_a_zero_isf_mean_gives_no_flicker():
    cosine = noisy(lambda x: AMPLITUDE * np.cos(2 * np.pi * x), flat_flicker(1e7))
    result = model.jitter(cosine)
    assert result.by_source_s["flicker"] < 1e-9 * result.by_source_s["oscillator"]
    assert result.flicker_corner_hz < 1e-6
    # The bound takes |h|, whose mean over the bias points is known
    bound = model.jitter(cosine, flicker="aligned")
    aligned = np.mean(np.abs(AMPLITUDE * np.cos(2 * np.pi * BIAS)))
    assert bound.flicker_corner_hz == pytest.approx(1e7 * aligned ** 2 / (AMPLITUDE ** 2 / 2), rel=1e-3)


@pytest.mark.parametrize("ratio, expected", [
    (lambda f: 3e5 / f, 3e5),           # crossing inside the offsets
    (lambda f: 3e3 / f, 3e3),           # below them, carried on as 1/f
    (lambda f: 4e9 / f, 4e9),           # above them
    (lambda f: 0 * f, 0.0)])
def test_corner_frequency(ratio, expected):
    offset = np.logspace(4, 8, 41)
    white = 1e-10 / offset ** 2
    assert model.corner_frequency(offset, white * ratio(offset), white) == pytest.approx(expected, rel=1e-6)


def test_corner_frequency_rejects_bad_densities():
    offset = np.logspace(4, 8, 5)
    for flicker, white in ((-np.ones(5), np.ones(5)), (np.ones(5), np.zeros(5)), (np.ones(4), np.ones(5))):
        with pytest.raises(ValueError):
            model.corner_frequency(offset, flicker, white)


def garbled(table):
    rows = flat_flicker(1e6)
    return {
        "missing": None,
        "no_rows": {"frequency_hz": SLOW_HZ.tolist()},
        "short_row": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": rows[:, :-1].tolist()},
        "fifteen_rows": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": rows[:15].tolist()},
        "negative": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": (-rows).tolist()},
        "nan": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": np.where(rows > rows[0, 5], np.nan, rows).tolist()},
        "falling": {"frequency_hz": SLOW_HZ[::-1].tolist(), "current_a2_per_hz": rows.tolist()},
        "narrow": {"frequency_hz": (SLOW_HZ * 2).tolist(), "current_a2_per_hz": rows.tolist()},
        "text": {"frequency_hz": SLOW_HZ.tolist(), "current_a2_per_hz": "4e-22"},
        "not_a_table": [1, 2, 3],
    }[table]


@pytest.mark.parametrize("table", ["missing", "no_rows", "short_row", "fifteen_rows", "negative", "nan", "falling",
                                   "narrow", "text", "not_a_table"])
def test_a_missing_or_garbled_flicker_table_fails(table):
    loaded = noisy(lambda x: 3.0 + AMPLITUDE * np.cos(2 * np.pi * x), flat_flicker(1e6), flicker=garbled(table))
    with pytest.raises(ValueError):
        model.jitter(loaded)
    with pytest.raises(ValueError):
        model.pin_flicker_corner(loaded)
    assert model.jitter(loaded, flicker="none").total_s > 0


def test_an_unknown_flicker_mode_fails():
    with pytest.raises(ValueError):
        model.jitter(noisy(lambda x: AMPLITUDE * np.cos(2 * np.pi * x), flat_flicker(1e6)), flicker="bound")
