#!/usr/bin/env python3
"""Capacitance that both banks present at vctrl, for C2 of the loop filter."""

import argparse

import numpy as np

import oscdeck


def deck(corner, band, vctrl):
    bits = oscdeck.band_bits(band)
    sources = "\n".join(f"vb{k} b{k} 0 dc {{{bit}*vcc}}" for k, bit in enumerate(bits))
    return f"""* bank capacitance at vctrl
{oscdeck.header(corner)}
.include {oscdeck.CELLS}/coil.sp
.include {oscdeck.CELLS}/bank.sp
.include {oscdeck.CELLS}/banksupply.sp
.include {oscdeck.CELLS}/iref.sp

vvcc vcc 0 dc {{vcc}}
vvdd vdd 0 dc {{vdd}}
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
{sources}
vctl vctrl 0 dc {vctrl} ac 1

xcoil_i ip in vcc 0 coil
xcoil_q qp qn vcc 0 coil
xbanksupply vccb vbn 0 vcc 0 banksupply
xbank_i ip in vctrl b0 b1 b2 b3 vccb 0 bank
xbank_q qp qn vctrl b0 b1 b2 b3 vccb 0 bank

.ac dec 20 1meg 50meg
.control
run
let y = -i(vctl)
let cap = imag(y) / (2 * pi * frequency)
let rser = real(1 / y)
wrdata {{out}} real(cap) real(rser)
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--bands", default="0,15")
    args = parser.parse_args()
    for band in (int(b) for b in args.bands.split(",")):
        for vctrl in (0.35, 0.60, 0.85):
            name = f"bank_ac_{args.corner}_{band}_{vctrl:.2f}"
            data = oscdeck.run(deck(args.corner, band, vctrl), name, 2)
            frequency, cap, rser = data[:, 0], data[:, 1], data[:, 2]
            low, high = cap[0], cap[-1]
            # series RC seen at vctrl, taken at 10 MHz
            k = np.argmin(np.abs(frequency - 10e6))
            pole = 1 / (2 * np.pi * rser[k] * cap[k])
            tag = f"b{band}_v{int(round(vctrl * 100)):03d}"
            print(f"c_vctrl_1mhz_ff_{tag} = {low * 1e15:.1f}")
            print(f"c_vctrl_50mhz_ff_{tag} = {high * 1e15:.1f}")
            print(f"pole_mhz_{tag} = {pole / 1e6:.0f}")


if __name__ == "__main__":
    main()
