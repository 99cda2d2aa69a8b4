"""Deck writing and waveform reading shared by the qvco benches."""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CELLS = ROOT / "cells"
RUN = Path(os.environ.get("HERQUA_RUN", "/tmp/herqua/osc"))
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402
from herqua import measure  # noqa: E402


def header(corner):
    sys.path.insert(0, str(ROOT / "benches"))
    import corner as corners  # noqa: E402
    return corners.header(corner)


def band_bits(band):
    return [(band >> k) & 1 for k in range(4)]


def loads():
    """Tank loads: the real buffers when their cells exist, otherwise 25 fF a node."""
    if (CELLS / "divbuf.sp").exists() and (CELLS / "outbuf.sp").exists():
        lines = [f".include {CELLS}/divbuf.sp", f".include {CELLS}/outbuf.sp"]
        for core in "iq":
            lines += [f"xdivbuf_{core} {core}p {core}n d{core}_p d{core}_n vbn vcc 0 divbuf",
                      f"xoutbuf_{core} {core}p {core}n out{core}_p out{core}_n vbn vcc 0 outbuf",
                      f"cadc_{core}p out{core}_p 0 60f", f"cadc_{core}n out{core}_n 0 60f"]
        return "\n".join(lines)
    return "\n".join(f"cload_{node} {node} 0 25f" for node in ("ip", "in", "qp", "qn"))


def deck(corner, band, vctrl, tstop, maxstep=2.2e-12, osc_en="dc {vcc}", boost="dc 0",
         kick="", save="v(ip) v(in) v(qp) v(qn)", extra=""):
    """Both cores with coil, bank, loads, iref and control sources behind their source resistance."""
    bits = band_bits(band)
    text = f"""* qvco bench
{header(corner)}
.include {CELLS}/coil.sp
.include {CELLS}/qvco.sp
.include {CELLS}/bank.sp
.include {CELLS}/banksupply.sp
.include {CELLS}/iref.sp

* SUPPLIES
vvcc vcc 0 dc {{vcc}}
vvdd vdd 0 dc {{vdd}}

* REFERENCE, WITH THE PUMP'S INPUT DEVICE ON IBCP
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=100u l=1.5u ng=10 as=18p ad=15p ps=123.6u pd=103u

* CONTROLS
vctl vctrl_src 0 {vctrl}
rctl vctrl_src vctrl 100
ven en_src 0 {osc_en}
ren en_src osc_en 1k
vbs bs_src 0 {boost}
rbs bs_src boost 1k
"""
    for k, bit in enumerate(bits):
        text += f"vb{k} b{k}_src 0 dc {{{bit}*vcc}}\nrb{k} b{k}_src b{k} 1k\n"
    text += f"""
* OSCILLATOR
xcoil_i ip in vcc 0 coil
xcoil_q qp qn vcc 0 coil
xqvco ip in qp qn osc_en boost vbn vcc 0 qvco
xbanksupply vccb vbn 0 vcc 0 banksupply
xbank_i ip in vctrl b0 b1 b2 b3 vccb 0 bank
xbank_q qp qn vctrl b0 b1 b2 b3 vccb 0 bank
cw_ip ip 0 8f
cw_in in 0 8f
cw_qp qp 0 8f
cw_qn qn 0 8f

* LOADS
{loads()}

* START
{kick}
{extra}
.options method=trap
.tran {maxstep} {tstop} 0 {maxstep}
.control
run
wrdata {{out}} {save}
.endc
.end
"""
    return text


def run(text, name, columns):
    """Write the deck to the run folder, run it, and return the wrdata table."""
    RUN.mkdir(parents=True, exist_ok=True)
    out = RUN / f"{name}.txt"
    deck_path = RUN / f"{name}.sp"
    deck_path.write_text(text.replace("{out}", str(out)))
    if out.exists():
        out.unlink()
    code, log = netlists.ngspice(deck_path, RUN)
    (RUN / f"{name}.log").write_text(log)
    if code != 0 or not out.exists():
        raise SystemExit(f"ngspice failed on {deck_path}, see {name}.log")
    return measure.read_table(out, columns)
