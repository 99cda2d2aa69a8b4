#!/usr/bin/env python3
import argparse
import heapq
import itertools
import json
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, FIRST_EXCEPTION, Future, ThreadPoolExecutor, wait
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
for folder in (ROOT, ROOT / "benches", ROOT / "benches" / "loop", ROOT / "benches" / "osc"):
    sys.path.insert(0, str(folder))

from herqua import measure  # noqa: E402
import herqua.model as model  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit  # noqa: E402
import loop as loopbench  # noqa: E402
import osc as oscbench  # noqa: E402

N = 32
WINDOW = (0.35, 0.85)
TARGET = 8.0e9                      # the preset band is the one nearest this at vmid
TABLE_STEP = 0.01                   # tuning table grid, finer than the 16 mV of the sweeps
BANK_POINTS = np.round(np.arange(0.35, 0.851, 0.05), 3)
REF_EDGE = 30e-12
REF_PERIOD = 4e-9
DIVIDER_RUN = 6e-9                  # the delay moves 0.05 ps against a 12 ns run
WRONG_MODE_RUN = 6e-9
JITTER_STEP = 0.625e-12             # 200 steps a period at 8 GHz
KICKS = 20
KICK_SPACING = 7 + 1 / 16           # periods between kicks, so that 20 kicks cover a cycle with the period 0.5% off
KICK_START = 3.5e-9
KICK_AMPS = 1e-3
KICK_WIDTH = 4e-12                  # with 1 ps edges, 5 fC a kick, about 1% of the tank charge
BIAS_POINTS = 16
PIN_OHMS = 1e-3                     # against the coil's 1.46 Ohm half windings, which pull a 1 Ohm pin towards vcc
SLOW_NOISE = (1e4, 1e8, 3)          # the jitter band, three points a decade
FLICKER_GENERATORS = ("1overf", "flicker")
PUMP_NOISE_HZ = [1e4, 1e5, 1e6, 1e7, 1e8, 1e9]
BANDS = 16
WORKERS = 6                         # a fault reruns this bench two corners at a time, then the third alone on 8 cores
SOLVER = "klu"                      # same waveforms as Sparse, and no .ic in these decks


class BlockRun(loopbench.Run):
    """The loop bench's run helper, in the bench's folder or a folder of its own there."""

    def __init__(self, setup, name=None):
        folder = setup.folder / name if name else setup.folder
        folder.mkdir(parents=True, exist_ok=True)
        self.share(folder, setup.header, setup.netlist)
        self.niceness = setup.niceness


def pll_ports():
    text = (ROOT / "cells" / "pll.sp").read_text().replace("\n+", " ")
    return re.search(r"(?im)^\.subckt pll\s+([^\n]*)", text)[1].split()


def top_lines(names):
    """Lines of the flattened top level that place or load the named instances, with gnd as node 0."""
    ports = {name: name for name in pll_ports()}
    ports["gnd"] = "0"
    lines = []
    for line in netlists.top_level(ports).split("\n"):
        words = line.split()
        if words and words[0] in names:
            lines.append(" ".join("0" if word == "gnd" else word for word in words))
    missing = set(names) - {line.split()[0] for line in lines}
    if missing:
        raise BenchError(f"cells/pll.sp no longer places {', '.join(sorted(missing))}")
    return "\n".join(lines)


# TUNING

def sweep_decks(setup):
    return oscbench.sweep_decks(setup, range(BANDS), solver=SOLVER)


def band_sweeps(setup, bands):
    """The sweep decks of the bands given, as sweep_decks makes them for every band."""
    if list(bands) == list(range(BANDS)):
        return sweep_decks(setup)
    return oscbench.sweep_decks(setup, bands, solver=SOLVER)


def table_grid():
    return np.round(np.arange(WINDOW[0], WINDOW[1] + TABLE_STEP / 2, TABLE_STEP), 4)


def tuning_table(setup, bands):
    grid = table_grid()
    frequency = []
    for band in bands:
        curve = oscbench.wanted_curve(setup.folder, band)
        frequency.append([curve.at(v) for v in grid])
    table = {"vctrl_v": grid.tolist(), "frequency_hz": frequency}
    if list(bands) != list(range(BANDS)):
        table["bands"] = list(bands)
    return table


def table_bands(tuning):
    return tuning.get("bands", list(range(BANDS)))


def lock_band(tuning, vmid):
    """Band whose vmid frequency lies nearest 8.0 GHz."""
    mid = [np.interp(vmid, tuning["vctrl_v"], row) for row in tuning["frequency_hz"]]
    return table_bands(tuning)[int(np.argmin(np.abs(np.array(mid) - TARGET)))]


def band_middle(setup, band):
    """f(vmid) of one band, read as the tuning table will read it."""
    _, curve = oscbench.read_curve(setup.folder, band)
    grid = table_grid()
    return float(np.interp(setup.vmid, grid, [curve.at(v) for v in grid]))


def settled_band(middle, bands):
    """The band nearest 8.0 GHz at vmid once the bands swept so far settle it, else None. The bands fall in
    frequency from band 0, so two neighbours either side of 8.0 GHz settle it, and so does an end band beyond it.
    The tuning table checks that order once every sweep is in."""
    if len(middle) == len(bands):
        return min(sorted(middle), key=lambda band: abs(middle[band] - TARGET))
    first, last = min(bands), max(bands)
    if first in middle and middle[first] <= TARGET:
        return first
    if last in middle and middle[last] >= TARGET:
        return last
    for band in sorted(middle):
        if band + 1 in middle and middle[band] >= TARGET >= middle[band + 1]:
            return min((band, band + 1), key=lambda near: abs(middle[near] - TARGET))
    return None


# WRONG MODE AND DIVIDER DELAY

def wrong_mode_deck(setup, band):
    # At a coupling ratio of 1 the wanted kick with Q's polarity flipped no longer holds the unwanted sequence, so the
    # run takes the qsign bench's 3 mA wrong seed.
    return oscdeck.oscillator_deck(setup, band, setup.vmid, WRONG_MODE_RUN, "wrong_mode.txt", oscdeck.TANK_NODES,
                                   solver=SOLVER, seed="wrong")


def wrong_mode_offset(setup, band, tuning):
    t, waves = oscdeck.read_run(setup.folder / "wrong_mode.txt", oscdeck.TANK_NODES, WRONG_MODE_RUN)
    late_t, late = oscdeck.window(t, waves, WRONG_MODE_RUN / 2)
    sign, phase = oscdeck.mode_sign(late_t, late)
    if sign != -1:
        raise BenchError(f"the wrong-mode start settled at {phase:.1f} deg, not in the wrong mode")
    wrong = measure.frequency(late_t, late["ip"] - late["in"])
    right = np.interp(setup.vmid, tuning["vctrl_v"], tuning["frequency_hz"][table_bands(tuning).index(band)])
    return wrong / right - 1


DIVIDER_NODES = ["ip", "in", "di_p", "di_n", "d4_p", "d4_n"]
LOW_SPEED_CELLS = ["xdiv2", "xdiv1", "xhalf_fb", "cw_d1", "cw_div"]


def divider_deck(setup, band):
    return oscdeck.oscillator_deck(setup, band, setup.vmid, DIVIDER_RUN, "divider.txt", DIVIDER_NODES, solver=SOLVER)


def traced_delay(t, stages, outputs):
    """Delay from the first stage's crossing to each output edge, matching every edge to the latest crossing of the
    stage before it. That holds while each stage's delay is under half of its input period."""
    delays = []
    for output in outputs:
        edge = output
        for crossings in reversed(stages):
            earlier = crossings[crossings < edge]
            if earlier.size == 0:
                raise BenchError("a divider stage has no input edge before its output edge")
            edge = earlier[-1]
        delays.append(output - edge)
    return float(np.mean(delays))


def rising_edges(t, v, level):
    try:
        return measure.crossings(t, v, level, "rise").size
    except ValueError:
        return 0


def both_edges(t, v, level):
    return np.sort(np.concatenate([measure.crossings(t, v, level, "rise"), measure.crossings(t, v, level, "fall")]))


def fast_divider_delay(setup):
    """(divbuf plus cmldiv, cmldiv alone) at the carrier, from a run of the oscillator deck. divbuf does not invert,
    so its output rises follow the tank's."""
    t, w = oscdeck.read_run(setup.folder / "divider.txt", DIVIDER_NODES, DIVIDER_RUN)
    tank = measure.crossings(t, w["ip"] - w["in"], 0.0, "rise")
    buffered = w["di_p"] - w["di_n"]
    rises = measure.crossings(t, buffered, 0.0, "rise")
    buffer = traced_delay(t, [tank], rises[rises > DIVIDER_RUN / 2])
    divided = measure.crossings(t, w["d4_p"] - w["d4_n"], 0.0, "rise")
    divided = divided[divided > DIVIDER_RUN / 2]
    if divided.size < 2:
        raise BenchError("the first cmldiv gave too few edges in the second half of its run")
    stage = traced_delay(t, [both_edges(t, buffered, 0.0)], divided)
    return buffer + stage, stage


def slow_divider_delay(setup):
    """cmldiv_ls and tspc_div4, clocked at a quarter of the carrier through a CML source."""
    run = BlockRun(setup, "divider_ls")
    period = 4 / 8.0e9
    edge = 40e-12
    stop = 40 * period
    clock = f"{{vcc-0.3}} {{vcc}} 1n {edge} {edge} {period / 2 - edge} {period}"
    text = run.head("cmldiv_ls and tspc_div4") + f"""
{top_lines(LOW_SPEED_CELLS)}
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cload_vbn vbn 0 30f
vclkp clkp_s 0 pulse({clock})
rclkp clkp_s d2_p 214
vclkn clkn_s 0 pulse({clock.replace("1n", f"{1e-9 + period / 2:.6e}", 1)})
rclkn clkn_s d2_n 214
cload_fb fb_half 0 10f
.options method=trap
.control
tran 1p {stop:.6e} 0 5p
wrdata divider_ls.txt v(d2_p) v(d2_n) v(d1) v(div)
.endc
.end
"""
    t, w = run.simulate("divider_ls", text, ["d2_p", "d2_n", "d1", "div"])
    vdd = run.vdd
    clock = both_edges(t, w["d2_p"] - w["d2_n"], 0.0)
    for node in ("d1", "div"):
        if rising_edges(t, w[node], vdd / 2) < 2:
            raise BenchError(f"{node} of cmldiv_ls and tspc_div4 does not toggle, so the chain does not divide here")
    level = both_edges(t, w["d1"], vdd / 2)
    outputs = measure.crossings(t, w["div"], vdd / 2, "rise")
    outputs = outputs[outputs > stop / 2]
    if outputs.size < 2:
        raise BenchError("cmldiv_ls and tspc_div4 gave too few output edges")
    return traced_delay(t, [clock, level], outputs)


# PUMP, DETECTOR, FILTER AND BANKS

def pump_current(setup, code):
    return loopbench.pump_current(BlockRun(setup, f"pump{code}"), code)


DETECTOR_CELLS = ["xpfd", "xcp", "xamp", "xrb", "xiref", "cw_up", "cw_upb", "cw_dn", "cw_dnb", "cw_ibcp"]


def detector_delay(setup):
    """Delay of the pump's net charge, as the centroid of its current less the midpoint of the reference and divider
    edges, and the reset pulse as DN's width, with the divider edge 1 ns behind the reference. The centroid is taken
    because the switches' feedthrough rings for a few hundred ps after each edge."""
    run = BlockRun(setup, "detector")
    start = 150e-9
    vectors = ["ref", "div", "dn", "isense"]
    text = run.head("detector and pump delay") + f"""
{top_lines(DETECTOR_CELLS)}
* The ramps start at 50 mV, because iref's Vbe leg leaves the operating point at zero supply undecided at -40 C.
{loopbench.start_sources("50m")}
vsense vctrl 0 {setup.vmid}
vicp0 icp0 0 0
vicp1 icp1 0 0
vpd pd_h 0 0
vref ref_s 0 pulse(0 {{vdd}} {start} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
rref ref_s ref 100
vdiv div_s 0 pulse(0 {{vdd}} {start + 1e-9} {REF_EDGE} {REF_EDGE} {REF_PERIOD / 2 - REF_EDGE} {REF_PERIOD})
rdiv div_s div 100
cload_vbn vbn 0 30f
cload_ok phase_ok 0 10f
.options method=trap
.control
tran 2p {start + 5 * REF_PERIOD} {start - 1e-9} 20p
let isense = i(vsense)
wrdata detector.txt v(ref) v(div) v(dn) isense
.endc
.end
"""
    t, waves = run.simulate("detector", text, vectors)
    vdd = run.vdd
    refs = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    divs = measure.crossings(t, waves["div"], vdd / 2, "rise")
    delays, resets = [], []
    for ref in refs[1:-1]:
        div = divs[divs > ref][0]
        cycle = (t >= ref - 0.5e-9) & (t < ref + REF_PERIOD - 0.5e-9)
        before = t[cycle] < ref - 0.1e-9
        current = waves["isense"][cycle] - np.median(waves["isense"][cycle][before])
        charge = np.trapezoid(current, t[cycle])
        if charge < 0.5 * 100e-6 * (div - ref):
            raise BenchError(f"the pump gave {charge * 1e15:.1f} fC for a 1 ns UP pulse")
        delays.append(np.trapezoid(current * t[cycle], t[cycle]) / charge - (ref + div) / 2)
        dn_rise = measure.crossings(t[cycle], waves["dn"][cycle], vdd / 2, "rise")
        dn_fall = measure.crossings(t[cycle], waves["dn"][cycle], vdd / 2, "fall")
        if dn_rise.size == 0 or not np.any(dn_fall > dn_rise[0]):
            raise BenchError("the detector gave no DN pulse on the divider edge")
        resets.append(dn_fall[dn_fall > dn_rise[0]][0] - dn_rise[0])
    if not delays:
        raise BenchError("the detector run gave no whole reference cycle")
    return float(np.mean(delays)), float(np.mean(resets))


def bank_capacitance(setup):
    """Capacitance that both banks put on vctrl at each of BANK_POINTS, from .ac runs at 1 MHz."""
    run = BlockRun(setup, "banks")
    bank_cells = "\n".join(oscdeck.instance_lines(8, oscdeck.BANK_CELLS))
    sweep = "\n".join(f"alter vctl dc = {v}\nac lin 1 1meg 1meg\nlet cap = -imag(i(vctl))/(2*pi*frequency)\n"
                      f"echo \"bank {v} $&cap\"" for v in BANK_POINTS)
    text = run.head("banks at vctrl") + f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vctl vctrl 0 dc {setup.vmid} ac 1
{bank_cells}
.control
{sweep}
.endc
.end
"""
    log = run.simulate("banks", text)
    found = {float(v): float(c) for v, c in re.findall(r"(?m)^bank (\S+) (\S+)\s*$", log)}
    if sorted(found) != sorted(float(v) for v in BANK_POINTS):
        raise BenchError("the bank .ac runs gave too few figures")
    return {"vctrl_v": BANK_POINTS.tolist(), "capacitance_f": [found[float(v)] for v in BANK_POINTS]}


def pump_noise(setup, code):
    """Noise current of the pump into vctrl with UP and DN both on, as during the reset overlap."""
    run = BlockRun(setup, "pump_noise")
    bits = {0: "0", 1: "vdd"}
    control = "\n".join(f"noise v(vctrl) vpin lin 1 {f:g} {f:g}\nprint onoise_spectrum\nsetplot const"
                        for f in PUMP_NOISE_HZ)
    text = run.head("pump noise") + f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vpin pin 0 dc {setup.vmid} ac 1
rpin vctrl pin 1 noisy=0
xiref vbn ibcp 0 vcc vdd 0 iref
cload_vbn vbn 0 30f
xcp vdd 0 vdd 0 vctrl 0 {bits[code & 1]} {bits[code >> 1 & 1]} ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
.options itl1=1000
.control
{control}
.endc
.end
"""
    log = run.simulate("pump_noise", text)
    values = [float(v) for v in re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)]
    if len(values) != len(PUMP_NOISE_HZ):
        raise BenchError(f"the pump .noise run gave {len(values)} of {len(PUMP_NOISE_HZ)} figures")
    return {"frequency_hz": PUMP_NOISE_HZ, "current_a2_per_hz": [v ** 2 for v in values]}


# OSCILLATOR NOISE

def isf_deck(setup, band, period):
    """One transient with KICKS small charge kicks into the I tank, each a little later in the cycle."""
    times = [KICK_START + k * KICK_SPACING * period for k in range(KICKS)]
    stop = times[-1] + (KICK_SPACING + 1) * period
    points = ["0 0"]
    for start in times:
        points += [f"{start:.6e} 0", f"{start + 1e-12:.6e} {KICK_AMPS}", f"{start + 1e-12 + KICK_WIDTH:.6e} {KICK_AMPS}",
                   f"{start + 2e-12 + KICK_WIDTH:.6e} 0"]
    text = oscdeck.oscillator_deck(setup, band, setup.vmid, stop, "isf.txt", oscdeck.TANK_NODES, solver=SOLVER)
    step = f"tran {oscdeck.MAX_STEP} {stop:.4g} 0 {oscdeck.MAX_STEP}"
    if step not in text:
        raise BenchError("the oscillator deck's transient line has changed")
    text = text.replace(step, f"tran {JITTER_STEP} {stop:.6g} 0 {JITTER_STEP}")
    kick = "ikick_isf in ip pwl(" + " ".join(points) + ")"
    return text.replace("* LOADS", f"* SENSITIVITY KICKS\n{kick}\n\n* LOADS"), times, stop


def isf_from_run(setup, times, stop):
    t, waves = oscdeck.read_run(setup.folder / "isf.txt", oscdeck.TANK_NODES, stop)
    charge = KICK_AMPS * (KICK_WIDTH + 1e-12)
    shift, phase, period = model.isf_from_kicks(t, waves["ip"] - waves["in"], waves["qp"] - waves["qn"], times)
    return shift / charge, phase, period, t, waves


def noise_deck(setup, band, bias):
    """The oscillator deck with the four tank nodes pinned through noiseless PIN_OHMS resistors to each bias point
    of the cycle in turn. At each point the differential noise of the I pins at the carrier, then over SLOW_NOISE
    with every generator's share written to tank_slow_NN.raw."""
    text = oscdeck.oscillator_deck(setup, band, setup.vmid, 1e-9, "unused.txt", oscdeck.TANK_NODES)
    body = text.split(".options")[0]
    body = re.sub(r"(?m)^ikick_\w+ .*$", "", body)
    pins = "\n".join(f"rpin_{node} {node} pin_{node} {PIN_OHMS:g} noisy=0\nvpin_{node} pin_{node} 0 dc 0 ac 1"
                     for node in oscdeck.TANK_NODES)
    low, high, points = SLOW_NOISE
    # Densities come squared (V^2/Hz), and a sweep ends on its integrated plot, so the spectrum is the one before.
    control = ["set filetype=ascii", "set sqrnoise"]
    for k, point in enumerate(bias):
        control += [f"alter vpin_{node} dc = {point[node]:.6f}" for node in oscdeck.TANK_NODES]
        control += ["noise v(ip,in) vpin_ip lin 1 8g 8g", "print onoise_spectrum", "setplot const",
                    f"noise v(ip,in) vpin_ip dec {points} {low:g} {high:g} 1", "setplot previous",
                    f"write {slow_file(k)}", "setplot const"]
    return body + f"""
* TANK PINS
{pins}

.options method=trap sparse
.control
{chr(10).join(control)}
.endc
.end
"""


def slow_file(k):
    return f"tank_slow_{k:02d}.raw"


def read_raw(path):
    """(name, values) of every vector of an ascii rawfile with real values, in its order. A name can come twice,
    because PSP names both of its flicker sources flicker."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    header = {}
    for number, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    else:
        raise BenchError(f"{path} has no Variables section")
    if header.get("Flags") != "real":
        raise BenchError(f"{path} does not hold real values")
    if not header.get("Plotname", "").startswith("Noise Spectral Density Curves - (V^2"):
        raise BenchError(f"{path} is not a squared noise spectrum but {header.get('Plotname')!r}")
    try:
        count, length = int(header["No. Variables"]), int(header["No. Points"])
        names = [lines[number + 1 + k].split()[1] for k in range(count)]
        if lines[number + 1 + count].strip() != "Values:":
            raise ValueError("no Values section after the variables")
        words = " ".join(lines[number + 2 + count:]).split()
        if len(words) != length * (count + 1):
            raise ValueError(f"{len(words)} values for {length} points of {count} vectors")
        table = np.array(words, dtype=float).reshape(length, count + 1)
    except (KeyError, IndexError, ValueError) as error:
        raise BenchError(f"{path} is garbled: {error}") from None
    if not np.array_equal(table[:, 0], np.arange(length)):
        raise BenchError(f"{path} has its points out of order")
    return [(name, table[:, k + 1]) for k, name in enumerate(names)]


def slow_pin_noise(path):
    """(frequencies, flicker density of the differential pin current in A^2/Hz, number of flicker generators) from
    one bias point's summary. Every generator named in FLICKER_GENERATORS counts."""
    vectors = read_raw(path)
    single = {name: values for name, values in vectors}
    if [name for name, _ in vectors].count("onoise_spectrum") != 1 or "frequency" not in single:
        raise BenchError(f"{path} holds no single noise spectrum")
    generators = [values for name, values in vectors if name.startswith("onoise_")
                  and any(kind in name.lower() for kind in FLICKER_GENERATORS)]
    if not generators:
        raise BenchError(f"{path} names no flicker generator, so the summary was not written")
    flicker = np.sum(generators, axis=0)
    total = single["onoise_spectrum"]
    if np.any(flicker > total * (1 + 1e-6)):
        raise BenchError(f"{path} has more flicker than total noise, so its vectors are misread")
    # v(ip, in) across the pins is twice the differential current times PIN_OHMS
    return single["frequency"], flicker / (2 * PIN_OHMS) ** 2, len(generators)


def bias_points(t, waves, phase_reference, period):
    """Tank voltages at BIAS_POINTS phases of one cycle before the first kick."""
    start = phase_reference
    points = []
    for k in range(BIAS_POINTS):
        when = start + k * period / BIAS_POINTS
        points.append({node: float(np.interp(when, t, waves[node])) for node in oscdeck.TANK_NODES})
    return points


def tank_noise(setup, band, bias):
    """(white density at the carrier of each bias point, flicker table, flicker generators found) of the I pins."""
    run = BlockRun(setup, "tank_noise")
    log = run.simulate("tank_noise", noise_deck(setup, band, bias))
    values = [float(v) for v in re.findall(r"(?m)^onoise_spectrum\s*=\s*(\S+)", log)]
    if len(values) != len(bias):
        raise BenchError(f"the tank .noise run gave {len(values)} of {len(bias)} figures")
    rows, counts = [], set()
    frequency = None
    for k in range(len(bias)):
        found, density, count = slow_pin_noise(run.folder / slow_file(k))
        if frequency is not None and not np.allclose(found, frequency, rtol=1e-9):
            raise BenchError(f"{slow_file(k)} has other frequencies than the first bias point")
        frequency = found
        rows.append(density.tolist())
        counts.add(count)
    if len(counts) != 1:
        raise BenchError(f"the bias points name different numbers of flicker generators: {sorted(counts)}")
    white = [v / (2 * PIN_OHMS) ** 2 for v in values]
    return white, {"frequency_hz": frequency.tolist(), "current_a2_per_hz": rows}, counts.pop()


# RUN ORDER

def run_deck(setup, name, text):
    BlockRun(setup).simulate(name, text)


# At fast_hot_low the divider run's own operating point went to NaN, as the sweeps' did before they were seeded.
def run_seeded(setup, name, text):
    """The deck seeded with its own operating point without self-heating, as the sweeps are."""
    run_deck(setup, name, oscdeck.seeded_deck(setup, name, text))


def oscillator_noise(setup, band):
    """The sensitivity run, then .noise at the tank voltages it passes through."""
    text, kick_times, stop = isf_deck(setup, band, 1 / 8.0e9)
    run_deck(setup, "isf", text)
    kick_times = [start + 1e-12 + KICK_WIDTH / 2 for start in kick_times]
    sensitivity, phase, period, t, waves = isf_from_run(setup, kick_times, stop)
    reference = model.first_rise(t, waves["ip"] - waves["in"], KICK_START - 3 * period)
    spectrum, flicker, generators = tank_noise(setup, band, bias_points(t, waves, reference, period))
    return {
        "band": band, "vctrl_v": setup.vmid, "frequency_hz": 1 / period,
        "kick_phase": phase.tolist(), "sensitivity_s_per_c": sensitivity.tolist(),
        "bias_phase": [k / BIAS_POINTS for k in range(BIAS_POINTS)], "current_a2_per_hz": spectrum,
        "flicker": dict(flicker, generators=generators), "cores": 2,
    }


class RunQueue:
    """Worker pool that starts the waiting run of lowest rank whenever a worker comes free, so that runs known only
    later, such as those in the preset band, can go ahead of runs already waiting."""

    def __init__(self, workers):
        self.pool = ThreadPoolExecutor(max_workers=workers)
        self.waiting = []
        self.lock = threading.Lock()
        self.order = itertools.count()

    def __enter__(self):
        return self

    def __exit__(self, kind, error, trace):
        if kind is not None:
            self.cancel()
        self.pool.shutdown(wait=True)

    def submit(self, rank, function, *arguments):
        job = Future()
        with self.lock:
            heapq.heappush(self.waiting, (rank, next(self.order), job, function, arguments))
        self.pool.submit(self.start_next)
        return job

    def start_next(self):
        with self.lock:
            _, _, job, function, arguments = heapq.heappop(self.waiting)
        if not job.set_running_or_notify_cancel():
            return
        try:
            job.set_result(function(*arguments))
        except BaseException as error:
            job.set_exception(error)

    def cancel(self):
        """Cancel every run still waiting. Those already running go on to their end."""
        with self.lock:
            for entry in self.waiting:
                entry[2].cancel()


def submit_runs(queue, setup, bands, jitter, divider):
    """The runs that need no band: the sweep decks' own operating points first, then the detector as the longest
    run, then the short block runs to fill the time until the sweeps can start."""
    jobs = {"decks": queue.submit(1, band_sweeps, setup, bands), "detector": queue.submit(1, detector_delay, setup)}
    if divider:
        jobs["divider_ls"] = queue.submit(2, slow_divider_delay, setup)
    for code in range(4):
        jobs[f"pump{code}"] = queue.submit(2, pump_current, setup, code)
    if jitter:
        jobs["pump_noise"] = queue.submit(2, pump_noise, setup, 0)
    jobs["banks"] = queue.submit(2, bank_capacitance, setup)
    jobs["filter"] = queue.submit(2, loopbench.filter_values, BlockRun(setup, "filter"))
    return jobs


def submit_sweeps(queue, setup, bands, decks):
    """Both sweeps of each band, outward from the middle band so that the preset band is known early, ahead of the
    short block runs still waiting. Returns each band's sweeps."""
    decks = dict(decks)
    sweeps = {}
    for band in sorted(bands, key=lambda band: abs(band - (BANDS - 1) / 2)):
        sweeps[band] = []
        for sweep in oscbench.SWEEPS:
            name = oscbench.run_name(band, sweep)
            if name not in decks:
                raise BenchError(f"the sweep decks hold no {name}")
            sweeps[band].append(queue.submit(1, run_deck, setup, name, decks[name]))
    return sweeps


def preset_band(setup, sweeps, bands):
    """Band nearest 8.0 GHz at vmid, taken as soon as the bands swept so far settle it."""
    middle = {}
    while True:
        for band, jobs in sweeps.items():
            if band not in middle and all(job.done() for job in jobs):
                for job in jobs:
                    job.result()
                middle[band] = band_middle(setup, band)
        band = settled_band(middle, bands)
        if band is not None:
            return band
        wait([job for band, jobs in sweeps.items() if band not in middle for job in jobs], return_when=FIRST_COMPLETED)


def submit_band_runs(queue, setup, band, jitter, wrong_mode, divider):
    """The runs in the preset band, ahead of every run still waiting, the sensitivity run first as the longest."""
    jobs = {}
    if jitter:
        jobs["oscillator_noise"] = queue.submit(0, oscillator_noise, setup, band)
    if divider:
        jobs["divider"] = queue.submit(0, run_seeded, setup, "divider", divider_deck(setup, band))
    if wrong_mode:
        jobs["wrong_mode"] = queue.submit(0, run_seeded, setup, "wrong_mode", wrong_mode_deck(setup, band))
    return jobs


def wait_for_runs(queue, jobs):
    """Wait for every run the loop parameters need, and stop the queue at the first failure. A failed
    cmldiv_ls run leaves a gap and a failed noise run leaves the loop parameters, so neither stops it."""
    needed = [job for name, job in jobs.items() if name not in ("divider_ls", "oscillator_noise", "decks")]
    done, _ = wait(needed, return_when=FIRST_EXCEPTION)
    failed = [job for job in done if not job.cancelled() and job.exception() is not None]
    if failed:
        queue.cancel()
        raise failed[0].exception()


# MAIN

def measure_parameters(setup, corner, jitter, workers, bands=tuple(range(BANDS)), wrong_mode=True, divider_s=None):
    """The block runs at setup.vmid, and the loop parameters fitted to them with the figures to print. With fewer
    bands the preset band is the nearest of those, and with divider_s the divider runs are left out and that
    delay (s) is taken for the whole chain."""
    bands = list(bands)
    with RunQueue(workers) as queue:
        jobs = submit_runs(queue, setup, bands, jitter, divider_s is None)
        sweeps = submit_sweeps(queue, setup, bands, jobs["decks"].result())
        jobs.update({oscbench.run_name(band, sweep): job for band, pair in sweeps.items()
                     for sweep, job in zip(oscbench.SWEEPS, pair)})
        band = preset_band(setup, sweeps, bands)
        jobs.update(submit_band_runs(queue, setup, band, jitter, wrong_mode, divider_s is None))
        wait_for_runs(queue, jobs)

        tuning = tuning_table(setup, bands)
        if lock_band(tuning, setup.vmid) != band:
            raise BenchError(f"band {band} was preset from the first sweeps, but the whole table gives band "
                             f"{lock_band(tuning, setup.vmid)}")
        offset = wrong_mode_offset(setup, band, tuning) if wrong_mode else None
        pump, reset = jobs["detector"].result()
        r1, c1, c2_lpf = jobs["filter"].result()
        bank = jobs["banks"].result()
        currents = [jobs[f"pump{code}"].result() for code in range(4)]
        pump_spectrum = jobs["pump_noise"].result() if jitter else None
        problems = []
        if divider_s is None:
            fast, stage = fast_divider_delay(setup)
            # The 4 GHz cmldiv is taken to have the delay of the 8 GHz one, because the whole chain's
            # operating point does not converge in one deck.
            try:
                divider = fast + stage + jobs["divider_ls"].result()
            except (BenchError, ValueError) as error:
                problems.append(f"no cmldiv_ls and tspc_div4 delay: {error}")
                divider = fast + stage
        else:
            divider = divider_s
        noise = jobs.get("oscillator_noise")

    readings = {"preset_band": band, "divider_delay_ps": divider * 1e12, "pump_delay_ps": pump * 1e12,
               "reset_ps": reset * 1e12}
    for code, (up, dn) in enumerate(currents):
        readings[f"icp_up_ua_c{code}"] = up * 1e6
        readings[f"icp_dn_ua_c{code}"] = dn * 1e6
    readings.update({"r1_kohm": r1 / 1e3, "c1_pf": c1 * 1e12, "c2_lpf_pf": c2_lpf * 1e12})
    for v, c in zip(bank["vctrl_v"], bank["capacitance_f"]):
        readings[f"c_bank_pf_{int(round(v * 100))}"] = c * 1e12
    if offset is not None:
        readings["wrong_mode_offset_pct"] = offset * 100

    base_up, base_dn = currents[0]
    base = (base_up + base_dn) / 2
    mismatch = np.mean([(up - dn) / ((up + dn) / 2) for up, dn in currents])
    parameters = {
        "corner": corner,
        "n": N,
        "icp_a": base,
        "icp_scale": [((up + dn) / 2) / base for up, dn in currents],
        "icp_mismatch": float(mismatch),
        "r1_ohm": r1,
        "c1_f": c1,
        "c2_f": c2_lpf + float(np.interp(setup.vmid, bank["vctrl_v"], bank["capacitance_f"])),
        "c2_lpf_f": c2_lpf,
        "bank_c": bank,
        "delay_s": divider + pump,
        "reset_s": reset,
        "vmid_v": setup.vmid,
        "window_v": list(WINDOW),
        "tuning": tuning,
        "start_s": 0.2e-6,
        "temperature_c": float(os.environ.get("SIGNOFF_TEMP") or netlists_temperature(corner)),
        "run": "",
    }
    if offset is not None:
        parameters["wrong_mode_offset"] = offset

    if problems:
        parameters["gaps"] = problems
    jitter_inputs = (noise, pump_spectrum) if jitter else None
    return parameters, readings, jitter_inputs


def add_noise(parameters, inputs):
    noise, pump_spectrum = inputs
    parameters["oscillator_noise"] = noise.result()
    parameters["pump_noise"] = pump_spectrum


def source_commit():
    """The commit being run, marked when tracked files differ from it. The tables are this bench's own output, which
    it never reads, so `make tables` writing one corner does not mark the next."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        return "a tree outside git"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", ".",
                              ":(exclude)herqua/model/tables"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    return f"commit {head.stdout.strip()}" + (" with local changes" if changed else "")


def parameters_text(parameters):
    """JSON with the run that made it on the first line, so that a committed table names its generator there."""
    rest = {key: value for key, value in parameters.items() if key != "run"}
    body = ",\n".join(f"{json.dumps(key)}: {json.dumps(value)}" for key, value in rest.items())
    return "{" + f'"run": {json.dumps(parameters["run"])},\n' + body + "}\n"


def netlists_temperature(corner):
    import corner as corners
    return corners.corner(corner)["temp"]


def figures(parameters, jitter):
    survey = model.survey(parameters)
    emit("pm_deg", survey.pm_deg)
    print(f"# least margin in band {survey.pm_band} at {survey.pm_vctrl:.2f} V "
          f"({survey.pm_kvco / 1e6:.1f} MHz/V, code {model.ICP_CODE_BY_BAND[survey.pm_band]})")
    for band, margin in enumerate(survey.pm_by_band):
        print(f"# band {band}: margin {margin:.2f} deg, local Kvco {survey.kvco_min[band] / 1e6:.1f} to "
              f"{survey.kvco_max[band] / 1e6:.1f} MHz/V, chord {survey.kvco_chord[band] / 1e6:.1f} MHz/V")
    emit("crossover_min_mhz", survey.crossover_min_hz / 1e6)
    emit("crossover_max_mhz", survey.crossover_max_hz / 1e6)
    emit("gain_spread", survey.gain_spread)
    print(f"# bands that lock between 7.8 and 8.2 GHz: {', '.join(str(b) for b in survey.locking_bands)}")
    print(f"# pump codes by band {model.ICP_CODE_BY_BAND}, this corner's gains would choose {model.choose_codes(parameters)}")
    if jitter:
        result = model.jitter(parameters)
        emit("jitter_ps", result.total_s * 1e12)
        for source, value in result.by_source_s.items():
            emit(f"jitter_{source}_fs", value * 1e15)
        emit("jitter_without_flicker_ps", model.jitter(parameters, flicker="none").total_s * 1e12)
        emit("flicker_corner_khz", result.flicker_corner_hz / 1e3)
        emit("pin_flicker_corner_khz", model.pin_flicker_corner(parameters) / 1e3)
        # The sensitivity's mean of a symmetric differential tank is near zero, and the noise's sign over the cycle
        # is lost in a density, so the same noise is also carried through |h| as a bound.
        bound = model.jitter(parameters, flicker="aligned")
        emit("flicker_bound_corner_khz", bound.flicker_corner_hz / 1e3)
        emit("jitter_flicker_bound_ps", bound.total_s * 1e12)
        print("# jitter is an estimate from sensitivity functions and device noise, not from a noisy transient")
        print("# it leaves out noise that moves the tank's capacitance (varactor taps, bank bias, amplitude through "
              "the junctions), supply noise and the reference's own noise above its floor")


def lock_time(path):
    script = ROOT / "benches" / "logic" / "coldstart.py"
    if not script.exists():
        print(f"model bench: {script.relative_to(ROOT)} is missing, so lock_us and locked_us can't be measured",
              file=sys.stderr)
        return False
    done = subprocess.run([sys.executable, str(script), str(path)], cwd=ROOT, capture_output=True, text=True)
    sys.stderr.write(done.stderr)
    for line in done.stdout.splitlines():
        if line.startswith("reference "):
            print(f"# cold start at {line}")
    found = {name: re.findall(rf"(?m)^{name}\s*=\s*(\S+)\s*$", done.stdout) for name in ("lock_us", "locked_us")}
    for name, values in found.items():
        if values:
            emit(name, float(values[-1]))
    if done.returncode or not all(found.values()):
        counts = ", ".join(f"{len(values)} {name} lines" for name, values in found.items())
        print(f"coldstart.py ended with code {done.returncode} and {counts}", file=sys.stderr)
        return False
    return True


def margin_check():
    """The filter as drawn, fitted from its own impedance run at this corner, in the loop of the committed tuning
    table of the same corner (pump, delay, banks and oscillator gain of the run that the table names). Prints
    the least phase margin over every band and the window. It takes seconds, so the row filter_margin catches a
    slip in the filter without the whole model bench."""
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    netlists.check_runs()
    setup = oscdeck.Setup("margin")
    setup.niceness = 0
    table = ROOT / "herqua" / "model" / "tables" / f"{corner}.json"
    data = json.loads(table.read_text())
    r1, c1, c2_lpf = loopbench.filter_values(BlockRun(setup, "filter"))
    bank = data["bank_c"]
    data.update({"r1_ohm": r1, "c1_f": c1, "c2_lpf_f": c2_lpf,
                 "c2_f": c2_lpf + float(np.interp(data["vmid_v"], bank["vctrl_v"], bank["capacitance_f"]))})
    survey = model.survey(model.LoopParameters(data))
    print(f"# filter fitted at {corner}: R1 {r1 / 1e3:.3f} kOhm, C1 {c1 * 1e12:.3f} pF, C2 {c2_lpf * 1e15:.1f} fF of "
          f"its own; the rest of the loop from {table.relative_to(ROOT)} ({data['run']})")
    print(f"# least margin in band {survey.pm_band} at {survey.pm_vctrl:.2f} V")
    emit("margin_check_pm_deg", survey.pm_deg)
    return 0


def main():
    netlists.yield_to_closed_loop()
    parser = argparse.ArgumentParser()
    parser.add_argument("--tables", help="write the fitted parameters to this tuning table as well")
    parser.add_argument("--no-jitter", action="store_true", help="skip the sensitivity and noise runs at tt")
    parser.add_argument("--jobs", type=int, default=WORKERS, choices=range(1, 9), help="ngspice runs at a time")
    parser.add_argument("--margin-check", action="store_true",
                        help="only the filter's impedance run, in the loop of the committed table at this corner")
    arguments = parser.parse_args()
    if arguments.margin_check:
        return margin_check()

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    jitter = corner == "tt" and not arguments.no_jitter
    setup = oscdeck.Setup("model")
    setup.vmid = oscbench.corner_vmid()
    setup.niceness = 0
    started = time.time()
    commit = source_commit()
    try:
        parameters, measured, jitter_inputs = measure_parameters(setup, corner, jitter, arguments.jobs)
    except (BenchError, ValueError, SystemExit) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    emit("vmid_v", setup.vmid)
    for name, value in measured.items():
        emit(name, value)

    parameters["run"] = (f"generated by benches/model/model.py at {corner} on {commit} from runs of the schematic "
                         f"cells with the extracted bank")
    if parameters.get("gaps"):
        parameters["run"] += ", with delay_s short of the stages named in gaps"
    path = setup.folder / "parameters.json"
    destinations = [path] + ([Path(arguments.tables)] if arguments.tables else [])
    for destination in destinations:
        destination.write_text(parameters_text(parameters))
    model.LoopParameters.load(path)
    if parameters.get("gaps"):
        # A table with a gap is kept for the logic bench, which hardly feels the delay, but no figure is printed.
        for gap in parameters["gaps"]:
            print(f"model bench: {gap}", file=sys.stderr)
        emit("cpu_min", netlists.cpu_minutes(), 3)
        return 1
    if jitter:
        # The loop parameters are written first, so that a failed noise run leaves them for the tables.
        try:
            add_noise(parameters, jitter_inputs)
        except (BenchError, ValueError, SystemExit) as error:
            print(f"model bench: the noise runs failed: {error}", file=sys.stderr)
            return 1
        for destination in destinations:
            destination.write_text(parameters_text(parameters))

    figures(model.LoopParameters(parameters), jitter)
    ok = lock_time(path)
    emit("model_wall_s", round(time.time() - started))
    emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
