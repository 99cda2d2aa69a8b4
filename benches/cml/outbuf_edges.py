#!/usr/bin/env python3
import sys

import numpy as np

import cmlbench

FREQUENCY = 8e9
AMPLITUDE = 0.4  # smallest tank swing, V peak on each side
LOAD = 60e-15
WIRE = 10e-15    # about 100 um to the sampler

DECK = """outbuf edges
{preamble}

{tank}Vsense vcc vccbuf 0

* OUTBUF AND SAMPLER
Xout ip in outp outn vbn vccbuf 0 outbuf
Cloadp outp 0 {load}
Cloadn outn 0 {load}

.control
tran 0.2p 4n 0 0.2p
meas tran isupply avg i(Vsense) from=2n to=4n
linearize outp outn
wrdata @DIR@/out.txt outp outn
.endc
.end
"""


def figures(corner):
    deck = DECK.format(preamble=cmlbench.preamble(corner, "outbuf"), tank=cmlbench.tank(AMPLITUDE, FREQUENCY),
                       load=LOAD + WIRE)
    tables, log = cmlbench.run(deck, {"out.txt": 2})
    table = tables["out.txt"]
    settled = table[:, 0] > 2e-9
    t, outp, outn = table[settled, 0], table[settled, 1], table[settled, 2]
    low, high = float(np.min(outp)), float(np.max(outp))
    rise, fall = cmlbench.edge_times(t, outp, low, high)
    return {
        "rise_20_80_ps": rise * 1e12,
        "fall_20_80_ps": fall * 1e12,
        "swing_se_v": high - low,
        "swing_diff_pp_v": float(np.max(outp - outn) - np.min(outp - outn)),
        "supply_ma": cmlbench.value(log, "isupply") * 1e3,
    }


def main():
    for corner in sys.argv[1:] or cmlbench.CORNERS:
        for name, number in figures(corner).items():
            print(f"outbuf_{name}_{corner} = {number:.4g}")


if __name__ == "__main__":
    main()
