import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from .parameters import LoopParameters

# Pump code for each band. Kvco rises about as f^3 towards band 0, so band 0 takes the lowest code. The codes are
# choose_codes() over the tt, slow and fast tables with the 300 uA pump's steps of 5% a code.
ICP_CODE_BY_BAND = (0, 0, 0, 0, 1, 2, 2, 3, 3, 3, 3, 3, 3, 3, 3, 3)

LOCK_RANGE_HZ = (7.8e9, 8.2e9)


def filter_impedance(s, r1, c1, c2):
    """Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 C1 C2 / (C1 + C2)))."""
    total = c1 + c2
    return (1 + s * r1 * c1) / (s * total * (1 + s * r1 * c1 * c2 / total))


class LoopGain:
    """L(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) (1 / N) exp(-s Td)."""

    def __init__(self, icp, kvco, n, r1, c1, c2, delay):
        if icp <= 0 or kvco <= 0:
            raise ValueError(f"pump current {icp} A and Kvco {kvco} Hz/V must both be positive")
        self.icp, self.kvco, self.n = icp, kvco, n
        self.r1, self.c1, self.c2, self.delay = r1, c1, c2, delay

    def __call__(self, s):
        s = np.asarray(s, dtype=complex)
        return (self.icp / (2 * np.pi) * filter_impedance(s, self.r1, self.c1, self.c2)
                * (2 * np.pi * self.kvco / s) / self.n * np.exp(-s * self.delay))

    def magnitude(self, f):
        return float(abs(self(2j * np.pi * f)))

    def phase_deg(self, f):
        """Phase of L(j 2 pi f), unwrapped from -180 degrees at DC."""
        omega = 2 * np.pi * f
        series = self.r1 * self.c1 * self.c2 / (self.c1 + self.c2)
        radians = -np.pi + math.atan(omega * self.r1 * self.c1) - math.atan(omega * series) - omega * self.delay
        return math.degrees(radians)

    def crossover_hz(self):
        return float(brentq(lambda f: math.log(self.magnitude(f)), 1e2, 1e11, xtol=1e-3, rtol=1e-12))

    def phase_margin_deg(self):
        return 180.0 + self.phase_deg(self.crossover_hz())


def loop_gain(parameters, kvco_hz_per_v, icp_code, vctrl=None):
    """Loop gain at a local Kvco and pump code, with C2 holding the banks at vctrl where they were measured."""
    return LoopGain(parameters.icp(icp_code), kvco_hz_per_v, parameters.n, parameters.r1_ohm, parameters.c1_f,
                    parameters.c2(vctrl), parameters.delay_s)


def crossover_hz(gain):
    return gain.crossover_hz()


def phase_margin_deg(gain):
    return gain.phase_margin_deg()


def closed_loop(gain, f):
    """H(f) = L / (1 + L), the reference-to-output transfer over N."""
    value = gain(2j * np.pi * np.asarray(f, dtype=float))
    return value / (1 + value)


@dataclass
class Survey:
    pm_deg: float
    pm_band: int
    pm_vctrl: float
    pm_kvco: float
    pm_by_band: list
    kvco_min: list
    kvco_max: list
    kvco_chord: list
    crossover_min_hz: float
    crossover_max_hz: float
    gain_spread: float
    locking_bands: list = field(default_factory=list)


def survey(parameters, codes=ICP_CODE_BY_BAND):
    """Margin of every band at every window point, and crossover and Icp Kvco spread over the points that lock
    between 7.8 and 8.2 GHz."""
    if not parameters.tuning.complete:
        raise ValueError(f"the survey needs every band, and the tuning table holds {list(parameters.tuning.bands)}")
    if len(codes) != len(parameters.tuning.frequency):
        raise ValueError("one pump code is needed for every band")
    points = parameters.window_points()
    low, high = parameters.window_v
    worst = (math.inf, None, None, None)
    pm_by_band, kvco_min, kvco_max, chord = [], [], [], []
    crossovers, products, locking = [], [], set()
    for band, code in enumerate(codes):
        band_worst = math.inf
        slopes = []
        for vctrl in points:
            kvco = parameters.tuning.kvco(band, vctrl)
            slopes.append(kvco)
            if kvco <= 0:
                raise ValueError(f"band {band} has no positive Kvco at {vctrl:.3f} V")
            gain = loop_gain(parameters, kvco, code, vctrl)
            margin = gain.phase_margin_deg()
            band_worst = min(band_worst, margin)
            if margin < worst[0]:
                worst = (margin, band, float(vctrl), kvco)
            frequency = parameters.tuning.f(band, vctrl)
            if LOCK_RANGE_HZ[0] <= frequency <= LOCK_RANGE_HZ[1]:
                crossovers.append(gain.crossover_hz())
                products.append(parameters.icp(code) * kvco)
                locking.add(band)
        pm_by_band.append(band_worst)
        kvco_min.append(min(slopes))
        kvco_max.append(max(slopes))
        chord.append((parameters.tuning.f(band, high) - parameters.tuning.f(band, low)) / (high - low))
    if not crossovers:
        raise ValueError("no band reaches 7.8 to 8.2 GHz inside the window")
    return Survey(worst[0], worst[1], worst[2], worst[3], pm_by_band, kvco_min, kvco_max, chord,
                  min(crossovers), max(crossovers), max(products) / min(products), sorted(locking))


def choose_codes(corners, centre_hz=math.sqrt(3.5e6 * 6.5e6)):
    """The code for each band that centres the geometric mean of its crossovers on centre_hz, over the points that
    lock between 7.8 and 8.2 GHz at every corner given, or the whole window in a band that has none. The codes are
    then made to rise with the band, taking the lower code where a band would otherwise need a higher one than the
    band above it."""
    if isinstance(corners, LoopParameters):
        corners = [corners]
    if not all(parameters.tuning.complete for parameters in corners):
        raise ValueError("choosing the codes needs every band in every corner's tuning table")
    codes = []
    for band in range(len(corners[0].tuning.frequency)):
        errors = []
        for code in range(len(corners[0].icp_scale)):
            crossovers = []
            for parameters in corners:
                points = parameters.window_points()
                chosen = [v for v in points if LOCK_RANGE_HZ[0] <= parameters.tuning.f(band, v) <= LOCK_RANGE_HZ[1]]
                crossovers += [loop_gain(parameters, parameters.tuning.kvco(band, v), code, v).crossover_hz()
                               for v in chosen or points]
            errors.append(abs(math.log(math.sqrt(min(crossovers) * max(crossovers)) / centre_hz)))
        codes.append(int(np.argmin(errors)))
    for band in range(len(codes) - 2, -1, -1):
        codes[band] = min(codes[band], codes[band + 1])
    return tuple(codes)
