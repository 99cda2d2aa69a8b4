#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "iq"))

import iq  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit  # noqa: E402

BAND = 7
SUPPLIES = ("vcc", "vdd")
# The cores' collector current comes in through the coils' centre taps.
GROUPS = {"xcoil_i": "oscillator", "xcoil_q": "oscillator", "xqvco": "oscillator", "xbank_i": "banks",
          "xbank_q": "banks", "xbanksupply": "banks", "xdivbuf_i": "divbufs", "xdivbuf_q": "divbufs",
          "xoutbuf_i": "outbufs", "xoutbuf_q": "outbufs", "xqsign": "qsign", "xcmldiv": "cmldiv", "xiref": "iref",
          "xpump_in": "iref"}


# PER-BLOCK SUPPLIES
# Each cell of the oscillator deck takes its supplies through a zero-volt source of its own, so that the mean
# current of each source over the settled part of the run is that block's draw.
def split_supplies(text):
    lines = text.split("\n")
    cells = lines.index("* CELLS")
    sources = []
    for number in range(cells + 1, len(lines)):
        words = lines[number].split()
        if not words:
            break
        name = words[0]
        for supply in SUPPLIES:
            if supply in words[1:]:
                words = [f"{supply}_{name}" if index and word == supply else word for index, word in enumerate(words)]
                sources.append((f"vi{supply}_{name}", supply, name))
        lines[number] = " ".join(words)
    added = [f"{source} {supply} {supply}_{name} 0" for source, supply, name in sources]
    lines[cells + 1:cells + 1] = added
    return "\n".join(lines), sources


def deck(setup):
    text = iq.pinned_deck(setup, BAND, "power_state")
    text, sources = split_supplies(text)
    text = re.sub(r"(?m)^\.save .*$", ".save " + " ".join(f"i({source})" for source, _, _ in sources), text)
    control = text.index(".control")
    start, stop = iq.TSTOP - iq.WINDOW, iq.TSTOP
    measures = [f"meas tran {source} avg i({source}) from={start:.4g} to={stop:.4g}" for source, _, _ in sources]
    text = text[:control] + "\n".join([".control", f"tran {oscdeck.MAX_STEP} {iq.TSTOP:.4g} 0 {oscdeck.MAX_STEP}",
                                       *measures, ".endc", ".end", ""])
    return text, sources


def main():
    netlists.yield_to_closed_loop()
    setup = oscdeck.Setup("power")
    vdd, vcc = netlists.supplies()
    volts = {"vcc": vcc, "vdd": vdd}
    try:
        text, sources = deck(setup)
        log = oscdeck.run_decks(setup.folder, [("power", text)], 1)["power"]
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    currents = {name.lower(): float(value) for name, value in re.findall(r"(?m)^(vi\w+)\s*=\s*(\S+)", log)}
    blocks = {}
    for source, supply, name in sources:
        if source.lower() not in currents:
            print(f"no mean current for {source}", file=sys.stderr)
            return 1
        blocks[name] = blocks.get(name, 0.0) + volts[supply] * currents[source.lower()]
    groups = {}
    for name, power in blocks.items():
        group = GROUPS.get(name, name)
        groups[group] = groups.get(group, 0.0) + power
    for group, power in groups.items():
        emit(f"power_mw_{group}", power * 1e3)
    emit("power_mw_oscillator_deck", sum(blocks.values()) * 1e3)
    emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
