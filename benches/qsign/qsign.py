#!/usr/bin/env python3
import argparse
import re
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError, emit  # noqa: E402

BANDS = (0, 8, 15)
CHECK_BAND = 8  # the short check's band, the middle one
SEEDS = {"wanted": 1, "wrong": -1}  # mode sign that each seed starts
TSTOP = 10e-9
JUDGED = 6e-9  # the judged window runs from here to the end
SEGMENT = 1e-9  # the mode is read over every ns of the judged window
LOW = 0.1  # q levels as shares of vdd
HIGH = 0.9
VECTORS = oscdeck.TANK_NODES + ["qsign"]
SYNCHRONISER = "sg13g2_dfrbp_1"

PEAK_FIGURES = [("vce", "vce_peak_v"), ("hv_vds", "mos_vds_peak_v"), ("hv_vgd", "mos_vgd_peak_v"),
                ("lv_vds", "lv_vds_peak_v"), ("lv_vgd", "lv_vgd_peak_v")]


def run_name(band, seed):
    return f"band{band:02d}_{seed}"


# DECKS

def with_synchroniser(setup, text):
    """The deck with the logic's synchroniser flop on q, its clock held low."""
    library = ""
    if f".subckt {SYNCHRONISER}" not in setup.netlist.read_text().lower() and str(oscdeck.STDCELLS) not in text:
        library = f'.include "{oscdeck.STDCELLS}"\n'
    # The operating point without self-heating fails at slow_bcs with the flop on vdd, so the flop's supply comes up
    # in the first 50 ps instead, as in the divider bench.
    flop = ("* SYNCHRONISER\n"
            "vsupply_sync vdd_sync 0 pwl(0 0 50p {vdd})\n"
            f"xsync sync sync_n 0 qsign vdd_sync vdd_sync 0 {SYNCHRONISER}\n\n")
    options = text.index(".options")
    return text[:options] + library + flop + text[options:]


def decks(setup, vmid, devices, bands=BANDS):
    found = []
    for band in bands:
        for seed in SEEDS:
            name = run_name(band, seed)
            text = oscdeck.oscillator_deck(setup, band, vmid, TSTOP, f"{name}.txt", VECTORS, devices,
                                           solver="klu", seed=seed)
            found.append((name, with_synchroniser(setup, text)))
    return found


# JUDGEMENT

def held_mode(t, waves, sign):
    """Phases over each segment of the judged window, and whether every one holds the given mode."""
    phases, held = [], True
    for start in np.arange(JUDGED, TSTOP - SEGMENT / 2, SEGMENT):
        keep = (t >= start) & (t <= start + SEGMENT)
        segment = {node: wave[keep] for node, wave in waves.items()}
        try:
            found, phase = oscdeck.mode_sign(t[keep], segment)
        except ValueError:
            found, phase = 0, float("nan")
        phases.append(phase)
        held = held and found == sign
    return phases, held


def settling_time(t, q, vdd, sign):
    """Time after which q stays at its level for the mode, or None when it is not there at the end."""
    level = q <= LOW * vdd if sign == 1 else q >= HIGH * vdd
    if not level[-1]:
        return None
    away = np.flatnonzero(~level)
    return float(t[0] if away.size == 0 else t[away[-1] + 1])


class Verdict(NamedTuple):
    read: bool
    sign_error: bool
    settled: float | None  # only for a run that held its mode


def judge(folder, band, seed, vdd):
    sign = SEEDS[seed]
    try:
        t, waves = oscdeck.read_run(folder / f"{run_name(band, seed)}.txt", VECTORS, TSTOP)
        if not all(np.all(np.isfinite(wave)) for wave in [t, *waves.values()]):
            raise ValueError(f"{run_name(band, seed)}.txt holds a value that is not finite")
    except (BenchError, ValueError) as error:
        print(f"band {band} {seed}: {error}, so the run is not judged (error)", file=sys.stderr)
        return Verdict(read=False, sign_error=True, settled=None)

    phases, held = held_mode(t, waves, sign)
    settled = settling_time(t, waves["qsign"], vdd, sign)
    judged = t >= JUDGED
    q_low, q_high = float(np.min(waves["qsign"][judged])), float(np.max(waves["qsign"][judged]))

    phase_text = f"{np.nanmin(phases):.1f} to {np.nanmax(phases):.1f} deg" if np.any(np.isfinite(phases)) \
        else "not read"
    window = f"{JUDGED * 1e9:.0f} to {TSTOP * 1e9:.0f} ns"
    text = f"# band {band} {seed} seed: phase {phase_text} over {window}, q {q_low:.3f} to {q_high:.3f} V"
    if not held:
        text += f", the oscillator did not hold the {seed} mode over {window}, so the run is not judged (error)"
        error, settled = True, None
    elif settled is None:
        text += f", q never reached its {'low' if sign == 1 else 'high'} level (error)"
        error = True
    else:
        text += f", settled at {settled * 1e9:.3f} ns"
        error = settled > JUDGED
        if error:
            text += ", after the judged window began (error)"
    print(text)
    return Verdict(read=True, sign_error=error, settled=settled)


def figures(verdicts):
    """sign_errors and settling_ns of the runs, or None when a run could not be read."""
    if not all(verdict.read for verdict in verdicts):
        return None
    found = {"sign_errors": sum(int(verdict.sign_error) for verdict in verdicts)}
    settling = [verdict.settled for verdict in verdicts if verdict.settled is not None]
    if settling:
        found["settling_ns"] = max(settling) * 1e9
    return found


def report_peaks(logs, devices):
    """Print the peaks, and return the junction faults."""
    logs = list(logs)
    worst, switches = {}, []
    for log in logs:
        for label, (value, path) in oscdeck.read_peaks(log).items():
            if label not in worst or value > worst[label][0]:
                worst[label] = (value, path)
        switches += [float(value) for value in re.findall(r"(?im)^peak vce xqsign\.xql[pn] (\S+)\s*$", log)]
    if switches:
        print(f"# shifter switches xqlp and xqln: {max(switches):.3f} V of Vce at most")
    for label, figure in PEAK_FIGURES:
        if label in worst:
            value, path = worst[label]
            print(f"# {figure} at {path}")
            emit(figure, value)
    return oscdeck.report_junctions(oscdeck.junction_peaks(logs, devices))


# MAIN

def main():
    netlists.yield_to_closed_loop()

    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    parser.add_argument("--check", action="store_true",
                        help=f"only band {CHECK_BAND} in both modes, at SIGNOFF_CORNER or tt, failing on a sign error")
    arguments = parser.parse_args()
    bands = (CHECK_BAND,) if arguments.check else BANDS
    if arguments.check:
        netlists.check_runs()

    start = time.time()
    setup = oscdeck.Setup("qsign")
    vdd, _ = netlists.supplies()
    vmid = vdd / 2
    qsign = [instance for instance in oscdeck.top_instances(0) if instance[0] == "xqsign"]
    devices = oscdeck.walk_devices(setup.subckts, qsign)
    try:
        seeded = oscdeck.seeded_decks(setup, decks(setup, vmid, devices, bands), arguments.jobs)
        logs = oscdeck.run_decks(setup.folder, seeded, arguments.jobs)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1

    verdicts = [judge(setup.folder, band, seed, vdd) for band in bands for seed in SEEDS]
    found = figures(verdicts)
    if found is None:
        unread = sum(not verdict.read for verdict in verdicts)
        print(f"{unread} of {len(verdicts)} runs could not be read, so the bench gives no figures", file=sys.stderr)
        return 1

    emit("vmid_v", vmid)
    try:
        junction_faults = report_peaks(logs.values(), devices)
    except BenchError as error:
        print(error, file=sys.stderr)
        return 1
    emit("sign_errors", found["sign_errors"])
    if "settling_ns" in found:
        unsettled = sum(verdict.settled is None for verdict in verdicts)
        if unsettled:
            print(f"# settling_ns is the worst of the runs that held their mode and settled, {unsettled} did not")
        emit("settling_ns", found["settling_ns"])
    emit("qsign_wall_s", round(time.time() - start))
    emit("cpu_min", netlists.cpu_minutes(), 3)
    if arguments.check and found["sign_errors"]:
        print(f"qsign read the wrong sign in {found['sign_errors']} of {len(verdicts)} runs of band {CHECK_BAND}")
        return 1
    return 1 if junction_faults else 0


if __name__ == "__main__":
    sys.exit(main())
