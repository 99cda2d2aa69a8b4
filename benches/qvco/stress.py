#!/usr/bin/env python3
"""Peak device voltages in oscillation, for the fast corner in band 0."""

import argparse

import numpy as np

import oscdeck

# collector and emitter net of every npn13G2 in qvco
HBT = {
    "xq1": ("ip", "xqvco.ei"), "xq2": ("in", "xqvco.ei"), "xq3": ("xqvco.ti", "xqvco.rei"),
    "xq4": ("ip", "xqvco.ci"), "xq5": ("in", "xqvco.ci"), "xq6": ("xqvco.tci", "xqvco.rci"),
    "xq11": ("qp", "xqvco.eq"), "xq12": ("qn", "xqvco.eq"), "xq13": ("xqvco.tq", "xqvco.req"),
    "xq14": ("qp", "xqvco.cq"), "xq15": ("qn", "xqvco.cq"), "xq16": ("xqvco.tcq", "xqvco.rcq"),
}
# drain, gate, source of the bank devices that see the tank
MOS = {f"xsw{k}": (f"xbank_i.sp{k}", f"b{k}", f"xbank_i.sn{k}") for k in range(4)}
MOS.update({"xsb7": ("xqvco.rbi", "boost", "gnd"), "xsb17": ("xqvco.rbq", "boost", "gnd")})
MOS.update({f"xv{side}{j}": ("vctrl", f"xbank_i.g{side}{j}", "vctrl") for side in "pn" for j in range(1, 7)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="fast")
    parser.add_argument("--band", type=int, default=0)
    args = parser.parse_args()
    nets = sorted({n for pair in HBT.values() for n in pair} | {n for trio in MOS.values() for n in trio} - {"gnd"})
    seed = ("ikick_i in ip pulse(0 1m 0.20n 10p 10p 20p 1)\n"
            "ikick_q qn qp pulse(0 1m 0.23n 10p 10p 20p 1)")
    text = oscdeck.deck(args.corner, args.band, "dc 0.85", 12e-9, kick=seed,
                        save=" ".join(f"v({n})" for n in nets))
    # balanced operating point first, with the same sources
    text = text.replace("run\n", "op\nwrdata {out}.op " + " ".join(f"v({n})" for n in nets) + "\nrun\n")
    data = oscdeck.run(text, f"stress_{args.corner}_b{args.band:02d}", len(nets))
    op = np.loadtxt(oscdeck.RUN / f"stress_{args.corner}_b{args.band:02d}.txt.op").reshape(-1)[1::2]
    t = data[:, 0]
    late = t > 6e-9
    wave = {n: data[late, k + 1] for k, n in enumerate(nets)}
    level = {n: op[k] for k, n in enumerate(nets)}
    wave["gnd"] = np.zeros(late.sum())

    for name, (c, e) in HBT.items():
        print(f"vce_op_{name} = {level[c] - level[e]:.3f}")
        print(f"vce_peak_{name} = {np.max(wave[c] - wave[e]):.3f}")
    for name, (d, g, s) in MOS.items():
        vds = np.max(np.abs(wave[d] - wave[s]))
        vgd = np.max(np.abs(wave[g] - wave[d]))
        vgs = np.max(np.abs(wave[g] - wave[s]))
        print(f"vds_peak_{name} = {vds:.3f}")
        print(f"vgd_peak_{name} = {vgd:.3f}")
        print(f"vgs_peak_{name} = {vgs:.3f}")


if __name__ == "__main__":
    main()
