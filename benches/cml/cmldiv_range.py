#!/usr/bin/env python3
import sys

import numpy as np

import cmlbench

FREQUENCIES = (1e9, 2e9, 3e9, 4e9, 6e9, 8e9, 10e9, 12e9, 14e9, 16e9, 18e9, 20e9, 22e9, 24e9, 26e9, 28e9, 30e9)
SWING = 0.3      # single-ended peak-to-peak, the CML standard
PERIODS = 40

DECK = """cmldiv range
{preamble}

* CML SOURCE, HIGH AT VCC AND LOW 0.3 V BELOW
Vinp sp 0 sin({{vcc-{half}}} {half} {frequency})
Vinn sn 0 sin({{vcc-{half}}} {minus} {frequency})
Rinp sp inp 150
Rinn sn inn 150

Xdiv inp inn outp outn vbn vcc 0 cmldiv
Xnext outp outn nextp nextn vbn vcc 0 cmldiv

.control
tran {step} {stop} 0 {step}
let out = v(outp) - v(outn)
linearize out
wrdata @DIR@/out.txt out
.endc
.end
"""


def divides(corner, frequency):
    period = 1 / frequency
    stop = PERIODS * period
    deck = DECK.format(preamble=cmlbench.preamble(corner, "cmldiv"), half=SWING / 2,
                       minus=-SWING / 2, frequency=frequency, step=period / 50, stop=stop)
    tables, _ = cmlbench.run(deck, {"out.txt": 1})
    table = tables["out.txt"]
    settled = table[:, 0] > stop / 2
    t, out = table[settled, 0], table[settled, 1]
    if np.max(out) - np.min(out) < 0.3:
        return False
    try:
        measured = cmlbench.measure.frequency(t, out)
    except ValueError:
        return False
    return abs(measured * 2 / frequency - 1) < 0.01


def main():
    for corner in sys.argv[1:] or cmlbench.CORNERS:
        start = FREQUENCIES.index(8e9)
        low = high = 0.0
        for frequency in FREQUENCIES[start:]:
            if not divides(corner, frequency):
                break
            high = frequency
        for frequency in reversed(FREQUENCIES[:start + 1]):
            if not divides(corner, frequency):
                break
            low = frequency
        print(f"cmldiv_fin_min_ghz_{corner} = {low / 1e9:.3g}")
        print(f"cmldiv_fin_max_ghz_{corner} = {high / 1e9:.3g}")


if __name__ == "__main__":
    main()
