#!/usr/bin/env python3
import numpy as np

from cmos_deck import CORNERS, crossings, emit, includes, run, vdd_of

PERIOD = 100e-9
# (name, drain, gate, source, limit) for every device of the cell
DEVICES = [
    ("xpinb", "inb", "in", "vdd", 1.32), ("xninb", "inb", "in", "0", 1.32),
    ("xpind", "ind", "inb", "vdd", 1.32), ("xnind", "ind", "inb", "0", 1.32),
    ("xnpa", "na", "ind", "0", 3.0), ("xnpb", "nb", "inb", "0", 3.0),
    ("xppa", "na", "nb", "vcc", 3.0), ("xppb", "nb", "na", "vcc", 3.0),
    ("xpo1", "nbo", "nb", "vcc", 3.0), ("xno1", "nbo", "nb", "0", 3.0),
    ("xpo2", "out", "nbo", "vcc", 3.0), ("xno2", "out", "nbo", "0", 3.0),
]
NODES = ["in", "inb", "ind", "na", "nb", "nbo", "out", "vdd", "vcc"]


def node(name):
    return name if name in ("in", "out", "vdd", "vcc") else f"xdut.{name}"


def main():
    for corner_name in CORNERS:
        vdd = vdd_of(corner_name)
        body = includes("lsup")
        body += f"""
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}

* INPUT FROM LOGIC
vin src 0 pulse(0 {{vdd}} 20n 100p 100p {PERIOD / 2} {PERIOD})
rin src in 200

* DEVICE
xdut in out vdd vcc 0 lsup

* BAND LINE INTO BOTH BANKS
cband out 0 200f
.options method=trap
.tran 20p {2.2 * PERIOD} 0 50p
"""
        columns = [f"v({node(n)})" for n in NODES] + ["i(vcc)", "i(vdd)"]
        data = run(f"lsup_{corner_name}", "* lsup bench", body, corner_name, columns)
        t = data["t"]
        volts = {n: data[f"v({node(n)})"] for n in NODES}
        volts["0"] = np.zeros_like(t)
        vcc = volts["vcc"][0]
        out = volts["out"]
        settled_high = (t > 20e-9 + 0.4 * PERIOD) & (t < 20e-9 + 0.5 * PERIOD)
        settled_low = (t > 20e-9 + 0.9 * PERIOD) & (t < 20e-9 + PERIOD)
        emit(f"lsup_out_high_v_{corner_name}", out[settled_high].min())
        emit(f"lsup_out_low_v_{corner_name}", out[settled_low].max())
        in_rise = crossings(t, volts["in"], vdd / 2, "rise")
        in_fall = crossings(t, volts["in"], vdd / 2, "fall")
        out_rise = crossings(t, out, vcc / 2, "rise")
        out_fall = crossings(t, out, vcc / 2, "fall")
        emit(f"lsup_delay_rise_ps_{corner_name}", 1e12 * (out_rise[0] - in_rise[0]))
        emit(f"lsup_delay_fall_ps_{corner_name}", 1e12 * (out_fall[0] - in_fall[0]))
        emit(f"lsup_icc_static_high_ua_{corner_name}", -1e6 * data["i(vcc)"][settled_high].mean())
        emit(f"lsup_icc_static_low_ua_{corner_name}", -1e6 * data["i(vcc)"][settled_low].mean())
        toggle = (t > 20e-9) & (t < 20e-9 + 2 * PERIOD)
        emit(f"lsup_icc_10mhz_ua_{corner_name}",
             -1e6 * np.trapezoid(data["i(vcc)"][toggle], t[toggle]) / (2 * PERIOD))
        worst_hv, worst_lv = 0.0, 0.0
        for name, drain, gate, source, limit in DEVICES:
            d, g, s = volts[drain], volts[gate], volts[source]
            peak = max(abs(g - s).max(), abs(g - d).max(), abs(d - s).max())
            if limit > 2:
                worst_hv = max(worst_hv, peak)
            else:
                worst_lv = max(worst_lv, peak)
        emit(f"lsup_peak_hv_v_{corner_name}", worst_hv)
        emit(f"lsup_peak_lv_v_{corner_name}", worst_lv)


if __name__ == "__main__":
    main()
