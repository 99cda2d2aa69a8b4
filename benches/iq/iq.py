#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path
from typing import NamedTuple

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit, measure  # noqa: E402

BANDS = [15, 8, 0]
V_MID = 0.60
# The error follows the tail bias node and settles over about 4 ns. The last 2 ns of a 6.5 ns run read
# within 0.03 deg of 7 to 12 ns in every mismatch sample, while self-heating still drifts it by 0.001 deg/ns.
TSTOP = 6.5e-9
WINDOW = 2e-9
SETTLE = 2.5e-9
OUTPUTS = ["outi_p", "outi_n", "outq_p", "outq_n"]
# The converter's track-and-hold may sample on either edge of the differential clock, so both are judged.
EDGES = ["rise", "fall"]
VECTORS = oscdeck.TANK_NODES + OUTPUTS


# The runs take oscdeck's pinned start, on Sparse because KLU refuses an .ic on a net that only rppd terminals
# touch.
def pinned_deck(setup, band, name):
    text = oscdeck.oscillator_deck(setup, band, V_MID, TSTOP, f"{name}.txt", VECTORS)
    cool = oscdeck.cool_netlist(setup.folder, setup.netlist)
    operating = oscdeck.operating_deck(text, setup.netlist, cool)
    state = oscdeck.operating_state(setup.folder, f"{name}_state", operating, "vctrl")
    control = text.index(".control")
    return text[:control] + "* INITIAL STATE\n" + oscdeck.pins(state) + "\n\n" + text[control:]


class Band(NamedTuple):
    sign: int
    phase: float
    errors: dict
    start: float
    stop: float


def analyse_band(folder, band):
    t, waves = oscdeck.read_run(Path(folder) / f"band{band:02d}.txt", VECTORS, TSTOP)
    settled_t, settled = oscdeck.window(t, waves, SETTLE)
    sign, phase = oscdeck.mode_sign(settled_t, settled)
    last_t, last = oscdeck.window(t, waves, t[-1] - WINDOW)
    i = last["outi_p"] - last["outi_n"]
    q = last["outq_p"] - last["outq_n"]
    errors = {edge: measure.iq_error_deg(last_t, i, q, edge) for edge in EDGES}
    return Band(sign, phase, errors, float(last_t[0]), float(t[-1]))


# JUDGEMENT

def judged_figures(bands):
    """The figures to print, by name, from the analyses of every band in BANDS."""
    if sorted(bands) != sorted(BANDS):
        raise BenchError(f"bands {sorted(bands)} analysed, {sorted(BANDS)} are judged")

    figures = {}
    for band in BANDS:
        found = bands[band]
        if found.sign != 1:
            raise BenchError(f"band {band} runs in the wrong mode ({found.phase:.1f} deg at the tanks)")
        if found.stop < 0.999 * TSTOP:
            raise BenchError(f"band {band} stops at {found.stop:.4g} s of {TSTOP:.4g} s")

        # A sample step of slack lets the window open on the first sample at or after stop - WINDOW
        opened = found.start - (found.stop - WINDOW)
        if not 0 <= opened <= 0.01 * WINDOW:
            raise BenchError(f"band {band} is read from {found.start:.4g} s, not the last {WINDOW:.4g} s "
                             f"before {found.stop:.4g} s")
        if list(found.errors) != EDGES:
            raise BenchError(f"band {band} holds edges {list(found.errors)}, not {EDGES}")
        for edge in EDGES:
            if not math.isfinite(found.errors[edge]):
                raise BenchError(f"band {band} has no {edge} error")
            figures[f"iq_error_{edge}_deg_b{band}"] = found.errors[edge]

    figures["phase_error_deg"] = abs(measure.worst(list(figures.values())))
    return figures


def main():
    netlists.yield_to_closed_loop()

    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    arguments = parser.parse_args()

    setup = oscdeck.Setup("iq")
    try:
        decks = [(f"band{band:02d}", pinned_deck(setup, band, f"band{band:02d}")) for band in BANDS]
        oscdeck.run_decks(setup.folder, decks, arguments.jobs)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    bands = {}
    for band in BANDS:
        try:
            bands[band] = analyse_band(setup.folder, band)
        except (BenchError, ValueError) as problem:
            print(f"band {band}: {problem}", file=sys.stderr)

    try:
        figures = judged_figures(bands)
    except BenchError as error:
        print(error, file=sys.stderr)
        emit("cpu_min", netlists.cpu_minutes(), 3)
        return 1
    for name, value in figures.items():
        emit(name, value)
    emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
