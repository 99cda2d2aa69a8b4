#!/usr/bin/env python3
"""Start-up and restart of the quadrature oscillator, printing the sign each run ends in."""

import argparse
from concurrent.futures import ThreadPoolExecutor

import oscdeck
from oscdeck import measure


def wrong_seed(t0, amplitude):
    """Kick Q a quarter period before I, which seeds the unwanted sequence."""
    return (f"ikick_q qn qp pulse(0 {amplitude} {t0:.4g} 10p 10p 20p 1)\n"
            f"ikick_i in ip pulse(0 {amplitude} {t0 + 34e-12:.4g} 10p 10p 20p 1)")


def cases():
    return {
        # osc_en ramps with iref already running, as the sequencer releases pd first, and nothing else
        # breaks the symmetry
        "unseeded": dict(tstop=30e-9, osc_en="pwl(0 0 2n {vcc})", windows=[(20e-9, 30e-9)]),
        # tails come on with boost at 1 ns on top of a small wrong-mode seed
        "boost_seed": dict(tstop=30e-9, osc_en="pwl(0 0 1n 0 1.1n {vcc})",
                           boost="pwl(0 0 1n 0 1.1n {vcc} 15n {vcc} 15.1n 0)",
                           kick=wrong_seed(1.0e-9, "0.1m"), windows=[(20e-9, 30e-9)]),
        # firmly in the wrong mode, then osc_en low for 4 ns and high with boost for 20 ns
        "restart": dict(tstop=45e-9, osc_en="pwl(0 {vcc} 10n {vcc} 10.1n 0 14n 0 14.1n {vcc})",
                        boost="pwl(0 0 14n 0 14.1n {vcc} 34n {vcc} 34.1n 0)",
                        kick=wrong_seed(0.2e-9, "3m"), windows=[(4e-9, 10e-9), (37e-9, 45e-9)]),
    }


def run_case(corner, band, name, case):
    windows = case.pop("windows")
    tstop = case.pop("tstop")
    data = oscdeck.run(oscdeck.deck(corner, band, "dc 0.6", tstop, **case),
                       f"start_{corner}_b{band:02d}_{name}", 4)
    t, i, q = data[:, 0], data[:, 1] - data[:, 2], data[:, 3] - data[:, 4]
    rows = []
    for start, stop in windows:
        keep = (t > start) & (t < stop)
        amplitude = float(abs(i[keep]).max())
        try:
            phase = measure.quadrature_phase_deg(t[keep], i[keep], q[keep])
            frequency = measure.frequency(t[keep], i[keep])
        except ValueError:
            phase, frequency = float("nan"), float("nan")
        rows.append((stop, phase, frequency, amplitude))
    return name, rows


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--band", type=int, default=15)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    with ThreadPoolExecutor(args.jobs) as pool:
        jobs = [pool.submit(run_case, args.corner, args.band, name, case) for name, case in cases().items()]
        results = [job.result() for job in jobs]
    for name, rows in results:
        for stop, phase, frequency, amplitude in rows:
            tag = f"{name}_{stop * 1e9:.0f}ns"
            sign = "right" if abs(phase - 90) < 45 else "wrong" if abs(phase + 90) < 45 else "none"
            print(f"quadrature_phase_deg_{tag} = {phase:.1f}")
            print(f"sign_{tag} = {sign}")
            print(f"f_ghz_{tag} = {frequency / 1e9:.4f}")
            print(f"amplitude_v_{tag} = {amplitude:.3f}")


if __name__ == "__main__":
    main()
