#!/usr/bin/env python3
import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import oscdeck  # noqa: E402
from oscdeck import BenchError, emit, measure  # noqa: E402

V_LOW = 0.35
V_MID = 0.60
V_HIGH = 0.85
HOLD = 4e-9
RAMP = 40e-9  # 16 mV of vctrl takes 9 periods at 7.3 GHz
TAIL = 3e-9
TSTOP = HOLD + RAMP + TAIL
SETTLE = 2.5e-9  # the swing is full 1.5 ns after the kick
PERIODS = 8
STEP_LIMIT = 0.016  # widest vctrl gap between tuning points
VECTORS = oscdeck.TANK_NODES + ["vctrl"]


def vctrl_ramp():
    points = [(0, V_LOW), (HOLD, V_LOW), (HOLD + RAMP, V_HIGH), (TSTOP, V_HIGH)]
    return "pwl(" + " ".join(f"{t:.4g} {v}" for t, v in points) + ")"


# TUNING CURVE

class Curve:
    def __init__(self, t, waves):
        t_mid, frequency = measure.frequency_track(t, waves["ip"] - waves["in"], 0.0, PERIODS)
        spans = PERIODS / frequency
        control = oscdeck.window_mean(t, waves["vctrl"], t_mid, spans)
        keep = t_mid - spans / 2 >= SETTLE
        self.vctrl = control[keep]
        self.frequency = frequency[keep]
        self.check_coverage()

    def check_coverage(self):
        inside = np.sort(self.vctrl[(self.vctrl > V_LOW - 0.002) & (self.vctrl < V_HIGH + 0.002)])
        edges = np.concatenate(([V_LOW], inside, [V_HIGH]))
        if inside.size < 2 or np.max(np.diff(edges)) > STEP_LIMIT:
            raise ValueError("tuning curve has a gap wider than 16 mV of vctrl")

    def near(self, centre, half_width):
        select = np.abs(self.vctrl - centre) <= half_width
        if np.count_nonzero(select) < 2:
            raise ValueError(f"too few points near vctrl = {centre} V")
        return self.vctrl[select], self.frequency[select]

    def at(self, vctrl):
        control, frequency = self.near(vctrl, STEP_LIMIT)
        if np.ptp(control) < 1e-3:
            return float(np.mean(frequency))
        slope, offset = np.polyfit(control, frequency, 1)
        return float(slope * vctrl + offset)

    def slope(self, vctrl):
        control, frequency = self.near(vctrl, 2 * STEP_LIMIT)
        return float(np.polyfit(control, frequency, 1)[0])

    def extremes(self):
        inside = (self.vctrl >= V_LOW) & (self.vctrl <= V_HIGH)
        values = np.concatenate((self.frequency[inside], [self.at(V_LOW), self.at(V_HIGH)]))
        return float(values.min()), float(values.max())


# BANDS

def analyse_band(setup, band):
    t, waves = oscdeck.read_run(setup.folder / f"band{band:02d}.txt", VECTORS, TSTOP)
    settled_t, settled = oscdeck.window(t, waves, SETTLE)
    sign, phase = oscdeck.mode_sign(settled_t, settled)
    curve = Curve(t, waves)
    low, high = curve.extremes()
    return {
        "sign": sign, "phase": phase, "low": low, "high": high,
        "mid": curve.at(V_MID), "bottom": curve.at(V_LOW), "top": curve.at(V_HIGH),
        "kvco": curve.slope(V_MID),
    }


def report_band(band, result):
    emit(f"sign_b{band}", result["sign"])
    emit(f"f_vmid_ghz_b{band}", result["mid"] / 1e9, 6)
    emit(f"reach_up_mhz_b{band}", (result["top"] - result["mid"]) / 1e6)
    emit(f"reach_down_mhz_b{band}", (result["mid"] - result["bottom"]) / 1e6)
    emit(f"kvco_mhz_per_v_b{band}", result["kvco"] / 1e6)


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
        reaches = [min(r["top"] - r["mid"], r["mid"] - r["bottom"]) for r in results.values()]
        emit("reach_min_mhz", min(reaches) / 1e6)


# DEVICE LIMITS

PEAK_FIGURES = [("vce", "npn", "vce_peak_v"),
                ("hv_vds", "hv", "mos_vds_peak_v"), ("hv_vgd", "hv", "mos_vgd_peak_v"),
                ("lv_vds", "lv", "lv_vds_peak_v"), ("lv_vgd", "lv", "lv_vgd_peak_v")]


def report_peaks(log, devices):
    worst = oscdeck.read_peaks(log)
    kinds = {kind for _, kind, _ in devices}
    ok = True
    for label, kind, figure in PEAK_FIGURES:
        if label in worst:
            value, path = worst[label]
            print(f"# {figure} at {path}")
            emit(figure, value)
        elif kind in kinds:
            print(f"no {label} peak in the band 0 log", file=sys.stderr)
            ok = False
    return ok


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--bands", default="0-15")
    arguments = parser.parse_args()
    first, _, last = arguments.bands.partition("-")
    bands = list(range(int(first), int(last or first) + 1))

    start = time.time()
    setup = oscdeck.Setup("osc")
    devices = oscdeck.walk_devices(setup.subckts, oscdeck.top_instances(0))
    decks = []
    for band in bands:
        name = f"band{band:02d}"
        peaks = devices if band == 0 else None
        decks.append((name, oscdeck.oscillator_deck(setup, band, vctrl_ramp(), TSTOP, f"{name}.txt",
                                                    VECTORS, peaks)))
    try:
        logs = oscdeck.run_decks(setup.folder, decks, arguments.jobs)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    results = {}
    ok = True
    for band in bands:
        try:
            results[band] = analyse_band(setup, band)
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
        ok = report_peaks(logs["band00"], devices) and ok
    emit("osc_wall_s", round(time.time() - start))
    return 0 if ok and len(results) == len(bands) else 1


if __name__ == "__main__":
    sys.exit(main())
