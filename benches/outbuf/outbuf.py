#!/usr/bin/env python3
import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit, measure  # noqa: E402

RUNS = ROOT / "build" / "outbuf_runs"
CORNERS = ["tt", "slow", "fast", "slow_cold", "fast_hot_low", "fast_hot_high"]

FREQUENCY = 8e9
PERIOD = 1 / FREQUENCY
TSTOP = 5e-9
WINDOW = 2e-9  # judged window at the end of the run
MAX_STEP = 1e-12
LOAD = oscdeck.OUTPUT_LOAD

# TANK MODEL
# Each tank is one side of the coil (0.3 nH with Q = 11 at 8 GHz) against the tank capacitance that resonates it at
# 8 GHz with today's outbuf on it, and a sinusoidal current across the pair of sides. The other tank loads (bank,
# cores, divbuf) are lumped into that capacitance. The drive gives about 0.24 V peak a side, the swing of ip at band 8
# in the iq bench's nominal run at tt.
COIL = 0.3e-9
COIL_LOSS = 1.371
TANK_CAP = 1.306e-12
DRIVE = 1.45e-3

VCE_MAX = oscdeck.VCE_MAX
VCEV_MAX = oscdeck.VCEV_MAX
EDGE_MAX = 25.0  # ps, 20-80% into the load at every corner
SUPPLY_MAX = 5.1  # mA from vcc a buffer at tt
SPREAD_LIMIT = 0.5e-12  # largest spread of one run's edge skews before the run is judged garbled
FOLLOWER_SHARE_MIN = 0.1  # least collector current of a follower against its own mean


# SKEW MEASURE

def edge_skews(t, i, q, frequency=FREQUENCY):
    """Mean I-to-Q skew (s) of the rising and the falling zero crossings, Q lagging I by a quarter period reading
    zero and a later Q reading positive."""
    period = 1 / frequency
    skews = {}
    for edge in ("rise", "fall"):
        i_edges = measure.fine_crossings(t, i, 0.0, edge)
        q_edges = measure.fine_crossings(t, q, 0.0, edge)
        if i_edges.size < 4 or q_edges.size < 4:
            raise ValueError(f"fewer than four {edge} crossings on I or Q")
        measured = np.mean(np.diff(i_edges))
        if abs(measured * frequency - 1) > 0.01:
            raise ValueError(f"I {edge} edges {measured * 1e12:.2f} ps apart, not {period * 1e12:.2f} ps")
        following = np.searchsorted(q_edges, i_edges)
        paired = following < q_edges.size
        offsets = q_edges[following[paired]] - i_edges[paired] - period / 4
        if offsets.size < 3:
            raise ValueError(f"fewer than three {edge} edges of Q follow an edge of I")
        if np.ptp(offsets) > SPREAD_LIMIT:
            raise ValueError(f"{edge} skews spread over {np.ptp(offsets) * 1e12:.2f} ps")
        skew = float(np.mean(offsets))
        if abs(skew) > period / 8:
            raise ValueError(f"Q {edge} edges {skew * 1e12:+.1f} ps off a quarter period behind I")
        skews[edge] = skew
    return skews


def degrees(seconds, frequency=FREQUENCY):
    return seconds * frequency * 360


# DECKS

def read_cell(cell):
    subckts = oscdeck.read_subckts(cell)
    if "outbuf" not in subckts:
        raise BenchError(f"{cell} holds no outbuf")
    return subckts


def instances():
    table = [
        ("xoutbuf_i", "ipb inb outi_p outi_n vbn vcc_i 0", "outbuf"),
        ("xoutbuf_q", "qpb qnb outq_p outq_n vbn vcc_q 0", "outbuf"),
        ("xiref", "vbn ibcp 0 vcc vdd 0", "iref"),
    ]
    return [(name, nodes.split(), model) for name, nodes, model in table]


# The input followers are the buffer's HBTs whose base is one of its two inputs. Their collector current is read
# from the kit's VBIC instance inside each npn13G2, so it carries no junction charging current.
def followers(subckts):
    """Collector-current vectors of the input followers of both buffers, by device path."""
    body = subckts["outbuf"]
    inputs = body["ports"][:2]
    found = {}
    for buffer, _, model in instances():
        if model != "outbuf":
            continue
        for name, nodes, kind in body["instances"]:
            if oscdeck.device_kind(kind) in ("npn", "npnv") and nodes[1] in inputs:
                found[f"{buffer}.{name}"] = f"@q.{buffer}.{name}.q{kind}[ic]"
    if not found:
        raise BenchError("outbuf has no input follower")
    return found


def hbts(subckts):
    return [(path, kind, nodes) for path, kind, nodes in oscdeck.walk_devices(subckts, instances())
            if kind in ("npn", "npnv")]


def header(corner, seed):
    text = corners.header(corner, mismatch=seed is not None)
    return text + (f".option seed={seed}\n" if seed is not None else "")


def tank(side, positive, negative, phase, drive):
    return [f"* {side.upper()} TANK",
            f"lcoil_{side}p {positive} coil_{side}p {COIL}",
            f"rcoil_{side}p coil_{side}p vcc {COIL_LOSS}",
            f"lcoil_{side}n {negative} coil_{side}n {COIL}",
            f"rcoil_{side}n coil_{side}n vcc {COIL_LOSS}",
            f"ctank_{side}p {positive} vcc {TANK_CAP}",
            f"ctank_{side}n {negative} vcc {TANK_CAP}",
            f"idrive_{side} {negative} {positive} sin(0 {drive} {FREQUENCY} 0 0 {phase})",
            f"vin_{side}p {positive} {positive}b 0",
            f"vin_{side}n {negative} {negative}b 0", ""]


def common(corner, seed, cell):
    lines = ["Herqua output buffers, I and Q", header(corner, seed),
             f'.include "{cell}"', f'.include "{ROOT / "cells" / "iref.sp"}"', "",
             "* SUPPLIES", "vsupply_cc vcc 0 {vcc}", "vsupply_dd vdd 0 {vdd}",
             "vsense_i vcc vcc_i 0", "vsense_q vcc vcc_q 0", "",
             "* BIAS",
             "xpump_in ibcp ibcp vdd vdd sg13_lv_pmos " + oscdeck.PARAMETERS["sg13_lv_pmos"],
             "cwire_vbn vbn 0 30f", "cwire_ibcp ibcp 0 5f",
             "* The operating point with the reference converges only with a shunt on every node.",
             ".options rshunt=1e10", "", "* BUFFERS"]
    lines += [f"{name} {' '.join(nodes)} {model}" for name, nodes, model in instances()]
    lines += ["", "* LOADS"] + [f"cload_{node} {node} 0 {LOAD}" for node in ("outi_p", "outi_n", "outq_p", "outq_n")]
    return lines


def transient_deck(corner, seed, cell, devices, drive=DRIVE, data="wave.txt"):
    lines = common(corner, seed, cell)
    lines += [""] + tank("i", "ip", "in", 0, drive) + tank("q", "qp", "qn", -90, drive)
    nodes = sorted({node for _, _, device in devices for node in device[:3] if node != "0"})
    currents = list(followers(read_cell(cell)).values())
    vectors = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(outi_p)", "v(outi_n)", "v(outq_p)", "v(outq_n)",
               "i(vin_ip)", "i(vsense_i)", "i(vsense_q)"] + [f"v({node})" for node in nodes] + currents
    lines += [".options method=trap", "", ".control", "set num_threads=1", "set numdgt=10",
              "save all " + " ".join(currents), f"tran {MAX_STEP} {TSTOP} 0 {MAX_STEP}",
              "linearize", f"wrdata {data} " + " ".join(vectors), ".endc", ".end", ""]
    return "\n".join(lines), vectors


# The inputs are held at vcc by ideal sources that drive the pair differentially, half a volt each side.
def admittance_deck(corner, cell):
    lines = common(corner, None, cell)
    lines += ["", "* INPUT DRIVE",
              "vac_ip ipb 0 dc {vcc} ac 0.5", "vac_in inb 0 dc {vcc} ac 0.5 180",
              "vac_qp qpb 0 dc {vcc} ac 0.5", "vac_qn qnb 0 dc {vcc} ac 0.5 180",
              "", ".control", "set num_threads=1", "set numdgt=10",
              f"ac lin 1 {FREQUENCY} {FREQUENCY}",
              "let susceptance = -imag(i(vac_ip))/0.5", "print susceptance", ".endc", ".end", ""]
    return "\n".join(lines)


# RUNS

# A data file left by an earlier run would be read as this run's, so each deck's goes before the decks run.
def clear_data(base, names):
    for name in names:
        (Path(base) / f"{name}.txt").unlink(missing_ok=True)


def read_wave(path, vectors, stop=TSTOP):
    table = measure.read_table(path, len(vectors))
    if table[-1, 0] < 0.999 * stop:
        raise BenchError(f"{path} stops at {table[-1, 0]:.4g} s of {stop:.4g} s")
    keep = table[:, 0] >= stop - WINDOW
    return table[keep, 0], {vector: table[keep, column + 1] for column, vector in enumerate(vectors)}


def edge_times(t, v):
    low, high = float(np.min(v)), float(np.max(v))
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    times = {}
    for edge, start, end in (("rise", lower, upper), ("fall", upper, lower)):
        starts = measure.crossings(t, v, start, edge)
        ends = measure.crossings(t, v, end, edge)
        spans = [ends[ends > begin][0] - begin for begin in starts if np.any(ends > begin)]
        if not spans:
            raise ValueError(f"no full {edge} edge")
        times[edge] = float(np.mean(spans))
    return times


def fundamental(t, v):
    phasor = np.exp(-2j * math.pi * FREQUENCY * t)
    return 2 * np.trapezoid(v * phasor, t) / (t[-1] - t[0])


def follower_currents(t, waves):
    """Least collector current of any follower (A), the followers' mean (A), and the least ratio of a follower's
    least current to its own mean."""
    currents = {name: wave for name, wave in waves.items() if name.startswith("@q.") and name.endswith("[ic]")}
    if not currents:
        raise BenchError("no follower collector current in the run")
    least, means, shares = [], [], []
    for name, wave in currents.items():
        if not np.all(np.isfinite(wave)):
            raise BenchError(f"{name} is not finite")
        mean = float(np.trapezoid(wave, t) / (t[-1] - t[0]))
        if mean <= 0:
            raise BenchError(f"{name} carries no mean current")
        least.append(float(np.min(wave)))
        means.append(mean)
        shares.append(float(np.min(wave)) / mean)
    return min(least), float(np.mean(means)), min(shares)


def node_voltage(waves, node):
    return 0.0 if node == "0" else waves[f"v({node})"]


def analyse(t, waves, devices):
    tank_i = waves["v(ip)"] - waves["v(in)"]
    tank_q = waves["v(qp)"] - waves["v(qn)"]
    out_i = waves["v(outi_p)"] - waves["v(outi_n)"]
    out_q = waves["v(outq_p)"] - waves["v(outq_n)"]
    tank_skews = edge_skews(t, tank_i, tank_q)
    out_skews = edge_skews(t, out_i, out_q)
    edges = edge_times(t, waves["v(outi_p)"])
    current = fundamental(t, waves["i(vin_ip)"])
    voltage = fundamental(t, waves["v(ip)"])
    figures = {
        "tank_peak_v": float(np.ptp(waves["v(ip)"]) / 2),
        "tank_skew_rise_ps": tank_skews["rise"] * 1e12,
        "tank_skew_fall_ps": tank_skews["fall"] * 1e12,
        "skew_rise_ps": out_skews["rise"] * 1e12,
        "skew_fall_ps": out_skews["fall"] * 1e12,
        "rise_20_80_ps": edges["rise"] * 1e12,
        "fall_20_80_ps": edges["fall"] * 1e12,
        "swing_per_side_v": float(np.ptp(waves["v(outi_p)"])),
        "common_mode_v": float(np.mean(waves["v(outi_p)"] + waves["v(outi_n)"]) / 2),
        "supply_i_ma": float(np.mean(waves["i(vsense_i)"])) * 1e3,
        "supply_q_ma": float(np.mean(waves["i(vsense_q)"])) * 1e3,
        "cin_large_ff": float((current / voltage).imag / (2 * math.pi * FREQUENCY)) * 1e15,
    }
    least, mean, share = follower_currents(t, waves)
    figures["follower_least_ua"] = least * 1e6
    figures["follower_mean_ua"] = mean * 1e6
    figures["follower_least_share"] = share
    if "v(xoutbuf_i.basep)" in waves:
        figures["base_share"] = float(np.ptp(waves["v(xoutbuf_i.basep)"]) / np.ptp(waves["v(ip)"]))
    groups = (("npn", "xoutbuf", "vce_peak_v"), ("npnv", "xoutbuf", "vcev_peak_v"),
              ("npn", "xiref", "iref_vce_peak_v"))
    for kind, prefix, label in groups:
        peaks = [float(np.max(node_voltage(waves, nodes[0]) - node_voltage(waves, nodes[2])))
                 for path, found, nodes in devices if found == kind and path.startswith(prefix)]
        figures[label] = max(peaks) if peaks else 0.0
    return figures


def seed_skews(seed_figures):
    """Output skew figures by name from the analyses of the mismatch seeds, by seed."""
    if not seed_figures:
        raise BenchError("no mismatch seeds")
    figures = {}
    for seed, found in seed_figures.items():
        for edge in ("rise", "fall"):
            figures[f"skew_{edge}_ps_s{seed}"] = found[f"skew_{edge}_ps"]
            figures[f"tank_skew_{edge}_ps_s{seed}"] = found[f"tank_skew_{edge}_ps"]

    for edge in ("rise", "fall"):
        values = np.array([found[f"skew_{edge}_ps"] for found in seed_figures.values()])
        if np.unique(values).size < values.size:
            raise BenchError(f"two mismatch seeds gave the same {edge} skew")
        rms = float(np.sqrt(np.mean(values ** 2)))
        figures[f"skew_{edge}_rms_ps"] = rms
        figures[f"skew_{edge}_worst_ps"] = measure.worst(values)
        figures[f"skew_{edge}_rms_deg"] = degrees(rms * 1e-12)
        figures[f"skew_{edge}_worst_deg"] = degrees(measure.worst(values) * 1e-12)
    return figures


def limits_broken(corner, figures):
    broken = []
    for label in ("vce_peak_v", "iref_vce_peak_v"):
        if figures[label] >= VCE_MAX:
            broken.append(f"{corner}: npn13G2 Vce reaches {figures[label]:.3f} V ({label})")
    if figures["vcev_peak_v"] >= VCEV_MAX:
        broken.append(f"{corner}: npn13G2v Vce reaches {figures['vcev_peak_v']:.3f} V")
    for edge in ("rise", "fall"):
        if figures[f"{edge}_20_80_ps"] >= EDGE_MAX:
            broken.append(f"{corner}: {edge} takes {figures[f'{edge}_20_80_ps']:.1f} ps")
    if figures["follower_least_share"] < FOLLOWER_SHARE_MIN:
        broken.append(f"{corner}: a follower falls to {figures['follower_least_share']:.3f} of its mean current")
    if corner == "tt" and max(figures["supply_i_ma"], figures["supply_q_ma"]) > SUPPLY_MAX:
        broken.append(f"tt: a buffer draws {max(figures['supply_i_ma'], figures['supply_q_ma']):.2f} mA")
    return broken


# MAIN

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--count", type=int, default=20, help="mismatch seeds 1 to count at tt")
    parser.add_argument("--corners", nargs="*", default=CORNERS)
    parser.add_argument("--cell", type=Path, default=ROOT / "cells" / "outbuf.sp")
    parser.add_argument("--label", default="current")
    parser.add_argument("--drive", type=float, default=DRIVE * 1e3, help="tank drive, mA peak")
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    arguments = parser.parse_args()

    cell = arguments.cell.resolve()
    drive = arguments.drive * 1e-3
    base = RUNS / arguments.label
    try:
        subckts = read_cell(cell)
        subckts.update(oscdeck.read_subckts(ROOT / "cells" / "iref.sp"))
        devices = hbts(subckts)
        decks = []
        for corner in arguments.corners:
            decks.append((f"{corner}_nominal", transient_deck(corner, None, cell, devices, drive,
                                                              f"{corner}_nominal.txt")[0]))
            decks.append((f"{corner}_admittance", admittance_deck(corner, cell)))
        vectors = transient_deck("tt", None, cell, devices)[1]
        seeds = list(range(1, arguments.count + 1))
        decks += [(f"tt_seed{seed:02d}", transient_deck("tt", seed, cell, devices, drive, f"tt_seed{seed:02d}.txt")[0])
                  for seed in seeds]
        base.mkdir(parents=True, exist_ok=True)
        clear_data(base, [name for name, _ in decks])
        logs = oscdeck.run_decks(base, decks, arguments.jobs)
        broken = []

        for corner in arguments.corners:
            t, waves = read_wave(base / f"{corner}_nominal.txt", vectors)
            figures = analyse(t, waves, devices)
            susceptance = float(re.search(r"(?m)^susceptance\s*=\s*(\S+)", logs[f"{corner}_admittance"])[1])
            figures["cin_small_ff"] = susceptance / (2 * math.pi * FREQUENCY) * 1e15
            for name, value in figures.items():
                emit(f"{name}_{corner}", value)
            broken += limits_broken(corner, figures)

        seed_figures = {}
        for seed in seeds:
            t, waves = read_wave(base / f"tt_seed{seed:02d}.txt", vectors)
            seed_figures[seed] = analyse(t, waves, devices)
        skews = seed_skews(seed_figures)
    except (BenchError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    for name, value in skews.items():
        emit(name, value)

    for problem in broken:
        print(problem, file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
