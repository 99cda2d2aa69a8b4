#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from herqua import model  # noqa: E402

FLICKER_CORNER_HZ = 10e6


def made_on(run):
    """The commit that a table's run label names."""
    found = re.search(r"commit \w+( with local changes)?", run)
    return found[0] if found else run


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("parameters", help="parameters JSON with oscillator_noise and pump_noise")
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parameters = model.LoopParameters.load(arguments.parameters)
    result = model.jitter(parameters)
    figure, axes = plt.subplots(figsize=(6.4, 4.4))
    for name, density in result.spectra.items():
        label = f"{name}, {result.by_source_s[name] * 1e15:.0f} fs"
        axes.semilogx(result.offset_hz, 10 * np.log10(density / 2), label=label)
    total = sum(result.spectra.values())
    axes.semilogx(result.offset_hz, 10 * np.log10(total / 2), "k", linewidth=2,
                  label=f"total, {result.total_s * 1e15:.0f} fs rms")

    # FLICKER BOUND
    # The oscillator's share holds white device noise only. Its flicker part is not measured, so it is drawn
    # with a 1/f^3 corner put high on purpose, to show how little of it passes the loop.
    oscillator = result.spectra["oscillator"]
    flicker = oscillator * (1 + FLICKER_CORNER_HZ / result.offset_hz)
    bounded = model.integrated_jitter(result.offset_hz, total - oscillator + flicker, result.f0_hz)
    axes.semilogx(result.offset_hz, 10 * np.log10(flicker / 2), ":", color="grey",
                  label=f"oscillator with a {FLICKER_CORNER_HZ / 1e6:.0f} MHz flicker corner (not measured), "
                        f"total {bounded * 1e15:.0f} fs")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"Phase noise by source at {parameters.corner}, band {result.band}, model estimate\n"
                   f"benches/model/plot_noise.py from {Path(arguments.parameters).name} ({made_on(parameters.run)})",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
