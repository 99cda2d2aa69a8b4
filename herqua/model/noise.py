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


# SLOW NOISE

def slow_sensitivity(sensitivity_phase, sensitivity, bias_phase, current_psd, aligned=False):
    """Cycle mean of h sqrt(S) (1/sqrt(Hz)) at each frequency, for a sensitivity h (s/C) and a slow one-sided
    current noise S (A^2/Hz, one row a bias point, one column a frequency) whose size follows the cycle. This is
    the DC coefficient of the effective sensitivity, the only part that carries noise near DC into the timing.
    With aligned, |h| stands for h, so the noise's transfer takes the sign of h at every bias point. That is the
    most that any transfer of these magnitudes can give."""
    psd = np.asarray(current_psd, dtype=float)
    h = fourier_value(fourier_fit(sensitivity_phase, sensitivity), bias_phase)
    if psd.ndim != 2 or psd.shape[0] != h.size:
        raise ValueError(f"the slow noise needs one row for each of the {h.size} bias points")
    if aligned:
        h = np.abs(h)
    return np.mean(h[:, None] * np.sqrt(psd), axis=0)


def upconverted_phase_noise(f0, slow_mean, offset):
    """S_phi (rad^2/Hz) of slow noise carried by the sensitivity's mean m. The timing drifts at m times the noise,
    so S_phi = f0^2 m^2 / f^2, and a 1/f noise gives the 1/f^3 region. For stationary noise S_w (1 + f_c / f), m is
    c0 sqrt(S_w f_c / f) against the white 2 f0^2 D / f^2 with D = mean(h^2) S_w / 2, so the 1/f^3 corner is
    f_c (Gamma_dc / Gamma_rms)^2."""
    return f0 ** 2 * np.asarray(slow_mean, dtype=float) ** 2 / np.asarray(offset, dtype=float) ** 2


def corner_frequency(offset, flicker, white):
    """Offset (Hz) where a 1/f^3 density meets a 1/f^2 one. Outside the offsets given, the end ratio is carried on
    as 1/f. Zero when there is no flicker."""
    offset, flicker, white = (np.asarray(values, dtype=float) for values in (offset, flicker, white))
    if offset.size < 2 or flicker.shape != offset.shape or white.shape != offset.shape or np.any(np.diff(offset) <= 0):
        raise ValueError("the corner needs rising offsets and one density of each kind for each")
    if not (np.all(np.isfinite(flicker)) and np.all(np.isfinite(white))) or np.any(flicker < 0) or np.any(white <= 0):
        raise ValueError("the flicker density is negative, the white one not positive, or one is not finite")
    ratio = flicker / white
    if np.all(ratio == 0):
        return 0.0
    if ratio[0] <= 1:
        return float(offset[0] * ratio[0])
    if ratio[-1] >= 1:
        return float(offset[-1] * ratio[-1])
    k = int(np.argmax(ratio < 1))
    slope = math.log(ratio[k] / ratio[k - 1]) / math.log(offset[k] / offset[k - 1])
    return float(offset[k - 1] * math.exp(-math.log(ratio[k - 1]) / slope))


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

FLICKER_MODES = ("mean", "aligned", "none")


@dataclass
class Jitter:
    total_s: float
    by_source_s: dict
    offset_hz: np.ndarray
    spectra: dict
    f0_hz: float
    band: int
    flicker_corner_hz: float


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


def oscillator_flicker(parameters):
    """The slow noise table of oscillator_noise: its frequencies and each bias point's density (A^2/Hz)."""
    noise = parameters.data.get("oscillator_noise")
    if not isinstance(noise, dict):
        raise ValueError("parameters have no oscillator_noise")
    table = noise.get("flicker")
    if not isinstance(table, dict):
        raise ValueError("oscillator_noise has no flicker table")
    try:
        frequency = np.asarray(table["frequency_hz"], dtype=float)
        psd = np.asarray(table["current_a2_per_hz"], dtype=float)
        bias = np.asarray(noise["bias_phase"], dtype=float)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"the flicker table is garbled: {error}") from None
    if frequency.ndim != 1 or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ValueError("the flicker table needs rising positive frequencies")
    if psd.shape != (bias.size, frequency.size):
        raise ValueError(f"the flicker table must hold {bias.size} rows of {frequency.size} densities")
    if not np.all(np.isfinite(psd)) or np.any(psd < 0):
        raise ValueError("the flicker table holds a negative or non-finite density")
    if frequency[0] > BAND_LIMITS_HZ[0] * (1 + 1e-9) or frequency[-1] < BAND_LIMITS_HZ[1] * (1 - 1e-9):
        raise ValueError("the flicker table does not cover the integration band")
    return frequency, psd


def flicker_phase_noise(parameters, offset, aligned=False):
    """Free-running S_phi (rad^2/Hz) of both cores' slow noise carried by the sensitivity's mean, from the flicker
    table's frequencies onto the offsets given."""
    noise = parameters.data["oscillator_noise"]
    frequency, psd = oscillator_flicker(parameters)
    try:
        mean = slow_sensitivity(noise["kick_phase"], noise["sensitivity_s_per_c"], noise["bias_phase"], psd, aligned)
        cores, f0 = int(noise["cores"]), float(noise["frequency_hz"])
    except (KeyError, TypeError) as error:
        raise ValueError(f"oscillator_noise is garbled: {error}") from None
    # Each core carries its own slow noise, so their densities add.
    density = cores * upconverted_phase_noise(f0, mean, frequency)
    if np.all(density == 0):
        return np.zeros_like(np.asarray(offset, dtype=float))
    floor = np.max(density) * 1e-30
    return np.exp(np.interp(np.log(offset), np.log(frequency), np.log(np.maximum(density, floor))))


def phase_noise(parameters, offset, flicker="mean"):
    """One-sided output phase density (rad^2/Hz) of each source, closed loop. flicker is one of FLICKER_MODES:
    the oscillator's slow noise through the sensitivity's mean, through its magnitude (aligned), or left out."""
    if flicker not in FLICKER_MODES:
        raise ValueError(f"flicker must be one of {', '.join(FLICKER_MODES)}, not {flicker!r}")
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
    spectra = {"reference": reference, "pump": pump, "resistor": resistor, "oscillator": oscillator}
    if flicker != "none":
        spectra["flicker"] = flicker_phase_noise(parameters, offset, flicker == "aligned") * np.abs(error) ** 2
    return spectra, f0, band


def jitter(parameters, points=400, flicker="mean"):
    offset = np.logspace(math.log10(BAND_LIMITS_HZ[0]), math.log10(BAND_LIMITS_HZ[1]), points)
    spectra, f0, band = phase_noise(parameters, offset, flicker)
    by_source = {name: integrated_jitter(offset, density, f0) for name, density in spectra.items()}
    total = integrated_jitter(offset, sum(spectra.values()), f0)
    # The loop shapes both oscillator sources alike, so their ratio is that of the free-running oscillator.
    corner = corner_frequency(offset, spectra["flicker"], spectra["oscillator"]) if "flicker" in spectra else 0.0
    return Jitter(total, by_source, offset, spectra, f0, band, corner)


def pin_flicker_corner(parameters):
    """Offset (Hz) where the cycle mean of the tank pins' slow noise meets their mean white noise at the carrier,
    carried on as 1/f from the lowest frequency of the flicker table."""
    frequency, psd = oscillator_flicker(parameters)
    try:
        white = float(np.mean(np.asarray(parameters.data["oscillator_noise"]["current_a2_per_hz"], dtype=float)))
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"oscillator_noise is garbled: {error}") from None
    if not white > 0:
        raise ValueError("the tank pins' white noise is not positive")
    return float(frequency[0] * np.mean(psd[:, 0]) / white)
