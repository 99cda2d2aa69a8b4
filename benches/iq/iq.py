#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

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


def analyse_band(setup, band):
    t, waves = oscdeck.read_run(setup.folder / f"band{band:02d}.txt", VECTORS, TSTOP)
    settled_t, settled = oscdeck.window(t, waves, SETTLE)
    sign, phase = oscdeck.mode_sign(settled_t, settled)
    last_t, last = oscdeck.window(t, waves, t[-1] - WINDOW)
    i = last["outi_p"] - last["outi_n"]
    q = last["outq_p"] - last["outq_n"]
    errors = {edge: measure.iq_error_deg(last_t, i, q, edge) for edge in EDGES}
    return sign, phase, errors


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

    errors = []
    ok = True
    for band in BANDS:
        try:
            sign, phase, band_errors = analyse_band(setup, band)
        except (BenchError, ValueError) as problem:
            print(f"band {band}: {problem}", file=sys.stderr)
            ok = False
            continue
        if sign != 1:
            print(f"band {band} runs in the wrong mode ({phase:.1f} deg at the tanks)", file=sys.stderr)
            ok = False
        for edge in EDGES:
            emit(f"iq_error_{edge}_deg_b{band}", band_errors[edge])
            errors.append(band_errors[edge])
    if ok:
        emit("phase_error_deg", abs(measure.worst(errors)))
    emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
