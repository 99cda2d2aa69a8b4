#!/usr/bin/env python3
import argparse
import os
import resource
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from common import ROOT, STDCELL, cells, header, label, run, supplies

sys.path.insert(0, str(ROOT))
import corner as corners  # noqa: E402  (benches/corner.py, on the path through common)

PERIOD = 4e-9
EDGE = 30e-12
SOURCE_OHMS = 100
FIRST_EDGE = 2e-9           # the reference's first rising edge
LEAD = PERIOD / 4           # each cycle is read from 1 ns before its reference edge, away from every edge
CYCLES = 12                 # the last cycle is read, and the one before it shows that the start has settled
STEP = 5e-12
OFFSETS_PS = (-30.0, 0.0, 30.0)
TAILS = 10                  # 10 x 4.5 mA stands for the tails on vbn, as in static.py
PHASE_OK_LOAD = 10e-15
SETTLE_FRACTION = 0.02      # the last two cycles agree within 2% of Icp times 1 ps (a null shift of 0.02 ps)
MIN_POINTS = 20             # time points a cycle at the least
JOBS = 2
SIGNOFF_BY_PROCESS = {"tt": "tt", "ss": "slow", "ff": "fast"}
TABLES = ROOT / "herqua" / "model" / "tables"


class NullError(RuntimeError):
    pass


# ANALYSIS

def read_trace(path, columns):
    """Time and the named columns of a wrdata file of that many vectors, raising on a short or garbled file."""
    path = Path(path)
    if not path.exists():
        raise NullError(f"{path} is missing")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise NullError(f"{path} is garbled: {error}") from None
    if table.shape[1] != 2 * columns:
        raise NullError(f"{path} holds {table.shape[1]} columns, not {2 * columns}")
    if table.shape[0] < MIN_POINTS:
        raise NullError(f"{path} holds {table.shape[0]} points")
    if not np.all(np.isfinite(table)):
        raise NullError(f"{path} holds NaN or infinity")
    t = table[:, 0]
    if any(not np.array_equal(t, table[:, 2 * k]) for k in range(1, columns)):
        raise NullError(f"{path} holds vectors on different time points")
    return t, [table[:, 2 * k + 1] for k in range(columns)]


def _check_trace(t, values):
    t = np.asarray(t, dtype=float)
    values = [np.asarray(v, dtype=float) for v in values]
    if t.ndim != 1 or t.size < 2 or any(v.shape != t.shape for v in values):
        raise NullError("a trace needs matching time and value arrays of two points or more")
    if not np.all(np.isfinite(t)) or any(not np.all(np.isfinite(v)) for v in values):
        raise NullError("a trace holds NaN or infinity")
    if np.any(np.diff(t) < 0):
        raise NullError("a trace's time goes backwards")
    return t, values


def _window(t, values, start, end, min_points):
    """Points of the trace within [start, end] with values interpolated at both ends."""
    slack = 1e-15                 # a femtosecond of rounding in the window's ends
    if start < t[0] <= start + slack:
        start = t[0]
    if end - slack <= t[-1] < end:
        end = t[-1]
    if not t[0] <= start < end <= t[-1]:
        raise NullError(f"window {start:.4e} to {end:.4e} s lies outside the trace, {t[0]:.4e} to {t[-1]:.4e} s")
    inside = (t > start) & (t < end)
    if np.count_nonzero(inside) < min_points:
        raise NullError(f"window {start:.4e} to {end:.4e} s holds {np.count_nonzero(inside)} points, "
                        f"fewer than {min_points}")
    times = np.concatenate(([start], t[inside], [end]))
    return times, [np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(end, t, v)])) for v in values]


def cycle_charges(t, current, start, period, count, min_points=MIN_POINTS):
    """Charge of current (trapezoids on the trace's own points) in each of count windows of one period from start."""
    t, (current,) = _check_trace(t, [current])
    if count < 1 or not period > 0:
        raise NullError("at least one cycle of a positive period is needed")
    charges = []
    for cycle in range(count):
        times, (values,) = _window(t, [current], start + cycle * period, start + (cycle + 1) * period, min_points)
        charges.append(float(np.sum(np.diff(times) * (values[1:] + values[:-1]) / 2)))
    return np.array(charges)


def null_fit(offsets, charges):
    """Offset of zero net charge and the slope of a least-squares line of charge against offset, and the largest
    distance of a point from that line. Needs three offsets or more and a rising line: the charge must grow as div
    comes later."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape:
        raise NullError("one charge is needed for every offset")
    if np.unique(offsets).size < 3:
        raise NullError(f"the null needs three offsets or more, not {offsets.size}")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise NullError("an offset or charge is NaN or infinite")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if not slope > 0:
        raise NullError(f"the charge does not rise with div's delay (slope {slope:.4g})")
    residual = float(np.max(np.abs(charges - (slope * offsets + intercept))))
    return float(-intercept / slope), float(slope), residual


def excursion(t, dump, vctrl, start, end, min_points=MIN_POINTS):
    """dump minus vctrl at its largest magnitude within [start, end], with its sign."""
    t, (dump, vctrl) = _check_trace(t, [dump, vctrl])
    _, (dump, vctrl) = _window(t, [dump, vctrl], start, end, min_points)
    difference = dump - vctrl
    return float(difference[np.argmax(np.abs(difference))])


# PUMP CODE

def signoff_corner(name):
    """The sign-off corner whose committed model table gives a corner or crossing its pump code: itself, or the
    sign-off corner of the crossing's process."""
    base = name.partition("@")[0]
    entry = corners.corner(base)
    if base in {c["name"] for c in corners.tomllib.loads(corners.LIMITS.read_text())["corner"]}:
        return base
    if entry["process"] not in SIGNOFF_BY_PROCESS:
        raise NullError(f"no sign-off corner has the process {entry['process']} of {base}")
    return SIGNOFF_BY_PROCESS[entry["process"]]


def preset_code(signoff, tables=TABLES):
    """ICP_CODE_BY_BAND of the preset band in the corner's committed model table, and the band. The band is the one
    nearest 8.0 GHz at the table's vmid, the model bench's rule, and it must agree with a band the table names."""
    from herqua.model import ICP_CODE_BY_BAND, LoopParameters
    path = Path(tables) / f"{signoff}.json"
    try:
        parameters = LoopParameters.load(path)
    except ValueError as error:
        raise NullError(str(error)) from None
    if parameters.corner != signoff:
        raise NullError(f"{path} is the table of {parameters.corner}, not {signoff}")
    if not parameters.tuning.complete:
        raise NullError(f"{path} does not hold every band")
    middle = [parameters.tuning.f(band, parameters.vmid_v) for band in parameters.tuning.bands]
    band = int(np.argmin(np.abs(np.array(middle) - 8.0e9)))
    named = (parameters.data.get("oscillator_noise") or {}).get("band")
    if named is not None and named != band:
        raise NullError(f"{path} names band {named}, but band {band} lies nearest 8.0 GHz at vmid")
    return ICP_CODE_BY_BAND[band], band


# DECK

def pump(vdd, vcc, code):
    """iref biasing the pump, the vbn tail load, and the pump and dump buffer as static.py places them, with the
    code on icp0 and icp1 through 1 kOhm and hold low. The one place of the pump in this bench."""
    tails = "".join(f"xtail{k} tailc vbn tail{k} 0 npn13G2 Nx=10\nrtail{k} tail{k} 0 32\n" for k in range(TAILS))
    logic = {"hold": 0.0, "icp0": vdd * (code & 1), "icp1": vdd * (code >> 1 & 1)}
    drives = "".join(f"v{net} {net}_drive 0 {value}\nr{net} {net}_drive {net} 1k\n" for net, value in logic.items())
    return f"""vsupply vdd 0 {vdd}
vsupply_cc vcc 0 {vcc}
xiref vbn ibcp_ref 0 vcc vdd 0 iref
vibcp ibcp ibcp_ref 0
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp

* TAILS ON VBN
vtailc tailc 0 1.5
{tails}
* CODE AND HOLD
{drives}"""


def stop_time():
    return FIRST_EDGE - LEAD + CYCLES * PERIOD


def deck(corner, level, offset, code):
    text = header(corner)
    vdd, vcc = supplies(text)
    high = PERIOD / 2 - EDGE      # 50% duty at mid-rail
    return f"""* pump net-charge null, {corner}, vctrl at {level} V, div {offset * 1e12:+.1f} ps after ref, code {code}
{text}.include {STDCELL}
{cells("iref", "pfd", "cp", "opamp", "rbamp")}
{pump(vdd, vcc, code)}
* VCTRL HELD, ITS CURRENT READ THROUGH THE SOURCE
vctrl vctrl 0 {level}

* DETECTOR, WIRED TO THE PUMP AS IN PLL.SP
xpfd ref div hold up upb dn dnb phase_ok vdd 0 pfd
cok phase_ok 0 {PHASE_OK_LOAD:g}

* CLOCKS
vref ref_s 0 pulse(0 {vdd} {FIRST_EDGE:.6e} {EDGE:g} {EDGE:g} {high:.6e} {PERIOD:g})
vdiv div_s 0 pulse(0 {vdd} {FIRST_EDGE + offset:.6e} {EDGE:g} {EDGE:g} {high:.6e} {PERIOD:g})
rref ref_s ref {SOURCE_OHMS}
rdiv div_s div {SOURCE_OHMS}

.control
option method=trap
tran {STEP:g} {stop_time():.6e} 0 {STEP:g}
wrdata null.txt i(vctrl) v(dump) v(vctrl)
.endc
.end
"""


def simulate(corner, level, offset, code, base):
    """One run: the charge of every cycle and dump minus vctrl over the last."""
    name = f"null_{tag(corner, level)}_{offset_tag(round(offset * 1e12, 3))}"
    try:
        _, folder = run(deck(corner, level, offset, code), name, Path(base) / name)
    except RuntimeError as error:
        raise NullError(str(error)) from None
    t, (current, dump, vctrl) = read_trace(folder / "null.txt", 3)
    start = FIRST_EDGE - LEAD
    charges = cycle_charges(t, current, start, PERIOD, CYCLES)
    swing = excursion(t, dump, vctrl, start + (CYCLES - 1) * PERIOD, start + CYCLES * PERIOD)
    return charges, swing


def offset_tag(offset_ps):
    return (("p" if offset_ps >= 0 else "m") + f"{abs(offset_ps):g}").replace(".", "p")


def tag(name, level):
    return f"{label(name)}_v{level:.2f}".replace(".", "p")


def default_folder():
    base = os.environ.get("HERQUA_RUN") or os.environ.get("SIGNOFF_DIR") or "/tmp/herqua/pump"
    return str(Path(base) / "null")


def main():
    parser = argparse.ArgumentParser(description="net-charge null of the pump with its detector, vctrl held")
    parser.add_argument("corners", nargs="*", default=["tt", "slow", "fast"])
    parser.add_argument("--code", type=int, choices=range(4), help="pump code at every corner, in place of the preset band's")
    parser.add_argument("--offsets", type=float, nargs="+", default=list(OFFSETS_PS), help="div after ref, ps")
    parser.add_argument("--jobs", type=int, default=JOBS, help="ngspice runs at a time")
    parser.add_argument("--folder", default=default_folder(), help="run folders go under this")
    arguments = parser.parse_args()
    offsets = sorted(set(arguments.offsets))
    if len(offsets) < 3:
        raise SystemExit("the null needs three offsets or more")
    if not 1 <= arguments.jobs <= JOBS:
        raise SystemExit(f"--jobs takes 1 to {JOBS}")

    plan = {}
    for name in arguments.corners:
        vdd, _ = supplies(header(name))
        if arguments.code is None:
            try:
                code, band = preset_code(signoff_corner(name))
            except NullError as error:
                raise SystemExit(f"null.py: {name}: {error}") from None
            source = f"band {band} of {signoff_corner(name)}"
        else:
            code, source = arguments.code, "--code"
        levels = (0.35, round(vdd / 2, 4), 0.85)
        plan[name] = (code, levels)
        print(f"# {name}: code {code} ({source}), vctrl at {', '.join(f'{v:g}' for v in levels)} V", file=sys.stderr)

    results, cpu = {}, {}
    for name, (code, levels) in plan.items():
        # One corner at a time, so that the children's CPU time between its ends is that corner's.
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
            futures = {(level, offset): pool.submit(simulate, name, level, offset * 1e-12, code, arguments.folder)
                       for level in levels for offset in offsets}
            try:
                for (level, offset), future in futures.items():
                    results[name, level, offset] = future.result()
            except (NullError, OSError, ValueError) as error:
                pool.shutdown(cancel_futures=True)
                raise SystemExit(f"null.py: {name}: {error}") from None
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[name] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    worst = {"null": None, "swing": None, "settle": 0.0, "slopes": []}
    for name, (code, levels) in plan.items():
        for level in levels:
            runs = [results[name, level, offset] for offset in offsets]
            last = [r[0][-1] for r in runs]
            try:
                null, slope, residual = null_fit(offsets, last)
            except NullError as error:
                raise SystemExit(f"null.py: {name} at {level} V: {error}") from None
            settle = max(abs(r[0][-1] - r[0][-2]) for r in runs)
            if settle > SETTLE_FRACTION * slope * 1.0:
                raise SystemExit(f"null.py: {name} at {level} V has not settled: the last two cycles differ by "
                                 f"{settle * 1e15:.4f} fC, over {SETTLE_FRACTION:.0%} of Icp times 1 ps")
            # dump's excursion in lock: the run nearest the null, not the one-sided pulses of the fit
            swing = runs[int(np.argmin(np.abs(np.array(offsets) - null)))][1]
            where = tag(name, level)
            for offset, charge in zip(offsets, last):
                print(f"charge_fc_{where}_{offset_tag(offset)} = {charge * 1e15:.4f}")
            print(f"null_ps_{where} = {null:.2f}")
            print(f"icp_fc_per_ps_{where} = {slope * 1e15:.4f}")
            print(f"fit_residual_fc_{where} = {residual * 1e15:.4f}")
            print(f"settle_fc_{where} = {settle * 1e15:.5f}")
            print(f"dump_swing_mv_{where} = {swing * 1e3:.2f}")
            if worst["null"] is None or abs(null) > abs(worst["null"]):
                worst["null"] = null
            if worst["swing"] is None or abs(swing) > abs(worst["swing"]):
                worst["swing"] = swing
            worst["settle"] = max(worst["settle"], settle / slope)
            worst["slopes"].append(slope)
        print(f"# {name}: {cpu[name] / 60:.2f} CPU minutes of ngspice", file=sys.stderr)
    print(f"null_ps_worst = {worst['null']:.2f}")
    print(f"dump_swing_mv_worst = {worst['swing'] * 1e3:.2f}")
    print(f"icp_fc_per_ps_min = {min(worst['slopes']) * 1e15:.4f}")
    print(f"icp_fc_per_ps_max = {max(worst['slopes']) * 1e15:.4f}")
    print(f"settle_ps_worst = {worst['settle']:.4f}")


if __name__ == "__main__":
    main()
