#!/usr/bin/env python3
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from herqua import model  # noqa: E402

LEFT_OUT = "Not in it: noise that moves the tank's capacitance, supply noise, the reference above its floor"


def made_on(run):
    """The commits that a table's run label names."""
    found = list(dict.fromkeys(match[1] for match in re.finditer(r"commit (\w+( with local changes)?)", run)))
    if not found:
        return run
    return ("commit " if len(found) == 1 else "commits ") + " and ".join(found)


def frequency_text(hertz):
    for scale, unit in ((1e6, "MHz"), (1e3, "kHz")):
        if hertz >= scale:
            return f"{hertz / scale:.3g} {unit}"
    return f"{hertz:.2g} Hz"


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
        if name == "flicker":
            label = (f"flicker through the ISF mean, {result.by_source_s[name] * 1e15:.2g} fs, "
                     f"corner {frequency_text(result.flicker_corner_hz)}")
        axes.semilogx(result.offset_hz, 10 * np.log10(np.maximum(density, 1e-300) / 2), label=label)
    total = sum(result.spectra.values())
    axes.semilogx(result.offset_hz, 10 * np.log10(total / 2), "k", linewidth=2,
                  label=f"total, {result.total_s * 1e15:.0f} fs rms")

    # FLICKER BOUND
    # The density keeps no sign of the noise's transfer over the cycle, so the same slow noise is also drawn
    # carried through |h|, the most that any sign could give.
    bound = model.jitter(parameters, flicker="aligned")
    axes.semilogx(result.offset_hz, 10 * np.log10(np.maximum(bound.spectra["flicker"], 1e-300) / 2), ":", color="grey",
                  label=f"flicker through |ISF|, {bound.by_source_s['flicker'] * 1e15:.0f} fs, corner "
                        f"{frequency_text(bound.flicker_corner_hz)}, total {bound.total_s * 1e15:.0f} fs")
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_ylim(-170, -70)
    axes.grid(True, which="both", alpha=0.4)
    axes.legend(fontsize=8)
    axes.set_title(f"Phase noise by source at {parameters.corner}, band {result.band}, model estimate from "
                   f"{Path(arguments.parameters).name} ({made_on(parameters.run)})\n{LEFT_OUT}", fontsize=7.5)
    figure.tight_layout()
    figure.savefig(arguments.out, dpi=80)


if __name__ == "__main__":
    main()
