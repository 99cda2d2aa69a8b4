#!/usr/bin/env python3
"""Tuning curves of every band from the band runs that osc.py leaves in its run folder."""

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import osc  # noqa: E402


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder", help="run folder of osc.py")
    parser.add_argument("--out", default="doc/tuning_curves.png")
    parser.add_argument("--label", default="tt, schematic")
    options = parser.parse_args()
    folder = Path(options.folder)

    figure, axes = plt.subplots(figsize=(6.4, 4.8))
    for band in range(16):
        _, curve = osc.read_curve(folder, band)
        axes.plot(curve.vctrl, curve.frequency / 1e9, linewidth=1)
        axes.annotate(str(band), (osc.V_HIGH, curve.at(osc.V_HIGH) / 1e9), fontsize=6,
                      xytext=(2, 0), textcoords="offset points", va="center")
    axes.axhspan(7.8, 8.2, color="0.9", zorder=0)
    axes.set_xlabel("vctrl (V)")
    axes.set_ylabel("frequency (GHz)")
    axes.set_title(f"Oscillator bands 0 to 15, {options.label}\nbenches/osc/osc.py", fontsize=9)
    axes.grid(True)
    figure.tight_layout()
    figure.savefig(options.out, dpi=80)


if __name__ == "__main__":
    main()
