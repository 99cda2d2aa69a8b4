#!/usr/bin/env python3
import sys

import numpy as np

import cmlbench

FREQUENCIES = (7.2e9, 8.0e9, 8.8e9)
AMPLITUDE = 0.4  # smallest tank swing, V peak on each side
SETTLE = 4e-9
STOP = 14e-9

DECK = """divider chain
{preamble}

{tank}
* CHAIN, WITH THE QSIGN CLOCK ON DIVBUF
Vbuf vcc vccbuf 0
Vdiv1 vcc vccdiv1 0
Vdiv2 vcc vccdiv2 0
Vls vcc vccls 0
Vlsd vdd vddls 0
Xbuf ip in di_p di_n vbn vccbuf 0 divbuf
Cwbufp di_p 0 10f
Cwbufn di_n 0 10f
Xsign di_p di_n vcc vcc sign vbn vcc vdd 0 qsign
Xdiv1 di_p di_n d4_p d4_n vbn vccdiv1 0 cmldiv
Xdiv2 d4_p d4_n d2_p d2_n vbn vccdiv2 0 cmldiv
Xls d2_p d2_n d1 vbn vccls vddls 0 cmldiv_ls
Cwd1 d1 0 5f
Xtspc d1 div vdd 0 tspc_div4

.control
tran {step} {stop} 0 {step}
meas tran ibuf avg i(Vbuf) from={settle} to={stop}
meas tran idiv1 avg i(Vdiv1) from={settle} to={stop}
meas tran idiv2 avg i(Vdiv2) from={settle} to={stop}
meas tran ilsvcc avg i(Vls) from={settle} to={stop}
meas tran ilsvdd avg i(Vlsd) from={settle} to={stop}
let d4 = v(d4_p) - v(d4_n)
let d2 = v(d2_p) - v(d2_n)
linearize d4 d2 d1
wrdata @DIR@/chain.txt d4 d2 d1
.endc
.end
"""


def figures(corner, frequency, amplitude=AMPLITUDE):
    step = 1 / frequency / 50
    deck = DECK.format(preamble=cmlbench.preamble(corner, "divbuf", "cmldiv", "cmldiv_ls", "qsign", "tspc_div4"),
                       tank=cmlbench.tank(amplitude, frequency), step=step, stop=STOP, settle=SETTLE)
    tables, log = cmlbench.run(deck, {"chain.txt": 3})
    table = tables["chain.txt"]
    settled = table[:, 0] > SETTLE
    t = table[settled, 0]
    vdd = float(cmlbench.corners.corner(corner)["vdd"])
    result = {}
    for name, column, level in (("d4", 1, 0.0), ("d2", 2, 0.0), ("d1", 3, vdd / 2)):
        try:
            measured = cmlbench.measure.frequency(t, table[settled, column], level)
        except ValueError:
            measured = 0.0
        result[f"{name}_freq_ghz"] = measured / 1e9
        result[f"{name}_ratio"] = frequency / measured if measured else 0.0
    d1 = table[settled, 3]
    try:
        rise, fall = cmlbench.edge_times(t, d1, 0.0, vdd)
        high = d1 > vdd / 2
        duty = float(np.mean(high))
    except ValueError:
        rise = fall = duty = 0.0
    result["d1_rise_20_80_ps"] = rise * 1e12
    result["d1_fall_20_80_ps"] = fall * 1e12
    result["d1_duty"] = duty
    result["d1_high_v"] = float(np.max(d1))
    result["d1_low_v"] = float(np.min(d1))
    for name in ("ibuf", "idiv1", "idiv2", "ilsvcc", "ilsvdd"):
        result[f"{name}_ma"] = cmlbench.value(log, name) * 1e3
    return result


def main():
    for corner in sys.argv[1:] or cmlbench.CORNERS:
        for frequency in FREQUENCIES:
            tag = f"{corner}_{frequency / 1e9:.1f}ghz".replace(".", "p")
            for name, number in figures(corner, frequency).items():
                print(f"chain_{name}_{tag} = {number:.5g}")

        # A dead oscillator must leave d1 still, so that the band search reads it as too slow.
        quiet = figures(corner, FREQUENCIES[1], 0.0)
        for name in ("d4_freq_ghz", "d2_freq_ghz", "d1_freq_ghz"):
            print(f"chain_{name}_{corner}_noinput = {quiet[name]:.5g}")


if __name__ == "__main__":
    main()
