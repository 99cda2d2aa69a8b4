#!/usr/bin/env python3
"""Closed-loop transistor run: preset band, vctrl at vmid, and a phase error at release of hold."""

import argparse
import os
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from herqua import measure  # noqa: E402
import netlists  # noqa: E402

N = 32
VMID = 0.60
STEP = 2.5e-12              # 1/50 of an 8 GHz period
RAMP = 2e-9                 # supplies rise from zero, so iref starts as it does at power-up


def deck(header, cells, band, icp_code, period, delay, release, stop, save, seed_ns=0.2):
    bits = {f"band{k}": ("vdd" if band >> k & 1 else "0") for k in range(4)}
    ports = {"ref": "ref", "outi_p": "outi_p", "outi_n": "outi_n", "outq_p": "outq_p", "outq_n": "outq_n",
             "clk": "clk", "fb_half": "fb_half", "qsign": "qsign", "phase_ok": "phase_ok", **bits,
             "osc_en": "vdd", "boost": "0", "pd": "0", "hold": "hold",
             "icp0": "vdd" if icp_code & 1 else "0", "icp1": "vdd" if icp_code & 2 else "0",
             "vcc": "vcc", "vdd": "vdd", "gnd": "0"}
    quarter = period / N / 4
    return f"""* herqua closed loop
.include "{header}"
.include "{cells}"
.include "{netlists.STDCELLS}"

{netlists.top_level(ports)}

* SUPPLIES
vvcc vcc_s 0 pwl(0 0 {RAMP} {{vcc}})
rvcc vcc_s vcc 0.2
vvdd vdd_s 0 pwl(0 0 {RAMP} {{vdd}})
rvdd vdd_s vdd 0.2

* FILTER PRESET
.ic {' '.join(f"v({node})={VMID}" for node in netlists.filter_nodes())}

* REFERENCE AND HOLD
vref ref_s 0 pulse(0 {{vdd}} {delay:.6e} 30p 30p {period / 2 - 30e-12:.6e} {period:.6e})
rref ref_s ref 100
vhold hold_s 0 pwl(0 {{vdd}} {release:.12e} {{vdd}} {release + 50e-12:.12e} 0)
rhold hold_s hold 1k

* LOADS
cl_oi_p outi_p 0 60f
cl_oi_n outi_n 0 60f
cl_oq_p outq_p 0 60f
cl_oq_n outq_n 0 60f
cl_clk clk 0 10f
cl_fb fb_half 0 10f
cl_qs qsign 0 10f
cl_ok phase_ok 0 10f

* WANTED-MODE SEED
ikick_i in ip pulse(0 0.5m {seed_ns}n 10p 10p 30p 1)
ikick_q qn qp pulse(0 0.5m {seed_ns * 1e-9 + quarter:.6e} 10p 10p 30p 1)

.options method=trap
.save {' '.join(save)}
.control
tran {STEP} {stop:.6e} 0 {STEP} uic
wrdata loop.txt {' '.join(save)}
.endc
.end
"""


def simulate(folder, name, text, columns):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode or "error" in done.stdout.lower().replace("reltol", ""):
        bad = [line for line in done.stdout.splitlines() if "error" in line.lower()]
        raise SystemExit(f"ngspice failed in {name}: {bad[:3]}")
    return measure.read_table(folder / "loop.txt", columns)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, default=8)
    parser.add_argument("--icp", type=int, default=1, help="icp_scale code")
    parser.add_argument("--error-ps", type=float, default=50.0)
    parser.add_argument("--run-us", type=float, default=1.0)
    parser.add_argument("--behavioural", default="", help="cells to swap for their bring-up models, comma separated")
    parser.add_argument("--plot", help="PNG of the lock transient")
    options = parser.parse_args()
    behavioural = [name for name in options.behavioural.split(",") if name]

    folder = netlists.run_folder("loop" + ("_" + "_".join(behavioural) if behavioural else ""))
    header = netlists.header_file(folder)
    cells = netlists.cells_file(folder, behavioural)
    vdd, vcc = netlists.supplies()

    # PRESET RUN
    # The pump stays held, so the divider runs free at f(band, vmid) and its edges fix the reference.
    started = time.time()
    guess = 250e6
    save = ["v(div)", "v(ip)", "v(in)", "v(qp)", "v(qn)", "v(vctrl)"]
    text = deck(header, cells, options.band, options.icp, 1 / guess, 0.0, 1.0, 60e-9, save)
    table = simulate(folder, "preset", text, len(save))
    t = table[:, 0]
    div, ip, in_, qp, qn = (table[:, k + 1] for k in range(5))
    late = t > 30e-9
    sign = measure.quadrature_phase_deg(t[late], ip[late] - in_[late], qp[late] - qn[late])
    print(f"preset_sign_deg = {sign:.2f}")
    if abs(sign - 90) > 45:
        raise SystemExit(f"the oscillator ran in the wrong quadrature mode ({sign:.1f} deg)")
    edges = measure.crossings(t, div, vdd / 2, "rise")
    edges = edges[edges > 30e-9]
    if len(edges) < 4:
        raise SystemExit("the divider gave fewer than four edges in the preset run")
    period = float(np.mean(np.diff(edges)))
    fref = 1 / period
    print(f"fref_mhz = {fref / 1e6:.4f}")
    print(f"fosc_ghz = {fref * N / 1e9:.5f}")
    if not 243.75e6 <= fref <= 256.25e6:
        raise SystemExit(f"band {options.band} at vmid needs a reference of {fref / 1e6:.2f} MHz, outside the range")

    # CLOSED RUN
    # The reference leads the divider edge by the preset error, and hold falls half a period before it.
    target = edges[-1]
    first = target - options.error_ps * 1e-12
    delay = first - np.floor(first / period) * period
    release = target - period / 2
    stop = release + options.run_us * 1e-6
    save = ["v(div)", "v(ref)", "v(vctrl)", "i(vvcc)", "i(vvdd)", "v(phase_ok)"]
    table = simulate(folder, "closed", deck(header, cells, options.band, options.icp, period, delay, release, stop, save), len(save))
    wall = time.time() - started
    t = table[:, 0]
    div, ref, vctrl, ivcc, ivdd, ok = (table[:, k + 1] for k in range(6))

    # PHASE ERROR
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    div_edges = measure.crossings(t, div, vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    offsets = measure.edge_offsets(ref_edges, div_edges)
    np.savetxt(folder / "phase_error.txt", np.column_stack([div_edges, offsets]), header="t_s offset_s")
    spread, mean = measure.lock_error(ref_edges, div_edges, 20)
    print(f"initial_error_ps = {offsets[0] * 1e12:.2f}")
    print(f"lock_error_ps = {spread * 1e12:.3f}")
    print(f"static_phase_error_ps = {mean * 1e12:.3f}")

    # POWER
    tail = t > stop - 200e-9
    span = t[tail][-1] - t[tail][0]
    power = -(vcc * np.trapezoid(ivcc[tail], t[tail]) + vdd * np.trapezoid(ivdd[tail], t[tail])) / span
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vctrl_final_v = {vctrl[-1]:.4f}")
    print(f"phase_ok_final = {ok[-1] / vdd:.2f}")
    print(f"loop_wall_s = {wall:.0f}")

    if options.plot:
        plot(options.plot, t, vctrl, div_edges, offsets, release, os.environ.get("SIGNOFF_CORNER", "tt"))


def plot(path, t, vctrl, div_edges, offsets, release, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot((div_edges - release) * 1e9, offsets * 1e12, ".-", markersize=3)
    top.set_ylabel("div - ref (ps)")
    top.grid(True)
    keep = t >= release
    bottom.plot((t[keep] - release) * 1e9, vctrl[keep])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after release of hold (ns)")
    bottom.grid(True)
    top.set_title(f"Closed loop on transistors, {corner}, from benches/loop/loop.py")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


if __name__ == "__main__":
    main()
