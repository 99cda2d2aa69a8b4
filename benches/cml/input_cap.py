#!/usr/bin/env python3
import math
import sys

import numpy as np

import cmlbench

FREQUENCY = 8e9
AMPLITUDES = (0.4, 0.9)  # tank swing, V peak on each side
SETTLE = 2e-9
STOP = 4e-9

SMALL = """input capacitance
{preamble}

* EACH BUFFER ON ITS OWN TANK NODES
Vdivp divp 0 dc {{vcc}} ac 1
Vdivn divn 0 dc {{vcc}}
Voutp outp 0 dc {{vcc}} ac 1
Voutn outn 0 dc {{vcc}}
{load}

.control
ac lin 1 {frequency} {frequency}
let gdiv = real(i(Vdivp))
let bdiv = imag(i(Vdivp))
let gout = real(i(Voutp))
let bout = imag(i(Voutp))
print gdiv bdiv gout bout
.endc
.end
"""

LARGE = """input capacitance at full swing
{preamble}

* EACH BUFFER ON ITS OWN TANK NODES
Vdivp divp 0 sin({{vcc}} {amplitude} {frequency})
Vdivn divn 0 sin({{vcc}} {minus} {frequency})
Voutp outp 0 sin({{vcc}} {amplitude} {frequency})
Voutn outn 0 sin({{vcc}} {minus} {frequency})
{load}

.control
tran {step} {stop} 0 {step}
let idiv = -i(Vdivp)
let iout = -i(Voutp)
linearize idiv iout
wrdata @DIR@/current.txt idiv iout
.endc
.end
"""

LOAD = """Xdiv divp divn di_p di_n vbn vcc 0 divbuf
Xout outp outn outi_p outi_n vbn vcc 0 outbuf
Cdi_p di_p 0 20f
Cdi_n di_n 0 20f
Couti_p outi_p 0 70f
Couti_n outi_n 0 70f"""


def pieces(corner):
    return dict(preamble=cmlbench.preamble(corner, "divbuf", "outbuf"), frequency=FREQUENCY, load=LOAD)


def small_signal(corner):
    _, log = cmlbench.run(SMALL.format(**pieces(corner)), {})
    omega = 2 * math.pi * FREQUENCY
    result = {}
    for cell, key in (("divbuf", "div"), ("outbuf", "out")):
        # The source current flows out of its positive node, so the buffer draws -i.
        susceptance = -cmlbench.value(log, f"b{key}")
        result[f"{cell}_cin_small_ff"] = susceptance / omega * 1e15
    return result


def large_signal(corner, amplitude):
    deck = LARGE.format(amplitude=amplitude, minus=-amplitude, step=1 / FREQUENCY / 100, stop=STOP,
                        **pieces(corner))
    tables, _ = cmlbench.run(deck, {"current.txt": 2})
    table = tables["current.txt"]
    period = 1 / FREQUENCY
    periods = int((STOP - SETTLE) / period)
    keep = table[:, 0] >= STOP - periods * period
    t = table[keep, 0]
    phase = 2 * math.pi * FREQUENCY * t
    result = {}
    for cell, column in (("divbuf", 1), ("outbuf", 2)):
        current = table[keep, column]
        # Fundamental in phase with d(sin)/dt, against a drive of amplitude * sin.
        quadrature = 2 * np.trapezoid(current * np.cos(phase), t) / (t[-1] - t[0])
        result[f"{cell}_cin_{amplitude:g}v_ff".replace(".", "p")] = (
            quadrature / (amplitude * 2 * math.pi * FREQUENCY) * 1e15)
    return result


def main():
    for corner in sys.argv[1:] or cmlbench.CORNERS:
        figures = small_signal(corner)
        for amplitude in AMPLITUDES:
            figures.update(large_signal(corner, amplitude))
        for name, number in figures.items():
            print(f"{name}_{corner} = {number:.4g}")


if __name__ == "__main__":
    main()
