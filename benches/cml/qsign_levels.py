#!/usr/bin/env python3
import os
import sys

import numpy as np

import cmlbench

FREQUENCY = 8e9
AMPLITUDE = 0.4  # smallest tank swing, V peak on each side
SETTLE = 4e-9
STOP = 6e-9
CASES = (("lag", -90.0), ("lead", 90.0))
STDCELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")

DECK = """qsign levels
{preamble}

* TANKS AND SOURCES
Vip sip 0 sin({{vcc}} {amplitude} {frequency} 0 0 0)
Vin sin 0 sin({{vcc}} {minus} {frequency} 0 0 0)
Vqp sqp 0 sin({{vcc}} {amplitude} {frequency} 0 0 {phase})
Vqn sqn 0 sin({{vcc}} {minus} {frequency} 0 0 {phase})
Rip sip ip 5
Rin sin in 5
Rqp sqp qp 5
Rqn sqn qn 5

* BUFFERS, WITH THE FIRST DIVIDER ON I
XbufI ip in di_p di_n vbn vcc 0 divbuf
XbufQ qp qn dq_p dq_n vbn vcc 0 divbuf
Xdiv1 di_p di_n d4_p d4_n vbn vcc 0 cmldiv
Cwip di_p 0 10f
Cwin di_n 0 10f
Cwqp dq_p 0 10f
Cwqn dq_n 0 10f

* QSIGN AND THE SYNCHRONISER FLOP
Vsign vcc vccsign 0
Vsignd vdd vddsign 0
Xsign di_p di_n dq_p dq_n q vbn vccsign vddsign 0 qsign
Cwq q 0 5f
Xsync sync sync_n 0 q vdd vdd 0 sg13g2_dfrbp_1

.control
tran {step} {stop} 0 {step}
meas tran ivcc avg i(Vsign) from={settle} to={stop}
meas tran ivdd avg i(Vsignd) from={settle} to={stop}
linearize q
wrdata @DIR@/q.txt q
.endc
.end
"""


def figures(corner, phase):
    deck = DECK.format(preamble=cmlbench.preamble(corner, "divbuf", "cmldiv", "qsign", library=STDCELLS),
                       amplitude=AMPLITUDE, minus=-AMPLITUDE, frequency=FREQUENCY, phase=phase,
                       step=1 / FREQUENCY / 50, stop=STOP, settle=SETTLE)
    tables, log = cmlbench.run(deck, {"q.txt": 1})
    table = tables["q.txt"]
    q = table[table[:, 0] > SETTLE, 1]
    return {
        "q_v": float(np.mean(q)),
        "q_ripple_v": float(np.max(q) - np.min(q)),
        "ivcc_ma": cmlbench.value(log, "ivcc") * 1e3,
        "ivdd_ma": cmlbench.value(log, "ivdd") * 1e3,
    }


def main():
    for corner in sys.argv[1:] or cmlbench.CORNERS:
        for case, phase in CASES:
            for name, number in figures(corner, phase).items():
                print(f"qsign_{name}_{case}_{corner} = {number:.4g}")


if __name__ == "__main__":
    main()
