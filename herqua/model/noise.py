import math
from dataclasses import dataclass

import numpy as np

from herqua import measure

from .gain import ICP_CODE_BY_BAND, LoopGain, loop_gain

BOLTZMANN = 1.380649e-23
REFERENCE_FLOOR_DBC = -150.0
BAND_LIMITS_HZ = (1e4, 1e8)
HARMONICS = 3


# SENSITIVITY FUNCTION

def first_rise(t, v, after):
    rises = measure.fine_crossings(t, v, 0.0, "rise")
    rises = rises[rises > after]
    if rises.size == 0:
        raise ValueError(f"no rising crossing after {after} s")
    return float(rises[0])


def isf_from_kicks(t, i_wave, q_wave, kick_times, window=4):
    """Timing shift (s) that each kick leaves on the oscillation, its phase in the cycle (0 to 1 from a rising
    crossing of I) and the period.

    Each set of like crossings of I and Q is fitted with one period and separate offsets over `window` periods
    before the kick and before the next one, and the shift is the mean change of offset. A later crossing is a
    positive shift."""
    kicks = np.asarray(kick_times, dtype=float)
    if kicks.size < 2 or np.any(np.diff(kicks) <= 0):
        raise ValueError("at least two kicks in time order are needed")
    sets = [measure.fine_crossings(t, wave, 0.0, edge) for wave in (i_wave, q_wave) for edge in ("rise", "fall")]
    rises = sets[0]
    if rises.size < 4:
        raise ValueError("too few crossings to find the period")
    period = float(np.median(np.diff(rises)))
    bounds = np.append(kicks, t[-1])
    if kicks[0] - window * period < t[0] or np.min(np.diff(bounds)) < (window + 1) * period:
        raise ValueError("the kicks are too close together or to the ends of the record")

    shifts, phases = [], []
    for k, kick in enumerate(kicks):
        ahead = bounds[k + 1]
        values = []
        for crossings in sets:
            before = crossings[(crossings > kick - window * period) & (crossings < kick - 0.1 * period)]
            after = crossings[(crossings > ahead - window * period) & (crossings < ahead - 0.1 * period)]
            if before.size < 2 or after.size < 2:
                raise ValueError(f"too few crossings around the kick at {kick} s")
            times = np.concatenate([before, after])
            count = np.round((times - before[0]) / period)
            design = np.column_stack([count, np.r_[np.ones(before.size), np.zeros(after.size)],
                                      np.r_[np.zeros(before.size), np.ones(after.size)]])
            solution = np.linalg.lstsq(design, times, rcond=None)[0]
            values.append(solution[2] - solution[1])
        shifts.append(np.mean(values))
        last = rises[rises <= kick]
        if last.size == 0:
            raise ValueError(f"no rising crossing of I before the kick at {kick} s")
        phases.append(((kick - last[-1]) / period) % 1.0)
    return np.array(shifts), np.array(phases), period


def fourier_fit(phase, values, harmonics=HARMONICS):
    """Coefficients of a Fourier series in the cycle phase (0 to 1), fitted by least squares."""
    phase = np.asarray(phase, dtype=float)
    columns = [np.ones_like(phase)]
    for k in range(1, harmonics + 1):
        columns += [np.cos(2 * np.pi * k * phase), np.sin(2 * np.pi * k * phase)]
    if len(columns) > phase.size:
        raise ValueError(f"{phase.size} points cannot fit {harmonics} harmonics")
    return np.linalg.lstsq(np.column_stack(columns), np.asarray(values, dtype=float), rcond=None)[0]


def fourier_value(coefficients, phase):
    phase = np.asarray(phase, dtype=float)
    value = np.full_like(phase, coefficients[0])
    for k in range(1, (len(coefficients) - 1) // 2 + 1):
        value += coefficients[2 * k - 1] * np.cos(2 * np.pi * k * phase) + coefficients[2 * k] * np.sin(2 * np.pi * k * phase)
    return value


def timing_diffusion(sensitivity_phase, sensitivity, bias_phase, current_psd):
    """Growth of the timing variance (s^2 per s) of one node pair: the cycle mean of h^2 S / 2, for a sensitivity
    h (s/C) and a white one-sided current noise S (A^2/Hz) that both follow the cycle."""
    h = fourier_value(fourier_fit(sensitivity_phase, sensitivity), bias_phase)
    return float(np.mean(h ** 2 * np.asarray(current_psd, dtype=float)) / 2)


def free_running_phase_noise(f0, diffusion, offset):
    """One-sided phase-noise density S_phi (rad^2/Hz) of a free-running oscillator, 2 f0^2 D / f^2."""
    return 2 * f0 ** 2 * diffusion / np.asarray(offset, dtype=float) ** 2


# INTEGRATION

def integrated_jitter(offset, s_phi, f0, limits=BAND_LIMITS_HZ):
    """RMS timing jitter (s) of a one-sided phase density over limits, by the trapezoid rule in log frequency."""
    offset = np.asarray(offset, dtype=float)
    s_phi = np.asarray(s_phi, dtype=float)
    if offset.size < 2 or offset.size != s_phi.size or np.any(np.diff(offset) <= 0):
        raise ValueError("the spectrum needs rising offsets and one density for each")
    if offset[0] > limits[0] * (1 + 1e-9) or offset[-1] < limits[1] * (1 - 1e-9):
        raise ValueError("the spectrum does not cover the integration band")
    if np.any(s_phi < 0) or not np.all(np.isfinite(s_phi)):
        raise ValueError("the spectrum has a negative or non-finite density")
    grid = np.logspace(math.log10(limits[0]), math.log10(limits[1]), 4001)
    density = np.exp(np.interp(np.log(grid), np.log(offset), np.log(np.maximum(s_phi, 1e-300))))
    variance = np.trapezoid(density * grid, np.log(grid))
    return math.sqrt(variance) / (2 * math.pi * f0)


# LOOP NOISE

@dataclass
class Jitter:
    total_s: float
    by_source_s: dict
    offset_hz: np.ndarray
    spectra: dict
    f0_hz: float
    band: int


def pump_psd(parameters, offset, duty):
    """Pump noise current (A^2/Hz) gated by the detector's overlap for a share duty of each reference period. The
    gate passes d^2 of the noise near the offset and d - d^2 folded down from the reference harmonics, where the
    density is taken at the highest measured frequency."""
    spectrum = parameters.data.get("pump_noise")
    if not isinstance(spectrum, dict):
        raise ValueError("parameters have no pump_noise")
    try:
        frequency = np.asarray(spectrum["frequency_hz"], dtype=float)
        psd = np.asarray(spectrum["current_a2_per_hz"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"pump_noise is garbled: {error}") from None
    if frequency.size < 2 or frequency.size != psd.size or np.any(np.diff(frequency) <= 0) or np.any(psd <= 0):
        raise ValueError("pump_noise needs rising frequencies and a positive density at each")
    local = np.exp(np.interp(np.log(offset), np.log(frequency), np.log(psd)))
    return duty ** 2 * local + (duty - duty ** 2) * psd[-1]


def oscillator_diffusion(parameters):
    noise = parameters.data.get("oscillator_noise")
    if not isinstance(noise, dict):
        raise ValueError("parameters have no oscillator_noise")
    try:
        single = timing_diffusion(noise["kick_phase"], noise["sensitivity_s_per_c"], noise["bias_phase"],
                                  noise["current_a2_per_hz"])
        return single * int(noise["cores"]), float(noise["frequency_hz"]), int(noise["band"]), float(noise["vctrl_v"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"oscillator_noise is garbled: {error}") from None


def phase_noise(parameters, offset):
    """One-sided output phase density (rad^2/Hz) of each source, closed loop."""
    diffusion, f0, band, vctrl = oscillator_diffusion(parameters)
    code = ICP_CODE_BY_BAND[band]
    gain = loop_gain(parameters, parameters.tuning.kvco(band, vctrl), code, vctrl)
    s = 2j * np.pi * np.asarray(offset, dtype=float)
    loop = gain(s)
    closed = loop / (1 + loop)
    error = 1 / (1 + loop)
    n, icp = parameters.n, parameters.icp(code)
    r1, c1, c2 = parameters.r1_ohm, parameters.c1_f, parameters.c2(vctrl)
    f_ref = f0 / n

    reference = 2 * 10 ** (REFERENCE_FLOOR_DBC / 10) * n ** 2 * np.abs(closed) ** 2
    duty = parameters.reset_s * f_ref
    pump = pump_psd(parameters, offset, duty) * (2 * np.pi * n / icp) ** 2 * np.abs(closed) ** 2
    thermal = 4 * BOLTZMANN * (parameters.temperature_c + 273.15) * r1
    divider = (1 / (s * c2)) / (r1 + 1 / (s * c1) + 1 / (s * c2))
    resistor = thermal * np.abs(2 * np.pi * gain.kvco / s * divider * error) ** 2
    oscillator = free_running_phase_noise(f0, diffusion, offset) * np.abs(error) ** 2
    return {"reference": reference, "pump": pump, "resistor": resistor, "oscillator": oscillator}, f0, band


def jitter(parameters, points=400):
    offset = np.logspace(math.log10(BAND_LIMITS_HZ[0]), math.log10(BAND_LIMITS_HZ[1]), points)
    spectra, f0, band = phase_noise(parameters, offset)
    by_source = {name: integrated_jitter(offset, density, f0) for name, density in spectra.items()}
    total = integrated_jitter(offset, sum(spectra.values()), f0)
    return Jitter(total, by_source, offset, spectra, f0, band)
