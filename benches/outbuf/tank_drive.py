#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

sys.path.insert(0, str(Path(__file__).resolve().parent))

import outbuf  # noqa: E402
from outbuf import BenchError, emit, measure  # noqa: E402

SPAN = 4.5e-9  # last part of the oscillator run replayed
STEP = 0.5e-12  # replay grid
RAMP = 1e-9
TANKS = ["ip", "in", "qp", "qn"]


# REPLAYED TANKS
# Each case drives the two buffers with ideal sources that replay tank voltages of an oscillator run (iq or osc
# bench, wrdata of ip, in, qp, qn first). The oscillator samples at its own time points, so the waves are resampled
# on a fine grid by a cubic spline before they become PWL sources.

def read_tanks(path):
    table = measure.read_table(path, 8)
    t = table[:, 0]
    keep = t >= t[-1] - SPAN
    waves = {node: table[keep, column + 1] for column, node in enumerate(TANKS)}
    return t[keep] - t[keep][0], waves


def period_of(t, waves):
    edges = measure.fine_crossings(t, waves["ip"] - waves["in"], 0.0, "rise")
    return float(np.mean(np.diff(edges)))


def cases(t, waves, period):
    """Tank waves for each case on one grid, by node."""
    quarter = period / 4
    grid = np.arange(quarter, t[-1] - quarter, STEP)
    spline = {node: CubicSpline(t, wave) for node, wave in waves.items()}
    common_i = np.mean(waves["ip"] + waves["in"]) / 2
    common_q = np.mean(waves["qp"] + waves["qn"]) / 2
    differential_i = spline["ip"](grid) - spline["in"](grid)
    differential_q = spline["qp"](grid) - spline["qn"](grid)
    found = {
        "recorded": {node: spline[node](grid) for node in TANKS},
        # I's own waves, a quarter period later, on the Q buffer
        "i_on_both": {"ip": spline["ip"](grid), "in": spline["in"](grid),
                      "qp": spline["ip"](grid - quarter), "qn": spline["in"](grid - quarter)},
        # Q's own waves, a quarter period earlier, on the I buffer
        "q_on_both": {"ip": spline["qp"](grid + quarter), "in": spline["qn"](grid + quarter),
                      "qp": spline["qp"](grid), "qn": spline["qn"](grid)},
        # the recorded differential waves about a steady common mode
        "differential": {"ip": common_i + differential_i / 2, "in": common_i - differential_i / 2,
                         "qp": common_q + differential_q / 2, "qn": common_q - differential_q / 2},
    }
    return grid - grid[0], {name: ramped(grid - grid[0], case) for name, case in found.items()}


# Each replay starts from the tanks' mean and ramps its swing in. Started at full swing, the operating point caught I
# and Q at different phases, and the pair's self-heating still held the difference 2 ns later (0.05 deg of I/Q
# error of opposite sign on the two edges, with I's own waves on both buffers).
def ramped(t, case):
    envelope = np.where(t < RAMP, (1 - np.cos(np.pi * np.minimum(t, RAMP) / RAMP)) / 2, 1.0)
    return {node: np.mean(wave) + (wave - np.mean(wave)) * envelope for node, wave in case.items()}


def deck(corner, cell, devices, grid, waves, data):
    text, vectors = outbuf.transient_deck(corner, None, cell, devices, data=data)
    lines = []
    skip = False
    for line in text.split("\n"):
        if line in ("* I TANK", "* Q TANK"):
            skip = True
        elif skip and not line:
            skip = False
            continue
        if not skip:
            lines.append(line)
    sources = ["* REPLAYED TANKS"]
    for node in TANKS:
        points = [f"{time:.6e} {value:.9f}" for time, value in zip(grid, waves[node])]
        rows = ["+ " + " ".join(points[start:start + 40]) for start in range(0, len(points), 40)]
        sources += [f"vreplay_{node} {node} 0 pwl("] + rows + ["+ )", f"vin_{node} {node} {node}b 0"]
    options = lines.index(".options method=trap")
    lines = lines[:options] + sources + [""] + lines[options:]
    stop = f"{grid[-1]:.6g}"
    text = "\n".join(lines).replace(f"tran {outbuf.MAX_STEP} {outbuf.TSTOP}", f"tran {outbuf.MAX_STEP} {stop}")
    return text, vectors, float(grid[-1])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("tanks", type=Path, help="wrdata of an oscillator run, ip in qp qn and four more columns")
    parser.add_argument("--cell", type=Path, default=outbuf.ROOT / "cells" / "outbuf.sp")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--label", default="tank_drive")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    arguments = parser.parse_args()

    cell = arguments.cell.resolve()
    base = outbuf.RUNS / arguments.label
    try:
        subckts = outbuf.read_cell(cell)
        subckts.update(outbuf.oscdeck.read_subckts(outbuf.ROOT / "cells" / "iref.sp"))
        devices = outbuf.hbts(subckts)
        t, waves = read_tanks(arguments.tanks)
        period = period_of(t, waves)
        grid, found = cases(t, waves, period)
        decks = {}
        for name, case in found.items():
            text, vectors, stop = deck(arguments.corner, cell, devices, grid, case, f"{name}.txt")
            decks[name] = text
        base.mkdir(parents=True, exist_ok=True)
        outbuf.clear_data(base, decks)
        outbuf.oscdeck.run_decks(base, list(decks.items()), arguments.jobs)
        emit("frequency_ghz", 1e-9 / period)
        for name in found:
            time, wave = outbuf.read_wave(base / f"{name}.txt", vectors, stop)
            for label, (i, q) in {"tank": (("v(ip)", "v(in)"), ("v(qp)", "v(qn)")),
                                  "out": (("v(outi_p)", "v(outi_n)"), ("v(outq_p)", "v(outq_n)"))}.items():
                skews = outbuf.edge_skews(time, wave[i[0]] - wave[i[1]], wave[q[0]] - wave[q[1]], 1 / period)
                for edge, skew in skews.items():
                    emit(f"{name}_{label}_{edge}_deg", outbuf.degrees(skew, 1 / period))
    except (BenchError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
