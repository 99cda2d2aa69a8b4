#!/usr/bin/env python3
"""Closed-loop transistor run from a preset band, vctrl at vmid and a phase error at the release of hold."""

import argparse
import json
import os
import re
import subprocess
import sys
import time
import types
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from herqua import measure  # noqa: E402
from herqua.model import ICP_CODE_BY_BAND  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402

N = 32
STEP = 2.5e-12              # 1/50 of an 8 GHz period
PRESET = 16e-9              # the tank at tt is within 0.1 MHz of its final frequency by then
CHECK_PRESET = 24e-9        # at 125 C it drifts 6 MHz over 25 ns as its amplitude grows
OSC_WINDOW = 4e-9           # tank crossings that time the reference, just before the stop
NOMINAL_PERIOD = 4e-9       # bounds the divider's last period in the preset and sizes the runs
REF_EDGE = 30e-12           # reference rise and fall, through 100 Ohm
# The whole loop's operating point does not converge, but these parts of it do, each with bring-up models for
# the rest. Their node voltages together give the initial state of the transistor run.
SUBSETS = [["cp", "opamp", "rbamp", "lpf", "iref"], ["tspc_div4", "tspc_div2", "pfd", "lsup"],
           ["coil", "qvco", "bank", "banksupply", "divbuf", "outbuf", "iref", "cmldiv", "cmldiv_ls", "qsign"]]
CHECKED_CYCLES = 10         # reference cycles after release judged for count and correction
JUDGED_ERROR = 5e-12        # corrections are judged only on larger errors from the locked offset
LONG_DN_LOW = 0.5           # share of a reference period that phase_ok must be low after the preset's long DN
TARGET = 8.0e9
CHAIN_NODES = ["di_p", "di_n", "d4_p", "d4_n", "d2_p", "d2_n", "d1", "div"]
CHAIN = """xdiv4 d4_p d4_n d2_p d2_n vbn vcc 0 cmldiv
xdiv2 d2_p d2_n d1 vbn vcc vdd 0 cmldiv_ls
xdiv1 d1 div vdd 0 tspc_div4
xhalf_fb div fb_half vdd 0 tspc_div2
cw_d4_p d4_p 0 4f
cw_d4_n d4_n 0 4f
cw_d2_p d2_p 0 4f
cw_d2_n d2_n 0 4f
cw_d1 d1 0 5f
cw_div div 0 10f
cl_fb fb_half 0 10f"""
VCTRL_WIRE = 30e-15         # wire to both banks and inside the pump
REFERENCE = (243.75e6, 256.25e6)


class Run:
    """Run folder, corner files and supplies shared by every deck of the bench."""

    def __init__(self, behavioural):
        folder = netlists.run_folder("loop" + ("_" + "_".join(behavioural) if behavioural else ""))
        self.share(folder, netlists.header_file(folder), netlists.cells_file(folder, behavioural))

    def share(self, folder, header, cells):
        """Every attribute that the decks and runs read, set in one place for this bench and the model bench's
        helpers alike."""
        self.folder, self.header, self.cells = folder, header, cells
        self.vdd, self.vcc = netlists.supplies()
        self.vmid = self.vdd / 2    # the pump's own midpoint divider
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.minutes = {}           # wall and CPU minutes of each ngspice run
        self.niceness = 0           # added to the niceness of each ngspice run that does not name its own

    def simulate(self, name, text, vectors=None, niceness=None):
        path = self.folder / f"{name}.sp"
        path.write_text(text)
        started = time.time()
        niceness = self.niceness if niceness is None else niceness
        lower = (lambda: os.nice(niceness)) if niceness else None
        with open(self.folder / f"{name}.log", "w") as output:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=self.folder, stdout=output,
                                       stderr=subprocess.STDOUT, preexec_fn=lower)
            _, status, usage = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
        self.minutes[name] = ((time.time() - started) / 60, (usage.ru_utime + usage.ru_stime) / 60)
        log = (self.folder / f"{name}.log").read_text(errors="replace")
        if process.returncode or oscdeck.simulation_error(log):
            raise SystemExit(f"ngspice failed in {name}; see {self.folder / (name + '.log')}")
        if vectors:
            table = measure.read_table(self.folder / f"{name}.txt", len(vectors))
            return table[:, 0], {vector: table[:, k + 1] for k, vector in enumerate(vectors)}
        return log

    def head(self, title, cells=None):
        return f'* {title}\n.include "{self.header}"\n.include "{cells or self.cells}"\n.include "{netlists.STDCELLS}"\n'


# PRESET BAND AND GAIN

def oscillator_frequency(run, band, vctrl, chain=False):
    """Frequency of a band at vctrl. With the chain, the rest of the divider follows the first stage, and the
    delay from the tank to the divider output comes back as well (None when the divider gives no edge)."""
    setup = types.SimpleNamespace(header=run.header, netlist=run.cells, stdcells=True, folder=run.folder)
    name = f"gain_b{band}_{int(round(vctrl * 1000))}"
    vectors = ["ip", "in", "qp", "qn"] + (CHAIN_NODES if chain else [])
    text = oscdeck.oscillator_deck(setup, band, vctrl, 8e-9, f"{name}.txt", vectors)
    if chain:
        text = re.sub(r"(?m)^cload_d4[pn] .*\n", "", text).replace("* LOADS\n", "* LOADS\n" + CHAIN + "\n")
    # Unseeded, Newton's first steps can drive an HBT's self-heating node to NaN at the first time point (band 11
    # at fast with the npn13G2v tails), so each run starts from its own operating point without self-heating, as
    # the osc bench's sweeps do.
    text = oscdeck.seeded_deck(setup, name, text)
    t, waves = run.simulate(name, text, vectors)
    late = t > 4e-9
    sign, phase = oscdeck.mode_sign(t[late], {node: waves[node][late] for node in ("ip", "in", "qp", "qn")})
    if sign != 1:
        raise SystemExit(f"band {band} at {vctrl} V ran in the wrong quadrature mode ({phase:.1f} deg)")
    frequency = measure.frequency(t[late], waves["ip"][late] - waves["in"][late])
    return (frequency, chain_delay(t, waves, run.vdd)) if chain else frequency


def chain_delay(t, waves, vdd):
    """(delay, 10 to 90% rise time) of the divider output. The delay runs from the tank crossing, traced back
    through each stage to the last input crossing before its output edge. Every stage is faster than half its
    input period, so the trace can't skip an edge."""
    edges = any_crossings(t, waves["div"] - vdd / 2, ["rise"])
    edges = edges[edges > 3e-9]
    if not edges.size:
        return None
    low, high = (any_crossings(t, waves["div"] - level * vdd, ["rise"]) for level in (0.1, 0.9))
    rise = high[high > edges[0]].min() - low[low < edges[0]].max()
    stages = [waves["d1"] - vdd / 2, waves["d2_p"] - waves["d2_n"], waves["d4_p"] - waves["d4_n"],
              waves["di_p"] - waves["di_n"], waves["ip"] - waves["in"]]
    edge = edges[0]
    for wave in stages:
        both = any_crossings(t, wave, ["rise", "fall"])
        before = both[both < edge]
        if not before.size:
            return None
        edge = before.max()
    return float(edges[0] - edge), float(rise)


def nearest_band(run, pool=None):
    """Band nearest TARGET at vmid, as band search leaves it: bands 8 and 4, then the bands either side of
    TARGET, each pair side by side when a pool is given."""
    def frequencies(bands):
        later = [pool.submit(oscillator_frequency, run, band, run.vmid) for band in bands[1:]] if pool else []
        first = oscillator_frequency(run, bands[0], run.vmid)
        rest = [job.result() for job in later] if pool else [oscillator_frequency(run, band, run.vmid)
                                                              for band in bands[1:]]
        return [first] + rest

    return oscdeck.nearest_band(frequencies, dict(zip((8, 4), frequencies([8, 4]))), TARGET)


def any_crossings(t, wave, kinds):
    """Zero crossings of the given kinds, none when the wave never crosses."""
    found = []
    for kind in kinds:
        try:
            found.append(measure.crossings(t, wave, 0.0, kind))
        except ValueError:
            pass
    return np.sort(np.concatenate(found)) if found else np.array([])


def band_gain(run, band):
    """(Kvco, f at vmid) of a band, from runs 20 mV either side of vmid."""
    below = oscillator_frequency(run, band, run.vmid - 0.02)
    above = oscillator_frequency(run, band, run.vmid + 0.02)
    return (above - below) / 0.04, (above + below) / 2


def chain_gain(run, band):
    """(Kvco, f at vmid, divider delay and rise time) of a band, from the same two runs with the whole divider
    chain. Both runs
    need the chain, because its load moves the tank by about 1 MHz."""
    (below, first), (above, second) = (oscillator_frequency(run, band, run.vmid + step, chain=True)
                                       for step in (-0.02, 0.02))
    edges = [edge for edge in (first, second) if edge is not None]
    return (above - below) / 0.04, (above + below) / 2, tuple(np.mean(edges, axis=0)) if edges else None


# PUMP, FILTER AND BANKS

HOLD_RELEASE = 100e-9      # hold from the supply ramp, as the sequencer holds it after pd


def start_sources(low="0"):
    """Supplies ramped from low in 2 ns, and hold high from the ramp until HOLD_RELEASE."""
    return (f"vvcc vcc 0 pwl(0 {low} 2n {{vcc}})\n"
            f"vvdd vdd 0 pwl(0 {low} 2n {{vdd}})\n"
            f"vhold hold 0 pwl(0 {low} 2n {{vdd}} {HOLD_RELEASE} {{vdd}} {HOLD_RELEASE + 100e-12} 0)")


def pump_current(run, icp_code):
    """UP and DN currents into vctrl held at vmid, after a supply ramp and the release of hold. Hold starts the
    replica bias at vctrl, from which it settles in tens of ns, where from ground it took about 0.4 us."""
    bits = {0: "0", 1: "vdd"}
    results = {}
    for side, (up, dn) in {"up": ("vdd", "0"), "dn": ("0", "vdd")}.items():
        inverse = {"vdd": "0", "0": "vdd"}
        text = run.head("pump current") + f"""
{start_sources()}
vsense vctrl 0 {run.vmid}
xiref vbn ibcp 0 vcc vdd 0 iref
cload_vbn vbn 0 30f
xcp {up} {inverse[up]} {dn} {inverse[dn]} vctrl hold {bits[icp_code & 1]} {bits[icp_code >> 1 & 1]} ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
.options method=trap
.control
tran 10p 300n 0 100p uic
meas tran current avg i(vsense) from=250n to=300n
.endc
.end
"""
        log = run.simulate(f"pump_{side}", text)
        value = [line for line in log.splitlines() if line.strip().startswith("current")]
        if not value:
            raise SystemExit(f"the pump current run ({side}) gave no figure")
        results[side] = abs(float(value[-1].split("=")[1].split()[0]))
    return results["up"], results["dn"]


def bank_capacitance(run, band):
    """Capacitance that both banks put on vctrl at vmid, from an .ac run at 1 MHz."""
    bank_cells = "\n".join(oscdeck.instance_lines(band, oscdeck.BANK_CELLS))
    text = run.head("banks at vctrl") + f"""
vvcc vcc 0 {{vcc}}
vvdd vdd 0 {{vdd}}
vctl vctrl 0 dc {run.vmid} ac 1
{bank_cells}
.control
ac lin 3 1meg 3meg
let cap = -imag(i(vctl))/(2*pi*frequency)
print cap[0]
.endc
.end
"""
    log = run.simulate("bank_ac", text)
    value = [line for line in log.splitlines() if line.strip().startswith("cap[0]")]
    if not value:
        raise SystemExit("the bank .ac run gave no figure")
    return float(value[-1].split("=")[1].split(",")[0])


def filter_values(run):
    """R1, C1 and C2 of the lpf, fitted to its impedance from 10 kHz to 1 GHz."""
    text = run.head("loop filter") + """
iin 0 vctrl dc 0 ac 1
xlpf vctrl 0 lpf
.control
ac dec 20 10k 1g
wrdata filter.txt real(v(vctrl)) imag(v(vctrl))
.endc
.end
"""
    run.simulate("filter", text)
    table = np.loadtxt(run.folder / "filter.txt")
    frequency, impedance = table[:, 0], table[:, 1] + 1j * table[:, 3]
    omega = 2 * np.pi * frequency
    s = 1j * omega
    total = 1 / (omega[0] * abs(impedance[0]))
    candidates = np.logspace(3, 5, 4001)
    top = frequency >= frequency[-1] / 3

    # C2 is the susceptance over the top half decade less that of the R1-C1 branch. The filter has no C2 plate,
    # so |Z| there is R1's own, and C2 taken from it would read 1 / (w R1) however small the wiring is.
    c2 = 0.0
    for _ in range(3):
        c1 = total - c2
        # Z = (1 + s R1 C1) / (s Ct (1 + s R1 C1 C2 / Ct)), with R1 fitted over the whole sweep
        errors = [np.sum(np.abs(np.log((1 + s * r * c1) / (s * total * (1 + s * r * c1 * c2 / total)) / impedance)) ** 2)
                  for r in candidates]
        r1 = float(candidates[int(np.argmin(errors))])
        branch = s[top] * c1 / (1 + s[top] * r1 * c1)
        c2 = float(np.mean((1 / impedance[top] - branch).imag / omega[top]))
    return r1, float(total - c2), c2


# INITIAL STATE

def initial_state(run, band, icp_code):
    """Node voltages from the operating points of the parts in SUBSETS. A cell's inner nodes come from the part
    where it is real, and a top-level net from the part with the most real cells on it."""
    placed = netlists.instances()
    touching = netlists.net_cells()
    state, weight = {}, {}
    for number, subset in enumerate(SUBSETS):
        part = netlists.with_bringup(run.cells.read_text(), [name for name in netlists.CELLS if name not in subset])
        cells = run.folder / f"state{number}.spice"
        cells.write_text(part)

        # Newton starts from the part's operating point without self-heating, as in the oscillator benches. With
        # the follower outbuf, the oscillator part's own operating point failed at tt and slow.
        cool = run.folder / f"state{number}_no_self_heating.spice"
        cool.write_text(netlists.without_self_heating(part))
        cool_log = run.simulate(f"state{number}_cool", loop_deck(run, band, icp_code, 0, [], "", cells=cool), niceness=0)
        seed = oscdeck.printed_state(cool_log, f"state{number}_cool", "vctrl")
        seed.pop("hold", None)

        text = oscdeck.with_seed(loop_deck(run, band, icp_code, 0, [], "", cells=cells), seed)
        log = run.simulate(f"state{number}", text, niceness=0)
        if "DC solution failed" in log:
            raise SystemExit(f"the operating point of {', '.join(subset)} did not converge")
        for name, value in re.findall(r"(?m)^([\w.]+) = (\S+)$", log):
            if "." in name:
                score = 1 if placed.get(name.split(".")[0]) in subset else 0
            else:
                score = sum(cell in subset for cell in touching.get(name, []))
            if score and score > weight.get(name, 0):
                state[name], weight[name] = float(value), score
    if not state:
        raise SystemExit("the operating points gave no node voltages")
    return state


# CLOSED LOOP

def top_ports(band, icp_code):
    bits = {f"band{k}": ("vdd" if band >> k & 1 else "0") for k in range(4)}
    return {"ref": "ref", "outi_p": "outi_p", "outi_n": "outi_n", "outq_p": "outq_p", "outq_n": "outq_n",
            "clk": "clk", "fb_half": "fb_half", "qsign": "qsign", "phase_ok": "phase_ok", **bits,
            "osc_en": "vdd", "boost": "0", "pd": "0", "hold": "hold",
            "icp0": "vdd" if icp_code & 1 else "0", "icp1": "vdd" if icp_code & 2 else "0",
            "vcc": "vcc", "vdd": "vdd", "gnd": "0"}


def loop_deck(run, band, icp_code, stop, vectors, data, state=None, cells=None, error=0.0, preset=PRESET):
    """The whole loop. With a state, the pump is held for the preset while the divider runs free, then the
    reference is placed from the divider's own edges, hold is released, and the run goes on to stop."""
    ports = top_ports(band, icp_code)
    quarter = NOMINAL_PERIOD / N / 4
    options = ".options method=trap"
    if state is None:
        # The bring-up pump holds vctrl only through hold, so Newton must start with hold high.
        analysis = "op\nprint all"
        saved, start = "", f".nodeset v(hold)={run.vdd}"
    else:
        options += " klu"
        probes = " ".join(f"v({vector})" for vector in vectors) + " i(vvcc) i(vvdd) i(vpump)"
        saved = ".save " + probes
        refused = set(netlists.resistor_only_nets(cells or run.cells))
        start = "\n".join(f".ic v({node})={value:.10g}" for node, value in sorted(state.items()) if node not in refused)
        analysis = placement(run.vdd, error, stop, preset) + f"\nwrdata {data} {probes}"
    return run.head("Herqua closed loop", cells) + f"""
{pump_probe(netlists.top_level(ports))}

* SUPPLIES
vvcc vcc_s 0 {{vcc}}
rvcc vcc_s vcc 0.2
vvdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 0.2

* INITIAL STATE
{start}

* REFERENCE AND HOLD
* Both wait a second until the preset places them.
vref ref_s 0 pulse(0 {{vdd}} 1 {REF_EDGE} {REF_EDGE} 1n 2n)
rref ref_s ref 100
vhold hold_s 0 pulse({{vdd}} 0 1 50p 50p 1 2)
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
ikick_i in ip pulse(0 0.5m 0.2n 10p 10p 30p 1)
ikick_q qn qp pulse(0 0.5m {0.2e-9 + quarter:.12e} 10p 10p 30p 1)

{options}
{saved}
.control
{analysis}
.endc
.end
"""


def pump_probe(top):
    """The top level with a zero-volt source between the pump's output and vctrl, to read the pump's charge."""
    lines = top.split("\n")
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "xcp":
            if words[5] != "vctrl":
                raise SystemExit("the pump's fifth port is no longer vctrl")
            words[5] = "vctrl_pump"
            lines[number] = " ".join(words) + "\nvpump vctrl_pump vctrl 0"
            return "\n".join(lines)
    raise SystemExit("no pump instance in the top level")


def placement(vdd, error, stop, preset):
    """Control lines that stop at the end of the preset, run the reference at the oscillator's frequency over N
    with its mid-rail crossing `error` ahead of a divider edge, release hold before that edge, and resume.

    The tank's frequency still drifts while its amplitude grows from the pinned start, most at 125 C, so the
    reference period is taken from the tank's last OSC_WINDOW before the stop. The divider's delay drifts by a few
    ps a period as well, so its edges are carried on with its own last period. The detector holds a DN from the
    preset, which the first reference edge clears, so the second pair leaves it idle before release."""
    level = vdd / 2
    return f"""let div_last = 0
let div_before = 0
stop when time > {preset:.6e}
tran {STEP} {stop:.12e} 0 {STEP}
meas tran div_last when v(div)={level} rise=last
let back = div_last - {1.5 * NOMINAL_PERIOD:.6e}
meas tran div_before when v(div)={level} rise=1 td=$&back
let last_period = div_last - div_before
if last_period < {0.75 * NOMINAL_PERIOD:.6e}
  echo "placed none"
  quit
end
if last_period > {1.25 * NOMINAL_PERIOD:.6e}
  echo "placed none"
  quit
end
let now = vecmax(time)
let window = now - {OSC_WINDOW:.6e}
let tank = v(ip) - v(in)
meas tran osc_first when tank=0 rise=1 td=$&window
meas tran osc_last when tank=0 rise=last
let cycles = floor((osc_last - osc_first) * {N} / last_period + 0.5)
let period = {N} * (osc_last - osc_first) / cycles
let pair = div_last + last_period * ceil((now + {error:.6e} + 100p - div_last) / last_period)
let target = pair + 2 * last_period
let delay = target - {error + REF_EDGE / 2:.6e} - 2 * period
let release = target - period / 2
let high = period / 2 - {REF_EDGE:.6e}
echo "placed $&period $&target $&release"
alter vref pulse = [ 0 {vdd} $&delay {REF_EDGE:.6e} {REF_EDGE:.6e} $&high $&period ]
alter vhold pulse = [ {vdd} 0 $&release 50p 50p 1 2 ]
delete all
resume"""


def block_figures(band, gain, pump, bank, lpf):
    """Print what the comparison needs from the block runs, and return it."""
    figures = {"band": band, "c_bank": bank}
    figures["kvco"], figures["f_vmid"] = gain[:2]
    figures["icp_up"], figures["icp_dn"] = pump
    figures["r1"], figures["c1"], figures["c2"] = lpf
    print(f"band = {band}")
    print(f"kvco_mhz_per_v = {figures['kvco'] / 1e6:.2f}")
    print(f"f_vmid_ghz = {figures['f_vmid'] / 1e9:.5f}")
    print(f"icp_up_ua = {figures['icp_up'] * 1e6:.2f}")
    print(f"icp_dn_ua = {figures['icp_dn'] * 1e6:.2f}")
    print(f"c_bank_pf = {figures['c_bank'] * 1e12:.4f}")
    print(f"r1_kohm = {figures['r1'] / 1e3:.3f}")
    print(f"c1_pf = {figures['c1'] * 1e12:.3f}")
    print(f"c2_pf = {figures['c2'] * 1e12:.4f}")
    return figures


# STEP AGREEMENT

def model_bench():
    """benches/model/model.py, whose block runs the step comparison repeats in this run."""
    sys.path.insert(0, str(ROOT / "benches" / "model"))
    try:
        import model as modelbench
    except ImportError as missing:
        raise SystemExit(f"the model bench can't be loaded, so step_error_pct can't be measured ({missing})")
    return modelbench


def model_blocks(run, band, divider=None):
    """The model bench's block runs at this corner, one at a time, with the preset band's two sweeps only and
    without the wrong-mode and noise runs. With divider (s), the chain's delay from the gain runs stands in for
    the divider runs."""
    modelbench = model_bench()
    setup = types.SimpleNamespace(header=run.header, netlist=run.cells, stdcells=True, folder=run.folder / "model",
                                  vmid=run.vmid, niceness=run.niceness)
    setup.folder.mkdir(exist_ok=True)
    try:
        parameters, figures, _ = modelbench.measure_parameters(setup, run.corner, False, 1, bands=[band],
                                                               wrong_mode=False, divider_s=divider)
    except (modelbench.BenchError, ValueError) as error:
        raise SystemExit(f"the model bench's block runs failed: {error}")
    return parameters, figures


def model_parameters(run, blocks, icp_code, measured):
    """The model bench's parameters from this run's block runs, with the figures this bench measured itself put in
    their place. The preset band's curve is tilted about vmid to the gain runs' slope, and its level is left alone,
    because the start error sets the reference."""
    parameters = json.loads(json.dumps(measured))
    icp = (blocks["icp_up"] + blocks["icp_dn"]) / 2
    parameters["icp_a"] = icp / parameters["icp_scale"][icp_code]
    parameters["icp_mismatch"] = (blocks["icp_up"] - blocks["icp_dn"]) / icp
    parameters["r1_ohm"], parameters["c1_f"] = blocks["r1"], blocks["c1"]
    parameters["c2_f"] = blocks["c2"] + blocks["c_bank"] + VCTRL_WIRE
    for key in ("c2_lpf_f", "bank_c"):
        parameters.pop(key, None)
    parameters["vmid_v"] = run.vmid
    tuning = parameters["tuning"]
    row = tuning["bands"].index(blocks["band"])
    points = np.asarray(tuning["vctrl_v"])
    curve = np.asarray(tuning["frequency_hz"][row])
    slope = np.interp(run.vmid, points, np.gradient(curve, points))
    tuning["frequency_hz"][row] = (curve + (blocks["kvco"] - slope) * (points - run.vmid)).tolist()
    parameters["run"] = (f"block runs of benches/model/model.py with the block figures of benches/loop/loop.py, "
                         f"all from the loop bench's own run at {run.corner}")
    path = run.folder / "model_parameters.json"
    path.write_text(json.dumps(parameters, indent=1))
    return path


def step_agreement(run, blocks, icp_code, offsets, start_error, source, measured):
    """Print step_error_pct: the largest difference between the transistor and model phase errors (div minus
    ref, a reference cycle apart from the first divider edge after release), each taken about its own locked
    offset, as a share of the initial error about the transistors' offset. The model starts with the same step
    about its own offset, which a first model run gives, so that a difference in static error alone does not
    count as a difference in the response. The model's parameters come from the block runs of this same run."""
    try:
        from herqua import model
        step_response = model.step_response
    except (ImportError, AttributeError) as missing:
        raise SystemExit(f"step_error_pct can't be measured: the phase-domain model is not available ({missing})")
    table, figures = measured
    print(f"# pump_delay_ps, reset_ps and model_delay_ps from the model bench's block runs at {run.corner}, "
          f"model_delay_ps with the divider's delay as well", file=sys.stderr)
    print(f"pump_delay_ps = {figures['pump_delay_ps']:.1f}")
    print(f"reset_ps = {figures['reset_ps']:.1f}")
    print(f"model_delay_ps = {table['delay_s'] * 1e12:.1f}")
    transistors = np.asarray(offsets, dtype=float)
    locked = np.mean(transistors[-20:])

    def respond(first):
        response = step_response(parameters, blocks["band"], run.vmid, float(first), float(start_error),
                                 transistors.size, icp_code=icp_code)
        return np.asarray(response, dtype=float)

    try:
        parameters = model.LoopParameters.load(model_parameters(run, blocks, icp_code, table))
        same = respond(transistors[0])
        stepped = respond(transistors[0] - locked + np.mean(same[-20:]))
    except (KeyError, ValueError) as error:
        raise SystemExit(f"step_error_pct can't be measured: the model refused the {source}'s start ({error!r})")
    if stepped.size != transistors.size:
        raise SystemExit(f"the model gave {stepped.size} cycles for the {source}'s {transistors.size}")
    difference = (transistors - locked) - (stepped - np.mean(stepped[-20:]))
    np.savetxt(run.folder / "step_response.txt", np.column_stack([transistors, stepped, same]),
               header=f"div - ref (s) a reference cycle from release: {source}, model from the same step, "
                      f"model from the same error")
    print(f"# step_error_pct and step_error_raw_pct from the {source} at {run.corner} against the model",
          file=sys.stderr)
    print(f"model_static_phase_error_ps = {np.mean(stepped[-20:]) * 1e12:.3f}")
    print(f"step_error_raw_pct = {100 * np.max(np.abs(transistors - same)) / abs(transistors[0]):.2f}")
    print(f"step_error_pct = {100 * np.max(np.abs(difference)) / abs(transistors[0] - locked):.2f}")


# TWO-RUN PATH

SETTLING_CELLS = {"xpfd", "xcp", "vpump", "xamp", "xrb", "xlpf", "cw_up", "cw_upb", "cw_dn", "cw_dnb", "cw_vctrl",
                  "xiref", "cw_vbn", "cw_ibcp", "xls_pd", "xhalf_fb", "xhalf_ref", "cw_div", "cw_ref"}
SETTLING_STEP = 20e-12      # largest step of the settling run, under half the divider's edge
FIRST_EDGE = 2e-9           # first reference crossing of the settling run
CHECK_ERROR = 20e-12        # start of the ten-cycle transistor run, from a zero offset
COUNT_SHARE = 1 / 512       # one count of the band search, whose window counts 512 at the target


def settling_deck(run, band, icp_code, blocks, divider, error, stop, state):
    """Detector, pump, buffer, filter and bias on transistors, with the oscillator and divider chain as one
    behavioural source fitted at this corner. The divider's phase is integrated from f(vctrl) as its excess over
    the reference, in cycles, so that the node stays small and its tolerance tight."""
    top = pump_probe(netlists.top_level(top_ports(band, icp_code)))
    kept = [line for line in top.split("\n") if line.split() and line.split()[0] in SETTLING_CELLS]
    nets = {word for line in kept for word in line.split()[1:]}
    refused = set(netlists.resistor_only_nets(run.cells))
    pinned = [f".ic v({node})={value:.10g}" for node, value in sorted(state.items())
              if node not in refused and (node.split(".")[0] in SETTLING_CELLS if "." in node else node in nets)]
    pinned = "\n".join(pinned + [".ic v(excess)=0"])
    delay, rise = divider
    fref = blocks["f_vmid"] / N
    period = 1 / fref
    width = rise * fref / 0.3497    # tanh(sin(2 pi x) / width) rises from 10 to 90% in 0.3497 width / fref
    release = FIRST_EDGE + 1.5 * period
    high = period / 2 - REF_EDGE
    phase = (-fref * (FIRST_EDGE + error - delay)) % 1
    oscillator = f"({blocks['f_vmid']:.12g} + {blocks['kvco']:.12g}*(v(vctrl) - {run.vmid:.6g}))"
    argument = f"6.283185307179586*({fref:.12g}*time + v(excess) - {delay:.6e}*{oscillator}/{N} + {phase:.12f})"
    return run.head("Herqua settling run, behavioural oscillator and dividers") + f"""
{chr(10).join(kept)}

* SUPPLIES
vvcc vcc_s 0 {{vcc}}
rvcc vcc_s vcc 0.2
vvdd vdd_s 0 {{vdd}}
rvdd vdd_s vdd 0.2

* OSCILLATOR AND DIVIDERS
* The integrator is pinned to zero for the operating point, where it would otherwise hold the rounding of
* its input times 1 TOhm.
cexcess excess 0 1
rexcess excess 0 1e12
bexcess 0 excess i = {oscillator}/{N} - {fref:.12g}
bdiv div_s 0 v = {run.vdd}*(0.5 + 0.5*tanh(sin({argument})/{width:.4f}))
rdiv div_s div 100
cbanks vctrl 0 {blocks['c_bank']:.6e}

* REFERENCE AND HOLD
* Two pairs clear the detector in hold, as in the closed run.
vref ref_s 0 pulse(0 {{vdd}} {FIRST_EDGE - REF_EDGE / 2:.6e} {REF_EDGE} {REF_EDGE} {high:.12e} {period:.12e})
rref ref_s ref 100
vhold hold_s 0 pulse({{vdd}} 0 {release:.12e} 50p 50p 1 2)
rhold hold_s hold 1k

* LOADS
cl_clk clk 0 10f
cl_fb fb_half 0 10f
cl_ok phase_ok 0 10f

* INITIAL STATE
{pinned}

.options method=trap klu
.save v(div) v(ref) v(vctrl) i(vpump)
.control
tran {STEP} {stop:.12e} 0 {SETTLING_STEP}
wrdata settling.txt v(div) v(ref) v(vctrl) i(vpump)
.endc
.end
""", release, period


def phase_errors(run, t, waves, release, name):
    """Reference and divider edges after release, each cycle's error (div minus ref), the lock figure over the
    last 20 cycles and their mean. The errors are also written to NAME in the run folder."""
    ref_edges = measure.crossings(t, waves["ref"], run.vdd / 2, "rise")
    div_edges = measure.crossings(t, waves["div"], run.vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    offsets = measure.edge_offsets(ref_edges, div_edges)
    np.savetxt(run.folder / name, np.column_stack([div_edges, offsets]), header="t_s offset_s")
    spread, mean = measure.lock_error(ref_edges, div_edges, 20)
    return ref_edges, div_edges, offsets, spread, mean


def settling_run(run, band, icp_code, blocks, divider, error, run_us, state):
    """Run (a). Returns the phase errors (div minus ref) from release, the lock figure, their locked mean, the
    settled vctrl and the oscillator's frequency error at release."""
    stop = FIRST_EDGE + 2 * N / blocks["f_vmid"] + run_us * 1e-6
    text, release, period = settling_deck(run, band, icp_code, blocks, divider, error, stop, state)
    t, waves = run.simulate("settling", text, ["div", "ref", "vctrl", "ipump"])
    _, div_edges, offsets, spread, mean = phase_errors(run, t, waves, release, "settling_phase_error.txt")
    last = t > div_edges[-21]
    vctrl = np.trapezoid(waves["vctrl"][last], t[last]) / (t[last][-1] - t[last][0])
    start_error = blocks["kvco"] * (np.interp(release, t, waves["vctrl"]) - run.vmid)
    return offsets, spread, mean, float(vctrl), float(start_error)


def check_run(run, band, icp_code, state):
    """Run (b): the whole transistor loop from the pinned start at vmid, held for the preset and released on a
    reference placed from the held oscillator's own frequency, CHECK_ERROR ahead of a divider edge. Returns the
    run's time, waves and placement (period, target and release).

    It starts at vmid rather than at the vctrl where run (a) settles, so that it needs nothing from run (a) and
    runs beside it. Run (a)'s reference is its fitted oscillator's frequency at vmid over N, so a type-II loop
    settles there at vmid, and two_runs checks that the settled vctrl lies within a count of it."""
    vectors = ["div", "ref", "vctrl", "phase_ok", "ip", "in", "qp", "qn"]
    stop = CHECK_PRESET + (3 + CHECKED_CYCLES + 1) * NOMINAL_PERIOD
    text = loop_deck(run, band, icp_code, stop, vectors, "check.txt", state, error=CHECK_ERROR, preset=CHECK_PRESET)
    t, waves = run.simulate("check", text.replace("* Herqua closed loop", "* Herqua ten-cycle run", 1),
                            vectors + ["ivcc", "ivdd", "ipump"], niceness=0)
    placed = re.findall(r"(?m)^placed (\S+) (\S+) (\S+)\s*$", (run.folder / "check.log").read_text())
    if not placed:
        raise SystemExit("the divider gave too few edges in the preset of the ten-cycle run to place the reference")
    return t, waves, tuple(float(value) for value in placed[-1])


def judge_check(run, t, waves, placed, icp, locked):
    """count_errors, wrong_corrections, the first error, the reference frequency and the time that phase_ok is
    low over the judged cycles of run (b), with the errors taken from run (a)'s locked offset."""
    period, target, release = placed
    ref_edges = measure.crossings(t, waves["ref"], run.vdd / 2, "rise")
    div_edges = measure.crossings(t, waves["div"], run.vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    first = measure.edge_offsets(ref_edges, div_edges[:1])[0] if div_edges.size and ref_edges.size > 1 else None
    count_errors, wrong = first_cycles(t, waves, ref_edges, div_edges, locked, target, period, icp, run.vdd)
    # The flag's flop shows each cycle's flag from the falling reference edge inside it until the next one, so the
    # judged cycles are read from a quarter period after the first fall after target.
    long_dn = long_dn_flag(t, waves, period, run.vdd)
    print(f"# phase_ok low for {long_dn * 1e9:.4f} ns in the reference cycle that clears the preset's long DN")
    end = judged_end(target, period)
    falls = measure.crossings(t, waves["ref"], run.vdd / 2, "fall")
    falls = falls[falls > target]
    if not falls.size or t[-1] < end - period:
        raise SystemExit("the ten-cycle run ended before its judged cycles, so phase_ok can't be read")
    return count_errors, wrong, first, 1 / period, phase_ok_low(t, waves, falls[0] + period / 4, end, run.vdd)


def start_offset(blocks, vctrl, vmid):
    """Frequency (Hz) by which the oscillator at run (a)'s settled vctrl differs from vmid, where run (b) starts.
    Stops the bench when that exceeds one count of the band search (COUNT_SHARE of the frequency), as run (b)
    would then not have started in lock."""
    offset = blocks["kvco"] * (vctrl - vmid)
    if abs(offset) > COUNT_SHARE * blocks["f_vmid"]:
        raise SystemExit(f"run (a) settled at {vctrl:.4f} V, {offset / 1e6:.2f} MHz from vmid, over one count "
                         f"({COUNT_SHARE * blocks['f_vmid'] / 1e6:.1f} MHz), so the ten-cycle run at vmid did not "
                         f"start in lock")
    return offset


def phase_ok_low(t, waves, start, stop, vdd):
    """Time that phase_ok is below mid-rail from start to stop."""
    span = (t >= start) & (t <= stop)
    if np.count_nonzero(span) < 2:
        raise SystemExit("no time points in the span where phase_ok is read")
    # The trapezoid of a boolean array adds neighbouring samples as a logical OR, so the flag is cast to float.
    low = (waves["phase_ok"][span] < vdd / 2).astype(float)
    return float(np.trapezoid(low, t[span]))


def long_dn_flag(t, waves, period, vdd):
    """Time that phase_ok is low while it shows the flag of the reference cycle that clears the preset's long DN.
    Stops the bench when that is under LONG_DN_LOW of a period, as a flag that never drops reads 0 in lock too.

    The reference waits low through the preset while the divider runs free, so DN is held from the divider's
    first edge until the first reference edge. The flop shows that cycle's flag from the next falling reference
    edge until the one after, and a quarter period is left after each edge for its clock-to-output delay."""
    try:
        first = measure.crossings(t, waves["ref"], vdd / 2, "rise")[0]
    except ValueError:
        raise SystemExit("the reference never rose, so phase_ok can't be read in the cycle of the preset's long DN") from None
    try:
        falls = measure.crossings(t, waves["ref"], vdd / 2, "fall")
    except ValueError:
        falls = np.array([])
    falls = falls[falls > first]
    if falls.size < 2:
        raise SystemExit("the run ended before phase_ok showed the flag of the cycle that holds the preset's long DN")
    low = phase_ok_low(t, waves, falls[0] + period / 4, falls[1] + period / 4, vdd)
    if low < LONG_DN_LOW * period:
        raise SystemExit(f"phase_ok was low for {low * 1e9:.4f} ns in the reference cycle that clears the preset's "
                         f"long DN, so the detector's flag does not drop and its low time over the judged cycles "
                         f"can't show lock")
    return low


def two_runs(run, options):
    """Slow and fast: run (a) settles the loop with a behavioural oscillator and dividers fitted here, run (b)
    judges ten cycles of the whole transistor loop started in lock at vmid, with a reference placed from its own
    held oscillator. Run (b) is the long one and needs only the preset band and the initial state, so it starts
    first, and the gain runs, run (a) and the model bench's block runs go on beside it, one at a time."""
    started = time.time()
    if options.band is None:
        with ThreadPoolExecutor(max_workers=1) as pool:
            band = nearest_band(run, pool)
    else:
        band = options.band
    pump_code(options, band)
    state = initial_state(run, band, options.icp)
    # From here every run but run (b) yields the processor to run (b) and the tt closed run, the long ones.
    run.niceness = netlists.YIELDING
    with ThreadPoolExecutor(max_workers=2) as pool:
        check = pool.submit(check_run, run, band, options.icp, state)
        gain = chain_gain(run, band)
        divider = gain[2]
        if divider is None:
            raise SystemExit(f"the transistor divider chain gave no output edge in the gain runs at {run.corner}, "
                             f"so the divider can't be fitted and run (a) can't start")
        measured = pool.submit(model_blocks, run, band, divider[0])
        offsets, start_error, blocks, locked = settle(run, options, band, gain, divider, state)
        print_check(run, check.result(), blocks, locked)
        measured = measured.result()
    step_agreement(run, blocks, options.icp, offsets, start_error, "settling run", measured)
    print(f"loop_wall_s = {time.time() - started:.0f}")
    print(f"cpu_min = {netlists.cpu_minutes():.1f}")


def settle(run, options, band, gain, divider, state):
    """The block runs and run (a), printing their figures. Returns the phase errors of run (a), its start error,
    the block figures and its locked offset."""
    blocks = block_figures(band, gain, pump_current(run, options.icp), bank_capacitance(run, band), filter_values(run))
    print(f"divider_delay_ps = {divider[0] * 1e12:.1f}")
    print(f"divider_rise_ps = {divider[1] * 1e12:.1f}")
    fref = blocks["f_vmid"] / N
    print(f"fref_mhz = {fref / 1e6:.4f}")
    if not REFERENCE[0] <= fref <= REFERENCE[1]:
        raise SystemExit(f"band {band} at vmid needs a reference of {fref / 1e6:.2f} MHz, outside the range")

    error = options.error_ps * 1e-12
    offsets, spread, mean, vctrl, start_error = settling_run(run, band, options.icp, blocks, divider, error,
                                                             options.run_us, state)
    label = "settling run (behavioural oscillator and dividers, transistor pfd, cp, opamp, lpf and iref)"
    print(f"# start_error_mhz, initial_error_ps, lock_error_ps, static_phase_error_ps, vctrl_settled_v and "
          f"step_error_pct from the {label} at {run.corner}", file=sys.stderr)
    print(f"start_error_mhz = {start_error / 1e6:.3f}")
    print(f"initial_error_ps = {offsets[0] * 1e12:.2f}")
    print(f"lock_error_ps = {spread * 1e12:.3f}")
    print(f"static_phase_error_ps = {mean * 1e12:.3f}")
    print(f"vctrl_settled_v = {vctrl:.4f}")
    print(f"settling_wall_min = {run.minutes['settling'][0]:.1f}")
    offset = start_offset(blocks, vctrl, run.vmid)
    print(f"# the ten-cycle run starts at vmid, {offset / 1e6:.3f} MHz from the settled vctrl, within one count "
          f"({COUNT_SHARE * blocks['f_vmid'] / 1e6:.1f} MHz)")
    return offsets, start_error, blocks, mean


def print_check(run, simulated, blocks, locked):
    """The figures of run (b), judged from run (a)'s locked offset."""
    icp = (blocks["icp_up"] + blocks["icp_dn"]) / 2
    count_errors, wrong, first, check_fref, low = judge_check(run, *simulated, icp, locked)
    print(f"# count_errors, wrong_corrections and phase_ok_low_ns from the ten-cycle run of the whole transistor "
          f"loop at {run.corner}, judged from the settling run's locked offset", file=sys.stderr)
    print(f"check_fref_mhz = {check_fref / 1e6:.4f}")
    if first is not None:
        print(f"check_initial_error_ps = {first * 1e12:.2f}")
        print(f"# the ten-cycle run started {(first - locked) * 1e12:.2f} ps from the settling run's locked offset")
    print(f"count_errors = {count_errors}")
    print(f"wrong_corrections = {wrong}")
    print(f"phase_ok_low_ns = {low * 1e9:.4f}")
    print(f"check_wall_min = {run.minutes['check'][0]:.1f}")


def pump_code(options, band):
    if options.icp is None:
        options.icp = ICP_CODE_BY_BAND[band]
    print(f"icp_code = {options.icp}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--band", type=int, help="preset band; chosen nearest 8.0 GHz at vmid when not given")
    parser.add_argument("--icp", type=int, help="icp_scale code; the logic's code for the band when not given")
    parser.add_argument("--error-ps", type=float, default=50.0)
    parser.add_argument("--run-us", type=float, help="time after release; 0.2 us closed, 0.4 us settling")
    parser.add_argument("--behavioural", default="", help="cells to swap for their bring-up models, comma separated")
    parser.add_argument("--plot", help="PNG of the lock transient")
    parser.add_argument("--full", action="store_true", help="run the whole transistor loop at any corner, however long")
    parser.add_argument("--replot", metavar="FOLDER", help="draw --plot from the closed run kept in FOLDER, and run nothing")
    parser.add_argument("--label", default="transistors with extracted banks", help="what made the plotted run")
    options = parser.parse_args()
    if options.replot:
        replot(Path(options.replot), options.plot, options.label)
        return
    behavioural = [name for name in options.behavioural.split(",") if name]
    run = Run(behavioural)
    if options.run_us is None:
        options.run_us = 0.2 if run.corner == "tt" or options.full else 0.4
    started = time.time()

    # The whole transistor loop runs at typical in CI. It takes over 30 minutes at every corner, so at slow and
    # fast the two-run path serves instead, and the long run is the make target loop-corners.
    if run.corner != "tt" and not options.full:
        if behavioural:
            raise SystemExit("the two-run path takes the transistor cells only")
        two_runs(run, options)
        return

    # PRESET BAND, THEN THE CLOSED RUN
    # The block runs go on one at a time beside the closed run, which is the long one, so they cost it no wall
    # time and the bench never holds more than two ngspice processes.
    with ThreadPoolExecutor(max_workers=1) as pool:
        band = options.band if options.band is not None else nearest_band(run, pool)
        pump_code(options, band)
        # From here the block runs yield the processor to the operating points and the closed run.
        run.niceness = netlists.YIELDING
        gain = pool.submit(band_gain, run, band)
        pump = pool.submit(pump_current, run, options.icp)
        bank = pool.submit(bank_capacitance, run, band)
        lpf = pool.submit(filter_values, run)
        measured = pool.submit(model_blocks, run, band) if not behavioural else None

        # One run: the pump is held for the preset while the divider runs free at f(band, vmid), then the
        # reference is placed, hold is released, and the loop runs on.
        state = initial_state(run, band, options.icp)
        vectors = ["div", "ref", "vctrl", "phase_ok", "ip", "in", "qp", "qn"]
        stop = PRESET + 3 * NOMINAL_PERIOD + options.run_us * 1e-6
        text = loop_deck(run, band, options.icp, stop, vectors, "closed.txt", state, error=options.error_ps * 1e-12)
        t, waves = run.simulate("closed", text, vectors + ["ivcc", "ivdd", "ipump"], niceness=0)
        wall = time.time() - started
        blocks = block_figures(band, gain.result(), pump.result(), bank.result(), lpf.result())

    placed = re.findall(r"(?m)^placed (\S+) (\S+) (\S+)\s*$", (run.folder / "closed.log").read_text())
    if not placed:
        raise SystemExit("the divider gave too few edges in the preset to place the reference")
    period, target, release = (float(value) for value in placed[-1])
    print(f"fref_mhz = {1e-6 / period:.4f}")
    if not REFERENCE[0] <= 1 / period <= REFERENCE[1]:
        raise SystemExit(f"band {band} at vmid needs a reference of {1e-6 / period:.2f} MHz, outside the range")

    # START
    # Frequency error of the oscillator over its last two divider periods before release, against N times fref.
    free = measure.crossings(t, waves["div"], run.vdd / 2, "rise")
    free = free[free < release]
    if free.size < 3:
        raise SystemExit("the divider gave too few edges before release")
    tank = (t > free[-3]) & (t < free[-1])
    start_error = measure.frequency(t[tank], waves["ip"][tank] - waves["in"][tank]) - N / period
    print(f"start_error_mhz = {start_error / 1e6:.3f}")

    # MODE
    late = t > stop - 5e-9
    sign, phase = oscdeck.mode_sign(t[late], {node: waves[node][late] for node in ("ip", "in", "qp", "qn")})
    print(f"quadrature_phase_deg = {phase:.2f}")
    if sign != 1:
        raise SystemExit(f"the closed loop ended in the wrong quadrature mode ({phase:.1f} deg)")

    # PHASE ERROR
    ref_edges, div_edges, offsets, spread, mean = phase_errors(run, t, waves, release, "phase_error.txt")
    print(f"initial_error_ps = {offsets[0] * 1e12:.2f}")
    print(f"lock_error_ps = {spread * 1e12:.3f}")
    print(f"static_phase_error_ps = {mean * 1e12:.3f}")
    count_errors, wrong_corrections = first_cycles(t, waves, ref_edges, div_edges, mean, target, period,
                                                   (blocks["icp_up"] + blocks["icp_dn"]) / 2, run.vdd)
    print(f"count_errors = {count_errors}")
    print(f"wrong_corrections = {wrong_corrections}")
    long_dn = long_dn_flag(t, waves, period, run.vdd)
    print(f"# phase_ok low for {long_dn * 1e9:.4f} ns in the reference cycle that clears the preset's long DN")
    print(f"phase_ok_low_ns = {phase_ok_low(t, waves, div_edges[-21], t[-1], run.vdd) * 1e9:.4f}")

    # POWER
    tail = t > stop - 200e-9
    span = t[tail][-1] - t[tail][0]
    power = -(run.vcc * np.trapezoid(waves["ivcc"][tail], t[tail])
              + run.vdd * np.trapezoid(waves["ivdd"][tail], t[tail])) / span
    print(f"power_mw = {power * 1e3:.2f}")
    print(f"vctrl_final_v = {waves['vctrl'][-1]:.4f}")
    print(f"loop_wall_s = {wall:.0f}")
    print(f"closed_wall_min = {run.minutes['closed'][0]:.1f}")
    print(f"closed_cpu_min = {run.minutes['closed'][1]:.1f}")
    print(f"cpu_min = {netlists.cpu_minutes():.1f}")

    if options.plot:
        label = "bring-up models for " + ", ".join(behavioural) if behavioural else options.label
        plot(options.plot, t, waves["vctrl"], div_edges, offsets, release, label)

    if measured is None:
        print("step_error_pct not measured: the model bench's block runs take the transistor cells only",
              file=sys.stderr)
        return
    step_agreement(run, blocks, options.icp, offsets, start_error, "closed run", measured.result())


def judged_end(target, period):
    return target + (CHECKED_CYCLES + 0.5) * period


def first_cycles(t, waves, ref_edges, div_edges, locked, target, period, icp, vdd):
    """Count and correction over the first reference cycles after release. A divider period that does not hold
    exactly N oscillator periods, or that is missing, is a count error. A cycle whose error from the locked offset
    exceeds JUDGED_ERROR is a wrong correction when its pump charge is under half of icp times that error, which
    also counts a charge of the wrong sign."""
    end = judged_end(target, period)
    edges = div_edges[(div_edges > target - period / 2) & (div_edges < end)]
    oscillator = measure.crossings(t, waves["ip"] - waves["in"], 0.0, "rise")
    counts = [np.count_nonzero((oscillator >= a) & (oscillator < b)) for a, b in zip(edges, edges[1:])]
    present = min(len(counts), CHECKED_CYCLES)
    count_errors = (CHECKED_CYCLES - present) + sum(count != N for count in counts[:present])

    wrong = CHECKED_CYCLES - min(len(edges), CHECKED_CYCLES)
    offsets = measure.edge_offsets(ref_edges, edges[:CHECKED_CYCLES]) - locked
    for edge, error in zip(edges, offsets):
        window = (t >= edge - period / 2) & (t < edge + period / 2)
        charge = np.trapezoid(waves["ipump"][window], t[window])
        if abs(error) > JUDGED_ERROR and charge / (icp * error) < 0.5:
            wrong += 1
        print(f"# cycle at {edge * 1e9:.3f} ns: error {error * 1e12:.2f} ps, charge {charge * 1e15:.2f} fC")
    return int(count_errors), int(wrong)


def plot(path, t, vctrl, div_edges, offsets, release, label):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    top.plot((div_edges - release) * 1e9, offsets * 1e12, ".-", markersize=3)
    top.set_ylabel("div - ref (ps)")
    top.grid(True)
    keep = t >= release
    bottom.plot((t[keep] - release) * 1e9, vctrl[keep])
    bottom.set_ylabel("vctrl (V)")
    bottom.set_xlabel("time after release of hold (ns)")
    bottom.grid(True)
    top.set_title(f"Closed loop, {label}, {corner}\nbenches/loop/loop.py", fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def replot(folder, path, label):
    """The lock transient of a closed run that has already been made, such as one under signoff sim."""
    if not path:
        raise SystemExit("--replot needs --plot")
    vectors = ["div", "ref", "vctrl", "phase_ok", "ip", "in", "qp", "qn", "ivcc", "ivdd", "ipump"]
    table = measure.read_table(folder / "closed.txt", len(vectors))
    t, waves = table[:, 0], {vector: table[:, k + 1] for k, vector in enumerate(vectors)}
    placed = re.findall(r"(?m)^placed (\S+) (\S+) (\S+)\s*$", (folder / "closed.log").read_text())
    if not placed:
        raise SystemExit(f"{folder / 'closed.log'} does not say where the reference was placed")
    release = float(placed[-1][2])
    vdd, _ = netlists.supplies()
    ref_edges = measure.crossings(t, waves["ref"], vdd / 2, "rise")
    div_edges = measure.crossings(t, waves["div"], vdd / 2, "rise")
    div_edges = div_edges[div_edges > release]
    offsets = measure.edge_offsets(ref_edges, div_edges)
    plot(path, t, waves["vctrl"], div_edges, offsets, release, label)


if __name__ == "__main__":
    main()
