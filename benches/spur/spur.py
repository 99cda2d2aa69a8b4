#!/usr/bin/env python3
import argparse
import sys
import types
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "osc"))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
import osc as oscbench  # noqa: E402
from herqua import measure  # noqa: E402
from herqua.model import ICP_CODE_BY_BAND  # noqa: E402

DIVIDE = 32
TARGET = 8.0e9
SEARCH_BANDS = (8, 4)          # their frequencies at vmid place the bands either side of TARGET
SEARCH_STOP = 8e-9
SEARCH_SETTLE = 3e-9
WINDOW = (0.35, 0.85)

# LOCKED RUNS
START_ERROR = 100e-12          # first div edge after ref; a dead pump keeps it, over three times LOCK_OFFSET
REF_EDGE = 50e-12
STOP = 0.7e-6                  # at tt and fast each point's spur reads within 0.4 dB of a 1.5 us run
MAX_STEP = 40e-12              # 100 steps a reference period
PERIODS = 20                   # last reference cycles for the spur and the lock figures

# LOCK CHECK
# A locked loop's static offset is what its blocks allow by their own rules: 10 ps from the detector, 16 ps from
# 5% of pump mismatch over a reset overlap of up to 320 ps, and 2.4 ps from 5 mV of dump error at 0.47 ps/mV.
LOCK_OFFSET = 30e-12
LOCK_WANDER = 5e-12            # the lock rows' limit over the same 20 cycles
VCTRL_ERROR = 2e-3             # a steady 2 mV drifts div by 8 ps over the 20 cycles at 400 MHz/V
PULL_IN = 100e-9               # a loop of 3.5 MHz crossover, the least allowed, halves a phase step in about 32 ns


# PRESET BAND

def frequencies(setup, runs):
    """Oscillator frequency of each (name, band, vctrl) run, which must run in the wanted mode."""
    vectors = ["ip", "in", "qp", "qn"]
    decks = [(name, oscdeck.oscillator_deck(setup, band, vctrl, SEARCH_STOP, f"{name}.txt", vectors))
             for name, band, vctrl in runs]
    oscdeck.run_decks(setup.folder, decks, 2)
    result = []
    for name, band, vctrl in runs:
        t, waves = oscdeck.read_run(setup.folder / f"{name}.txt", vectors, SEARCH_STOP)
        t, waves = oscdeck.window(t, waves, SEARCH_SETTLE)
        sign, phase = oscdeck.mode_sign(t, waves)
        if sign != 1:
            raise ValueError(f"band {band} at {vctrl:.3f} V ran in the wrong mode ({phase:.1f} deg)")
        result.append(measure.frequency(t, waves["ip"] - waves["in"]))
    return result


def preset_band(setup, vmid):
    """Band nearest TARGET at vmid, as band search leaves it."""
    def search(bands):
        return frequencies(setup, [(f"search_b{band}", band, vmid) for band in bands])

    return oscdeck.nearest_band(search, dict(zip(SEARCH_BANDS, search(list(SEARCH_BANDS)))), TARGET)


# TUNING CURVE

def tuning_curve(setup, band):
    """f(vctrl) of the band over the window, from the osc bench's up and down ramps."""
    decks = []
    for sweep, (low, high) in oscbench.SWEEPS.items():
        name = oscbench.run_name(band, sweep)
        decks.append((name, oscdeck.oscillator_deck(setup, band, oscbench.vctrl_ramp(low, high), oscbench.TSTOP,
                                                    f"{name}.txt", oscbench.VECTORS)))
    oscdeck.run_decks(setup.folder, decks, 2)
    return oscbench.wanted_curve(setup.folder, band)


def lock_points(curve, vmid):
    points = []
    for name, vctrl in (("v35", WINDOW[0]), ("vmid", vmid), ("v85", WINDOW[1])):
        kvco = curve.slope(vctrl)
        if kvco <= 0:
            raise ValueError(f"the oscillator's gain at {vctrl:.3f} V is {kvco / 1e6:.1f} MHz/V, not positive")
        points.append(types.SimpleNamespace(name=name, vctrl=vctrl, kvco=kvco, fref=curve.at(vctrl) / DIVIDE))
    return points


# LOCKED LOOP

def loop_deck(setup, band, code, point, stop):
    bits = " ".join(oscdeck.band_nets(band))
    level = {0: "0", 1: "vdd"}
    period = 1 / point.fref
    delay = period / 4
    phase = (-point.fref * (delay + REF_EDGE / 2 + START_ERROR)) % 1
    return f"""Herqua reference spur at {point.vctrl:.3f} V, detector, pump and filter in lock
.include "{setup.header}"
.include "{setup.netlist}"
.include "{oscdeck.STDCELLS}"

* SUPPLIES AND BIAS
vsupply_dd vdd 0 {{vdd}}
vsupply_cc vcc 0 {{vcc}}
xiref vbn ibcp 0 vcc vdd 0 iref
xprobe probec vbn probee 0 npn13G2 Nx=1
xprobere probee 0 0 rppd w=2u l=15.4u b=0
vprobe vcc probec 0

* REFERENCE, 50 ps EDGES THROUGH 100 OHM
vref refsrc 0 pulse(0 {{vdd}} {delay:.12g} {REF_EDGE:.6g} {REF_EDGE:.6g} {period / 2 - REF_EDGE:.12g} {period:.12g})
rref refsrc ref 100

* DETECTOR, PUMP, FILTER
xpfd ref div 0 up upb dn dnb phase_ok vdd 0 pfd
xcp up upb dn dnb vctrl 0 {level[code & 1]} {level[code >> 1]} ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
xlpf vctrl 0 lpf
cwvctrl vctrl 0 20f

* BOTH BANKS ON VCTRL, TANKS HELD AT VCC BY THEIR COILS
* The I and Q banks see the same vctrl, band code and tank bias, so only the I bank is simulated and its vctrl
* current is drawn a second time for the Q bank. That halves the banks' cost with the same waveforms.
xcoil_i ip in vcc 0 coil
vbank_i vctrl bankctrl 0
xbanksupply vccb vbn 0 vcc 0 banksupply
xbank_i ip in bankctrl {bits} vccb 0 bank
fbank_q vctrl 0 vbank_i 1

* OSCILLATOR AND DIVIDER STAND-IN
* The integrator holds only the divider's phase over the reference's, in cycles, so that it stays small and its
* tolerance tight. The reference runs at f(vctrl) / 32 of this point, so the loop locks where it starts.
cexcess excess 0 1
rexcess excess 0 1e12
bexcess 0 excess i = {point.kvco / DIVIDE:.8g} * (v(vctrl) - {point.vctrl:.6g})
bdiv divsrc 0 v = {{vdd}} / 2 * (1 + tanh(40 * sin(2 * pi * ({point.fref:.12g} * time + v(excess) + {phase:.12f}))))
rdiv divsrc div 100

.ic v(excess)=0 v(vctrl)={point.vctrl:.6g} v(xlpf.zero)={point.vctrl:.6g}
.options method=trap klu
.save v(vctrl) v(ref) v(div) v(dump)
.control
tran 10p {stop:.6g} 0 {MAX_STEP:.6g}
wrdata {point.name}.txt v(vctrl) v(ref) v(div) v(dump)
.endc
.end
"""


def time_mean(t, v):
    return float(np.trapezoid(v, t) / (t[-1] - t[0]))


def locked_figures(folder, point, vdd, stop):
    table = measure.read_table(folder / f"{point.name}.txt", 4)
    t, vctrl, ref, div, dump = table.T
    if t[-1] < 0.999 * stop:
        raise oscdeck.BenchError(f"{point.name} stops at {t[-1]:.4g} s of {stop:.4g} s")
    ref_edges = measure.crossings(t, ref, vdd / 2)
    div_edges = measure.crossings(t, div, vdd / 2)

    # The window opens on the sample before PERIODS whole periods, so that it holds all of them.
    first = max(0, int(np.searchsorted(t, t[-1] - PERIODS / point.fref, side="right")) - 1)
    t, vctrl, dump = t[first:], vctrl[first:], dump[first:]
    wander, offset = measure.lock_error(ref_edges, div_edges, PERIODS)
    offsets = measure.edge_offsets(ref_edges, div_edges)
    halved = np.flatnonzero(np.abs(offsets) <= START_ERROR / 2)
    return {
        "kvco_mhz_per_v": point.kvco / 1e6,
        "fref_mhz": point.fref / 1e6,
        "start_offset_ps": offsets[0] * 1e12,
        "pull_in_ns": (div_edges[halved[0]] - div_edges[0]) * 1e9 if halved.size else np.inf,
        "vctrl_locked": time_mean(t, vctrl),
        "dump_error_mv": time_mean(t, dump - vctrl) * 1e3,
        "lock_offset_ps": offset * 1e12,
        "lock_wander_ps": wander * 1e12,
        "ripple_mv": measure.tone_amplitude(t, vctrl, point.fref) * 1e3,
        "ref_spur_dbc": measure.ref_spur_dbc(t, vctrl, point.fref, point.kvco),
    }


def lock_problems(point, figures):
    """Reasons why the run is not a pull-in to lock at its point, none if it is.

    Each check is written as the condition that passes, so that a NaN figure fails it.
    """
    problems = []
    if not figures["start_offset_ps"] >= 2 * LOCK_OFFSET * 1e12:
        problems.append(f"it started {figures['start_offset_ps']:.1f} ps from lock, too close to tell")
    if figures["pull_in_ns"] == np.inf:
        problems.append("the start error never halved")
    elif not figures["pull_in_ns"] <= PULL_IN * 1e9:
        problems.append(f"the start error took {figures['pull_in_ns']:.0f} ns to halve, over {PULL_IN * 1e9:.0f} ns")
    if not abs(figures["lock_offset_ps"]) <= LOCK_OFFSET * 1e12:
        problems.append(f"offset {figures['lock_offset_ps']:.2f} ps, over {LOCK_OFFSET * 1e12:.0f} ps")
    if not figures["lock_wander_ps"] <= LOCK_WANDER * 1e12:
        problems.append(f"wander {figures['lock_wander_ps']:.2f} ps, over {LOCK_WANDER * 1e12:.0f} ps")
    error = figures["vctrl_locked"] - point.vctrl
    if not abs(error) <= VCTRL_ERROR:
        problems.append(f"vctrl {error * 1e3:+.1f} mV from {point.vctrl:.3f} V, over {VCTRL_ERROR * 1e3:.0f} mV")
    return problems


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--stop-us", type=float, default=STOP * 1e6, help="length of the locked runs")
    stop = parser.parse_args().stop_us * 1e-6

    netlists.yield_to_closed_loop()
    folder = netlists.run_folder("pump/spur")
    setup = types.SimpleNamespace(folder=folder, header=netlists.header_file(folder),
                                  netlist=netlists.cells_file(folder), stdcells=True)
    vdd, _ = netlists.supplies()
    vmid = vdd / 2

    band = preset_band(setup, vmid)
    code = ICP_CODE_BY_BAND[band]
    print(f"preset_band = {band}")
    print(f"icp_code = {code}")
    points = lock_points(tuning_curve(setup, band), vmid)
    oscdeck.run_decks(folder, [(point.name, loop_deck(setup, band, code, point, stop)) for point in points], 3)

    # LOCK CHECK
    failures = []
    spurs = []
    for point in points:
        try:
            figures = locked_figures(folder, point, vdd, stop)
        except ValueError as error:
            failures.append(f"{point.name}: {error}")
            continue
        problems = lock_problems(point, figures)
        if problems:
            failures.append(f"{point.name} at {point.vctrl:.3f} V is not locked: " + ", ".join(problems))
            listed = ", ".join(f"{name} {value:.4f}" for name, value in figures.items())
            print(f"# {point.name}, not locked: {listed}", file=sys.stderr)
            continue
        for name, value in figures.items():
            print(f"{name}_{point.name} = {value:.4f}")
        spurs.append(figures["ref_spur_dbc"])
    if failures:
        for failure in failures:
            print(failure, file=sys.stderr)
        print(f"cpu_min = {netlists.cpu_minutes():.1f}")
        return 1
    print(f"ref_spur_dbc = {max(spurs):.2f}")
    print(f"cpu_min = {netlists.cpu_minutes():.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (oscdeck.BenchError, ValueError, OSError) as failure:
        print(f"spur bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
