#!/usr/bin/env python3
"""Tuning curve f(band, vctrl) from a slow vctrl ramp, one transient a band."""

import argparse
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import oscdeck
from oscdeck import measure

LOW, MID, HIGH = 0.35, 0.60, 0.85
SETTLE = 8e-9
RAMP = 62.5e-9      # 8 mV/ns, so a 16 mV window holds about 15 periods
HOLD = 4e-9
WINDOW = 0.016

# Kick I, then Q a quarter period later, to seed the wanted sequence.
SEED = ("ikick_i in ip pulse(0 1m 0.20n 10p 10p 20p 1)\n"
        "ikick_q qn qp pulse(0 1m 0.23n 10p 10p 20p 1)")


def run_band(corner, band):
    t1 = SETTLE + RAMP
    ramp = f"pwl(0 {LOW} {SETTLE} {LOW} {t1} {HIGH} {t1 + HOLD} {HIGH})"
    text = oscdeck.deck(corner, band, ramp, t1 + HOLD, kick=SEED,
                        save="v(ip) v(in) v(qp) v(qn) v(vctrl)")
    data = oscdeck.run(text, f"tune_{corner}_b{band:02d}", 5)
    t, i, q, v = data[:, 0], data[:, 1] - data[:, 2], data[:, 3] - data[:, 4], data[:, 5]

    edges = measure.crossings(t, i)
    vc = np.interp(edges, t, v)
    track_v, track_f = [], []
    for start in np.arange(LOW, HIGH - WINDOW / 2, WINDOW):
        inside = edges[(vc >= start) & (vc < start + WINDOW) & (edges > SETTLE)]
        if len(inside) > 3:
            track_v.append(start + WINDOW / 2)
            track_f.append((len(inside) - 1) / (inside[-1] - inside[0]))
    track_v, track_f = np.array(track_v), np.array(track_f)

    start = (t > SETTLE - 3e-9) & (t < SETTLE)
    end = t > t1 + 1e-9
    f_low = measure.frequency(t[start], i[start])
    f_high = measure.frequency(t[end], i[end])
    f_mid = float(np.interp(MID, track_v, track_f))
    slope = np.gradient(track_f, track_v)
    sign = measure.quadrature_phase_deg(t[t > 2e-9], i[t > 2e-9], q[t > 2e-9])
    return dict(band=band, f_low=f_low, f_mid=f_mid, f_high=f_high,
                kvco_mid=float(np.interp(MID, track_v, slope)),
                kvco_min=float(slope.min()), kvco_max=float(slope.max()), phase=sign)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default="0,15")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    bands = [int(b) for b in args.bands.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda b: run_band(args.corner, b), bands))

    # PER BAND
    for r in results:
        b = r["band"]
        print(f"f035_ghz_b{b} = {r['f_low'] / 1e9:.4f}")
        print(f"f060_ghz_b{b} = {r['f_mid'] / 1e9:.4f}")
        print(f"f085_ghz_b{b} = {r['f_high'] / 1e9:.4f}")
        print(f"reach_down_mhz_b{b} = {(r['f_mid'] - r['f_low']) / 1e6:.1f}")
        print(f"reach_up_mhz_b{b} = {(r['f_high'] - r['f_mid']) / 1e6:.1f}")
        print(f"kvco_mid_mhz_per_v_b{b} = {r['kvco_mid'] / 1e6:.0f}")
        print(f"kvco_min_mhz_per_v_b{b} = {r['kvco_min'] / 1e6:.0f}")
        print(f"kvco_max_mhz_per_v_b{b} = {r['kvco_max'] / 1e6:.0f}")
        print(f"quadrature_phase_deg_b{b} = {r['phase']:.1f}")

    # SUMMARY
    print(f"f_low_ghz = {min(r['f_low'] for r in results) / 1e9:.4f}")
    print(f"f_high_ghz = {max(r['f_high'] for r in results) / 1e9:.4f}")
    print(f"reach_min_mhz = {min(min(r['f_mid'] - r['f_low'], r['f_high'] - r['f_mid']) for r in results) / 1e6:.1f}")
    print(f"wrong_sign_bands = {sum(abs(r['phase'] - 90) > 45 for r in results)}")
    by_band = {r["band"]: r for r in results}
    overlaps = []
    for b in sorted(by_band):
        if b + 1 in by_band:
            upper, lower = by_band[b], by_band[b + 1]
            step = upper["f_mid"] - lower["f_mid"]
            overlaps.append(100 * (lower["f_high"] - upper["f_low"]) / step)
            print(f"step_mhz_b{b} = {step / 1e6:.1f}")
    if overlaps:
        print(f"overlap_pct = {min(overlaps):.0f}")


if __name__ == "__main__":
    main()
