#!/usr/bin/env python3
import sys

import numpy as np

from cmos_deck import CORNERS, crossings, emit, includes, run, vdd_of

EDGE = 40e-12     # cmldiv_ls output edge
SOURCE_OHMS = 200


def deck(freq, start=None):
    period = 1 / freq
    stop = 80 * period
    body = includes("tspc_div4", "tspc_div2", "pfd")
    body += f"""
vsup vdd 0 {{vdd}}
vdut vdd_dut 0 {{vdd}}

* INPUT
vin src 0 pulse(0 {{vdd}} {period / 4} {EDGE} {EDGE} {period / 2 - EDGE} {period})
rin src d1 {SOURCE_OHMS}

* DEVICE
xdut d1 div vdd_dut 0 tspc_div4

* LOADS
cwire div 0 10f
xhalf div fb_half vdd 0 tspc_div2
cfb fb_half 0 20f
vref ref_src 0 pulse(0 {{vdd}} 1n 50p 50p 1.95n 4n)
rref ref_src ref 200
xpfd ref div 0 up upb dn dnb phase_ok vdd 0 pfd
cup up 0 10f
cupb upb 0 10f
cdn dn 0 10f
cdnb dnb 0 10f
cok phase_ok 0 5f
"""
    if start is not None:
        a, b = start
        body += f".ic v(xdut.a)={a} v(xdut.b)={b}\n"
    body += f".options method=trap\n.tran {period / 50} {stop}\n"
    return body, stop


def main():
    for name in CORNERS:
        vdd = vdd_of(name)
        for freq in (0.9e9, 1.0e9, 1.1e9):
            body, stop = deck(freq)
            tag = f"{name}_{freq / 1e9:.1f}g".replace(".", "p")
            data = run(f"div4_{tag}", "* tspc_div4 bench", body, name, ["v(div)", "i(vdut)"])
            t, v = data["t"], data["v(div)"]
            rises = crossings(t, v, vdd / 2, "rise")
            falls = crossings(t, v, vdd / 2, "fall")
            rises = rises[rises > stop / 2]
            if len(rises) < 4:
                emit(f"div4_fout_mhz_{tag}", 0.0)
                continue
            fout = (len(rises) - 1) / (rises[-1] - rises[0])
            highs = [falls[falls > r][0] - r for r in rises[:-1] if len(falls[falls > r])]
            duty = np.mean(highs) * fout
            window = (t > rises[0]) & (t <= rises[-1])
            current = -np.trapezoid(data["i(vdut)"][window], t[window]) / (rises[-1] - rises[0])
            emit(f"div4_fout_mhz_{tag}", fout / 1e6)
            emit(f"div4_ratio_{tag}", freq / fout)
            emit(f"div4_duty_pct_{tag}", 100 * duty)
            emit(f"div4_idd_ua_{tag}", current * 1e6)

    # power-up states at tt
    for a in (0, 1.2):
        for b in (0, 1.2):
            body, stop = deck(1.0e9, (a, b))
            tag = f"a{int(a > 0)}b{int(b > 0)}"
            data = run(f"div4_start_{tag}", "* tspc_div4 start-up bench", body, "tt", ["v(div)"])
            rises = crossings(data["t"], data["v(div)"], 0.6, "rise")
            emit(f"div4_start_periods_ns_{tag}", 1e9 * np.diff(rises[:6]).max() if len(rises) > 2 else 0.0)


if __name__ == "__main__":
    sys.exit(main())
