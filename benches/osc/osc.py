#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit, measure  # noqa: E402

V_LOW = 0.35
V_MID = 0.60  # vmid at the typical vdd
V_HIGH = 0.85
LOCK_LOW = 7.8e9
LOCK_HIGH = 8.2e9
HOLD = 2.5e-9
SETTLE = 2.0e-9  # hold reads within 0.5 MHz of a static run
RAMP = 2.5e-9  # 200 mV/ns, its lag is removed in Curve
TAIL = 0.25e-9
TSTOP = HOLD + RAMP + TAIL
STEP_LIMIT = 0.016  # widest vctrl gap between tuning points
GRID = 0.005
GATES = [f"xbank_i.gp{slice}" for slice in range(1, 7)]
VECTORS = oscdeck.TANK_NODES + ["vctrl"] + GATES
SWEEPS = {"up": (V_LOW, V_HIGH), "down": (V_HIGH, V_LOW)}


def vctrl_ramp(start, stop):
    points = [(0, start), (HOLD, start), (HOLD + RAMP, stop), (TSTOP, stop)]
    return "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"


def run_name(band, sweep):
    return f"band{band:02d}_{sweep}"


# Every sweep is seeded, because at fast_hot_low and fast_hot_high the operating point of bands 0 and 15 on
# KLU otherwise drives an npn13G2's self-heating node to NaN.
def sweep_decks(setup, bands, devices=None, jobs=1, solver="klu"):
    """Both sweeps of every band, band 0's with the device peaks when devices are given."""
    decks = []
    for band in bands:
        peaks = devices if band == 0 else None
        for sweep, (low, high) in SWEEPS.items():
            name = run_name(band, sweep)
            decks.append((name, oscdeck.oscillator_deck(setup, band, vctrl_ramp(low, high), TSTOP, f"{name}.txt",
                                                        VECTORS, peaks, (SETTLE, HOLD), solver=solver)))
    return oscdeck.seeded_decks(setup, decks, jobs)


# TUNING POINTS

def period_estimates(t, waves):
    """One period between like zero crossings of either pair, as (centre, period), in time order."""
    centres, periods = [], []
    for plus, minus in (("ip", "in"), ("qp", "qn")):
        for edge in ("rise", "fall"):
            edges = measure.fine_crossings(t, waves[plus] - waves[minus], 0.0, edge)
            centres.append((edges[1:] + edges[:-1]) / 2)
            periods.append(np.diff(edges))
    centres = np.concatenate(centres)
    periods = np.concatenate(periods)
    order = np.argsort(centres)
    return centres[order], periods[order]


class Sweep:
    def __init__(self, t, waves):
        centres, periods = period_estimates(t, waves)
        keep = centres - periods / 2 >= SETTLE
        centres, periods = centres[keep], periods[keep]
        self.vctrl = oscdeck.window_mean(t, waves["vctrl"], centres, periods)
        self.gate = oscdeck.window_mean(t, sum(waves[node] for node in GATES), centres, periods)
        self.frequency = 1 / periods
        hold = centres + periods / 2 <= HOLD
        if np.count_nonzero(hold) < 2:
            raise ValueError("too few periods in the hold before the ramp")
        self.hold_frequency = float(np.mean(self.frequency[hold]))
        self.hold_gate = float(np.mean(self.gate[hold]))
        self.check_coverage()

    def check_coverage(self):
        inside = np.sort(self.vctrl[(self.vctrl > V_LOW - 0.002) & (self.vctrl < V_HIGH + 0.002)])
        edges = np.concatenate(([V_LOW], inside, [V_HIGH]))
        if inside.size < 2 or np.max(np.diff(edges)) > STEP_LIMIT:
            raise ValueError("tuning curve has a gap wider than 16 mV of vctrl")

    def near(self, vctrl):
        """Frequency and summed gate voltage at vctrl, from a straight line through the points within 16 mV."""
        select = np.abs(self.vctrl - vctrl) <= STEP_LIMIT
        if np.count_nonzero(select) < 2:
            raise ValueError(f"too few points near vctrl = {vctrl} V")
        control = self.vctrl[select]
        if np.ptp(control) < 1e-3:
            return float(np.mean(self.frequency[select])), float(np.mean(self.gate[select]))
        return tuple(float(np.polyval(np.polyfit(control, values[select], 1), vctrl))
                     for values in (self.frequency, self.gate))


# TUNING CURVE

class Curve:
    """Static f(vctrl) of one band from its up and down sweeps.

    A fast ramp pulls the varactor gates along through their own capacitance, and the tap
    capacitors let them back only over tens of ns, so the up sweep reads low and the down sweep
    high. Each sweep is weighted by the other's gate shift from the static level, which cancels
    the error to first order. The ends come from the holds, which are static.
    """

    def __init__(self, up, down):
        self.vctrl = np.round(np.arange(V_LOW, V_HIGH + GRID / 2, GRID), 6)
        self.frequency = np.empty_like(self.vctrl)
        self.spread = np.empty_like(self.vctrl)
        for index, vctrl in enumerate(self.vctrl):
            static = up.hold_gate + (vctrl - V_LOW) / (V_HIGH - V_LOW) * (down.hold_gate - up.hold_gate)
            f_up, gate_up = up.near(vctrl)
            f_down, gate_down = down.near(vctrl)
            lead = max(gate_up - static, 0.0)
            lag = max(static - gate_down, 0.0)
            if lead + lag < 1e-4:
                weight = 0.5
            else:
                weight = lag / (lead + lag)
            self.frequency[index] = weight * f_up + (1 - weight) * f_down
            self.spread[index] = f_down - f_up
        self.frequency[0] = up.hold_frequency
        self.frequency[-1] = down.hold_frequency

    def at(self, vctrl):
        return float(np.interp(vctrl, self.vctrl, self.frequency))

    def slope(self, vctrl):
        select = np.abs(self.vctrl - vctrl) <= 2 * STEP_LIMIT
        return float(np.polyfit(self.vctrl[select], self.frequency[select], 1)[0])

    def kvco_spread(self):
        """Largest over smallest local Kvco at the window points between 7.8 and 8.2 GHz, or None."""
        inside = (self.frequency >= LOCK_LOW) & (self.frequency <= LOCK_HIGH)
        if np.count_nonzero(inside) < 2:
            return None
        slopes = np.array([self.slope(vctrl) for vctrl in self.vctrl[inside]])
        if slopes.min() <= 0:
            raise ValueError(f"local Kvco falls to {slopes.min() / 1e6:.1f} MHz/V between 7.8 and 8.2 GHz")
        return float(slopes.max() / slopes.min())

    def extremes(self):
        return float(self.frequency.min()), float(self.frequency.max())


def read_curve(folder, band):
    sweeps = {}
    for sweep in SWEEPS:
        t, waves = oscdeck.read_run(folder / f"{run_name(band, sweep)}.txt", VECTORS, TSTOP)
        sweeps[sweep] = (t, waves, Sweep(t, waves))
    return sweeps, Curve(sweeps["up"][2], sweeps["down"][2])


def wanted_curve(folder, band):
    """The band's curve, refused when either sweep ran in the wrong mode."""
    sweeps, curve = read_curve(folder, band)
    for sweep, (t, waves, _) in sweeps.items():
        settled_t, settled = oscdeck.window(t, waves, SETTLE)
        sign, phase = oscdeck.mode_sign(settled_t, settled)
        if sign != 1:
            raise BenchError(f"band {band} {sweep} sweep ran in the wrong mode ({phase:.1f} deg)")
    return curve


# BANDS

def corner_vmid():
    """vmid of the pump's divider, half the corner's vdd."""
    vdd, _ = netlists.supplies()
    return vdd / 2


def analyse_band(setup, band, vmid=V_MID):
    sweeps, curve = read_curve(setup.folder, band)
    signs = []
    for t, waves, _ in sweeps.values():
        settled_t, settled = oscdeck.window(t, waves, SETTLE)
        signs.append(oscdeck.mode_sign(settled_t, settled))
    sign, phase = next((item for item in signs if item[0] != 1), signs[0])
    low, high = curve.extremes()
    return {
        "sign": sign, "phase": phase, "low": low, "high": high,
        "mid": curve.at(vmid), "bottom": curve.at(V_LOW), "top": curve.at(V_HIGH),
        "kvco": curve.slope(vmid), "spread": float(np.max(np.abs(curve.spread))),
        "kvco_spread": curve.kvco_spread(),
    }


def report_band(band, result):
    emit(f"sign_b{band}", result["sign"])
    emit(f"f_vmid_ghz_b{band}", result["mid"] / 1e9, 6)
    emit(f"reach_up_mhz_b{band}", (result["top"] - result["mid"]) / 1e6)
    emit(f"reach_down_mhz_b{band}", (result["mid"] - result["bottom"]) / 1e6)
    emit(f"kvco_mhz_per_v_b{band}", result["kvco"] / 1e6)
    if result["kvco_spread"] is not None:
        emit(f"kvco_spread_b{band}", result["kvco_spread"])


def report_range(results):
    bands = sorted(results)
    if 15 in results:
        emit("f_low_ghz", results[15]["low"] / 1e9, 6)
    if 0 in results:
        emit("f_high_ghz", results[0]["high"] / 1e9, 6)
    pairs = [(k, k + 1) for k in bands if k + 1 in results]
    if len(pairs) == 15:
        overlaps = [(results[upper]["high"] - results[lower]["low"])
                    / (results[lower]["mid"] - results[upper]["mid"]) * 100
                    for lower, upper in pairs]
        worst = int(np.argmin(overlaps))
        print(f"# least overlap between bands {pairs[worst][0]} and {pairs[worst][1]}")
        emit("overlap_pct", min(overlaps))
    if len(bands) == 16:
        reaches = {(k, side): reach for k, r in results.items()
                   for side, reach in (("top", r["top"] - r["mid"]), ("bottom", r["mid"] - r["bottom"]))}
        band, side = min(reaches, key=reaches.get)
        print(f"# least reach from vmid in band {band} towards the window {side}")
        emit("reach_min_mhz", reaches[band, side] / 1e6)
    spreads = {k: r["kvco_spread"] for k, r in results.items() if r["kvco_spread"] is not None}
    if spreads:
        band = max(spreads, key=spreads.get)
        print(f"# widest local Kvco spread between 7.8 and 8.2 GHz in band {band}")
        emit("kvco_spread", spreads[band])
    if bands:
        band = max(bands, key=lambda k: results[k]["spread"])
        print(f"# up and down sweeps differ by up to {results[band]['spread'] / 1e6:.1f} MHz before the lag"
              f" correction, in band {band}")


# DEVICE LIMITS

PEAK_FIGURES = [("vce", "npn", "vce_peak_v"), ("vce_mean", "npn", "vce_operating_v"),
                ("vcev", "npnv", "vcev_peak_v"), ("vcev_mean", "npnv", "vcev_operating_v"),
                ("hv_vds", "hv", "mos_vds_peak_v"), ("hv_vgd", "hv", "mos_vgd_peak_v"),
                ("lv_vds", "lv", "lv_vds_peak_v"), ("lv_vgd", "lv", "lv_vgd_peak_v")]


def report_peaks(logs, devices):
    worst = {}
    for log in logs:
        found = oscdeck.read_peaks(log) | oscdeck.read_peaks(log, "mean")
        for label, (value, path) in found.items():
            if label not in worst or value > worst[label][0]:
                worst[label] = (value, path)
    kinds = {kind for _, kind, _ in devices}
    ok = True
    for label, kind, figure in PEAK_FIGURES:
        if label in worst:
            value, path = worst[label]
            print(f"# {figure} at {path}")
            emit(figure, value)
        elif kind in kinds:
            print(f"no {label} peak in the band 0 logs", file=sys.stderr)
            ok = False
    # No row reads vcev_peak_v or the junction peaks, so the bench itself fails on them.
    if "vcev" in worst and worst["vcev"][0] > oscdeck.VCEV_MAX:
        value, path = worst["vcev"]
        print(f"{path} reaches {value:.3f} V of Vce, over the npn13G2v card's {oscdeck.VCEV_MAX} V", file=sys.stderr)
        ok = False

    # Only the hv devices over the card's junction figure are listed, because the deck holds about 270.
    try:
        peaks = oscdeck.junction_peaks(logs, devices)
    except BenchError as error:
        print(error, file=sys.stderr)
        return False
    return not oscdeck.report_junctions(peaks, listed=oscdeck.CARD_JUNCTION_MAX) and ok


# SUPPLY PUSHING
# Static pushing comes from separate runs at vcc plus and minus PUSH_STEP, so every run starts from its own
# operating point and the supply filter needs no time to settle. The ripple run adds RIPPLE at RIPPLE_HZ, outside
# the loop's bandwidth, and fits one full period of the measured frequency. Each is run twice, once with every
# cell on vcc and once with the banks' supply held on a steady source of its own, so the second run is the cores'
# share and the difference is the share that reaches the tank through the varactor taps.

PUSH_STEP = 0.025
STATIC_STOP = 4.0e-9
RIPPLE = 0.010
RIPPLE_HZ = 20e6
RIPPLE_START = 2.5e-9
RIPPLE_STOP = RIPPLE_START + 1 / RIPPLE_HZ
PATHS = {"all": None, "core": "{vcc}"}


def frequency_track(t, waves, start):
    centres, periods = period_estimates(t, waves)
    keep = centres - periods / 2 >= start
    if np.count_nonzero(keep) < 8:
        raise BenchError("too few periods after the oscillator settled")
    return centres[keep], 1 / periods[keep]


def static_frequency(folder, name, tstop=STATIC_STOP):
    t, waves = oscdeck.read_run(folder / f"{name}.txt", oscdeck.TANK_NODES, tstop)
    settled_t, settled = oscdeck.window(t, waves, SETTLE)
    sign, phase = oscdeck.mode_sign(settled_t, settled)
    if sign != 1:
        raise BenchError(f"{name} ran in the wrong mode ({phase:.1f} deg)")
    return float(np.mean(frequency_track(t, waves, SETTLE)[1]))


def ripple_fit(folder, name):
    """Peak deviation and phase of the frequency at RIPPLE_HZ over one period of the ripple, with a drift term."""
    t, waves = oscdeck.read_run(folder / f"{name}.txt", oscdeck.TANK_NODES, RIPPLE_STOP)
    settled_t, settled = oscdeck.window(t, waves, SETTLE)
    sign, phase = oscdeck.mode_sign(settled_t, settled)
    if sign != 1:
        raise BenchError(f"{name} ran in the wrong mode ({phase:.1f} deg)")
    centres, frequency = frequency_track(t, waves, RIPPLE_START)
    span = centres - RIPPLE_START
    angle = 2 * np.pi * RIPPLE_HZ * span
    basis = np.column_stack([np.ones_like(span), span, np.sin(angle), np.cos(angle)])
    coefficients = np.linalg.lstsq(basis, frequency, rcond=None)[0]
    if span.max() < 0.98 / RIPPLE_HZ:
        raise BenchError(f"{name} covers {span.max() * 1e9:.1f} ns of the ripple period")
    return complex(coefficients[2], coefficients[3])


def preset_band(setup, vmid, jobs):
    """Band nearest 8.0 GHz at vmid, as band search leaves it, with the frequencies of the bands run."""
    found = {}

    def frequencies(bands):
        decks = [(f"preset_b{band:02d}", oscdeck.oscillator_deck(setup, band, vmid, STATIC_STOP,
                                                                f"preset_b{band:02d}.txt", oscdeck.TANK_NODES,
                                                                solver="klu")) for band in bands]
        oscdeck.run_decks(setup.folder, oscdeck.seeded_decks(setup, decks, jobs), jobs)
        values = [static_frequency(setup.folder, f"preset_b{band:02d}") for band in bands]
        found.update(zip(bands, values))
        return values

    known = dict(zip((3, 11), frequencies([3, 11])))
    return oscdeck.nearest_band(frequencies, known), found


def pushing_decks(setup, band, vmid):
    decks = []
    for path, bank_vcc in PATHS.items():
        for sign, label in ((1, "up"), (-1, "down")):
            name = f"push_{path}_{label}"
            vcc = f"{{vcc{'+' if sign > 0 else '-'}{PUSH_STEP}}}"
            decks.append((name, oscdeck.oscillator_deck(setup, band, vmid, STATIC_STOP, f"{name}.txt",
                                                        oscdeck.TANK_NODES, solver="klu", vcc=vcc,
                                                        bank_vcc=bank_vcc)))
        name = f"ripple_{path}"
        vcc = f"dc {{vcc}} sin({{vcc}} {RIPPLE} {RIPPLE_HZ:.6g} {RIPPLE_START:.6g})"
        decks.append((name, oscdeck.oscillator_deck(setup, band, vmid, RIPPLE_STOP, f"{name}.txt",
                                                    oscdeck.TANK_NODES, solver="klu", vcc=vcc, bank_vcc=bank_vcc)))
    return decks


def measure_pushing(setup, vmid, jobs):
    band, found = preset_band(setup, vmid, jobs)
    emit("preset_band", band)
    emit("f_preset_ghz", found[band] / 1e9, 6)
    decks = pushing_decks(setup, band, vmid)
    oscdeck.run_decks(setup.folder, oscdeck.seeded_decks(setup, decks, jobs), jobs)

    static, ripple = {}, {}
    for path in PATHS:
        rise = static_frequency(setup.folder, f"push_{path}_up") - static_frequency(setup.folder, f"push_{path}_down")
        static[path] = rise / (2 * PUSH_STEP)
        ripple[path] = ripple_fit(setup.folder, f"ripple_{path}") / RIPPLE
    static["taps"] = static["all"] - static["core"]
    ripple["taps"] = ripple["all"] - ripple["core"]

    for path in ("all", "core", "taps"):
        emit(f"pushing_dc_mhz_per_v_{path}", static[path] / 1e6)
        emit(f"pushing_20mhz_mhz_per_v_{path}", abs(ripple[path]) / 1e6)
    deviation = abs(ripple["all"]) * RIPPLE
    emit("ripple_deviation_mhz", deviation / 1e6)
    emit("ripple_sideband_dbc", 20 * np.log10(deviation / (2 * RIPPLE_HZ)))


# MAIN

def band_list(text):
    bands = set()
    for part in text.split(","):
        first, _, last = part.partition("-")
        bands.update(range(int(first), int(last or first) + 1))
    if not bands or min(bands) < 0 or max(bands) > 15:
        raise SystemExit(f"bands {text} are not within 0 to 15")
    return sorted(bands)


def main():
    netlists.yield_to_closed_loop()

    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2, 3))
    parser.add_argument("--bands", default="0-15", help="ranges and single bands, as in 0-3,15, or none")
    parser.add_argument("--pushing", choices=("yes", "no"), default="yes", help="vcc pushing in the preset band")
    arguments = parser.parse_args()
    bands = [] if arguments.bands == "none" else band_list(arguments.bands)

    start = time.time()
    setup = oscdeck.Setup("osc")
    vmid = corner_vmid()
    emit("vmid_v", vmid)
    ok = True
    if arguments.pushing == "yes":
        try:
            measure_pushing(setup, vmid, arguments.jobs)
        except (BenchError, ValueError) as error:
            print(f"pushing: {error}", file=sys.stderr)
            ok = False

    devices = oscdeck.walk_devices(setup.subckts, oscdeck.top_instances(0))
    try:
        decks = sweep_decks(setup, bands, devices, arguments.jobs)
        logs = oscdeck.run_decks(setup.folder, decks, arguments.jobs)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    results = {}
    for band in bands:
        try:
            results[band] = analyse_band(setup, band, vmid)
        except (BenchError, ValueError) as error:
            print(f"band {band}: {error}", file=sys.stderr)
            ok = False
            continue
        report_band(band, results[band])
        if results[band]["sign"] != 1:
            print(f"band {band} runs in the wrong mode ({results[band]['phase']:.1f} deg)", file=sys.stderr)
            ok = False
    report_range(results)
    if 0 in bands:
        ok = report_peaks([logs[run_name(0, sweep)] for sweep in SWEEPS], devices) and ok
    emit("osc_wall_s", round(time.time() - start))
    emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0 if ok and len(results) == len(bands) else 1


if __name__ == "__main__":
    sys.exit(main())
