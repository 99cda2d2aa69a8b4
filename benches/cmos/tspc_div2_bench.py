#!/usr/bin/env python3
import numpy as np

from cmos_deck import CORNERS, crossings, emit, includes, run, vdd_of

FREQ = 256.25e6
EDGE = 50e-12


def main():
    period = 1 / FREQ
    stop = 40 * period
    for corner_name in CORNERS:
        vdd = vdd_of(corner_name)
        body = includes("tspc_div2")
        body += f"""
vsup vdd 0 {{vdd}}
vdut vdd_dut 0 {{vdd}}

* REFERENCE
vin src 0 pulse(0 {{vdd}} {period / 4} {EDGE} {EDGE} {period / 2 - EDGE} {period})
rin src ref 200

* DEVICE AND LOGIC LOAD
xdut ref clk vdd_dut 0 tspc_div2
cload clk 0 20f
.options method=trap
.tran {period / 100} {stop}
"""
        data = run(f"div2_{corner_name}", "* tspc_div2 bench", body, corner_name, ["v(clk)", "i(vdut)"])
        t, v = data["t"], data["v(clk)"]
        rises = crossings(t, v, vdd / 2, "rise")
        falls = crossings(t, v, vdd / 2, "fall")
        rises = rises[rises > stop / 2]
        fout = (len(rises) - 1) / (rises[-1] - rises[0])
        highs = [falls[falls > r][0] - r for r in rises[:-1]]
        window = (t > rises[0]) & (t <= rises[-1])
        current = -np.trapezoid(data["i(vdut)"][window], t[window]) / (rises[-1] - rises[0])
        emit(f"div2_fout_mhz_{corner_name}", fout / 1e6)
        emit(f"div2_ratio_{corner_name}", FREQ / fout)
        emit(f"div2_duty_pct_{corner_name}", 100 * np.mean(highs) * fout)
        emit(f"div2_idd_ua_{corner_name}", current * 1e6)


if __name__ == "__main__":
    main()
