import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from herqua import measure  # noqa: E402
import netlists  # noqa: E402

STDCELLS = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
HAND_RUNS = Path("/tmp/herqua/oscbench")

MAX_STEP = 2.5e-12  # 50 steps a period at 8 GHz
VCC_SERIES = 0.5
VCTRL_SERIES = 100.0  # about the loop filter at 8 GHz
KICK_AMPS = 0.5e-3
WRONG_KICK_AMPS = 3e-3  # holds the unwanted sequence through the start without boost
KICK_TIME = 0.2e-9
OUTPUT_LOAD = 60e-15
LOGIC_LOAD = 10e-15

TANK_NODES = ["ip", "in", "qp", "qn"]
PARAMETERS = {"sg13_lv_pmos": "w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u"}


class BenchError(Exception):
    pass


# PRESET BAND

def nearest_band(frequencies, known, target=8.0e9, bands=16):
    """Band whose frequency at vmid lies nearest target, as band search leaves it. known maps bands already run
    to their frequencies, at least two of them, and frequencies(bands) runs a list of bands side by side and
    returns their frequencies. Band 0 is the highest, so the bands either side of target are found by placing
    target between the known ones and stepping on while every band run lies on one side of it."""
    found = dict(known)
    (first, low), (second, high) = sorted(found.items())[-1], sorted(found.items())[0]
    position = first + (low - target) * (first - second) / (high - low)
    wanted = {int(np.clip(np.floor(position), 0, bands - 1)), int(np.clip(np.ceil(position), 0, bands - 1))}
    for _ in range(bands):
        wanted -= set(found)
        if wanted:
            found.update(zip(sorted(wanted), frequencies(sorted(wanted))))
        above = [band for band, frequency in found.items() if frequency > target]
        below = [band for band, frequency in found.items() if frequency <= target]
        if above and below and min(below) == max(above) + 1:
            return min((max(above), min(below)), key=lambda band: abs(found[band] - target))
        if not below and max(found) == bands - 1:
            return bands - 1
        if not above and min(found) == 0:
            return 0
        wanted = {max(above) + 1} if above else set()
        wanted |= {min(below) - 1} if below else set()
    raise BenchError("band search did not close on the target")


# RUN SETUP

class Setup:
    def __init__(self, bench):
        self.seed = os.environ.get("SIGNOFF_SEED", "")
        self.corner = os.environ.get("SIGNOFF_CORNER") or "tt"
        if os.environ.get("SIGNOFF_HEADER"):
            self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
            self.folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
        else:
            self.by_hand(bench)
        self.subckts = read_subckts(self.netlist)
        self.stdcells = False
        if uses_stdcells(self.subckts):
            self.subckts.update(read_subckts(STDCELLS))
            self.stdcells = STDCELLS.name not in self.netlist.read_text()

    def by_hand(self, bench):
        name = f"{bench}-{self.corner}" + (f"-{self.seed}" if self.seed else "")
        self.folder = Path(os.environ.get("HERQUA_RUN") or HAND_RUNS) / name
        self.folder.mkdir(parents=True, exist_ok=True)
        command = [sys.executable, str(ROOT / "benches" / "corner.py"), self.corner]
        if self.seed:
            command.append("--mismatch")
        header = subprocess.run(command, check=True, capture_output=True, text=True).stdout
        if self.seed:
            header += f".option seed={self.seed}\n"
        self.header = self.folder / "header.sp"
        self.header.write_text(header)
        self.netlist = netlists.cells_file(self.folder)


# NETLIST PARSING

def positional(tokens):
    nodes = []
    for token in tokens:
        if "=" in token or token == "params:":
            break
        nodes.append(token)
    return nodes


def read_subckts(path):
    subckts = {}
    current = None
    for line in netlists.logical_lines(path):
        tokens = line.split()
        if tokens[0] == ".subckt":
            fields = positional(tokens[1:])
            current = {"ports": fields[1:], "instances": []}
            subckts[fields[0]] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            fields = positional(tokens[1:])
            current["instances"].append((tokens[0], fields[:-1], fields[-1]))
    return subckts


def uses_stdcells(subckts):
    return any(model.startswith("sg13g2_") and model not in subckts
               for body in subckts.values() for _, _, model in body["instances"])


# npn13G2v is read apart from npn13G2 and npn13G2l, because its card allows 2.2 V of Vce against their 1.6 V.
VCE_MAX = 1.6
VCEV_MAX = 2.2

# Drain and source junctions to the body. The hv MOS card repeats the lv card's VDB_MAX and VSB_MAX of 1.6 V,
# but the kit's own I/O level shifter (sg13g2_LevelUp) runs sg13_hv_pmos with its body on the 3.3 V I/O supply
# and its drain pulled to ground, so hv junctions are judged against that supply and lv junctions against the card.
CARD_JUNCTION_MAX = 1.6
JUNCTION_MAX = {"hv": 3.3, "lv": CARD_JUNCTION_MAX}
JUNCTION_FIGURES = {("hv", "vdb"): "mos_vdb_peak_v", ("hv", "vsb"): "mos_vsb_peak_v",
                    ("lv", "vdb"): "lv_vdb_peak_v", ("lv", "vsb"): "lv_vsb_peak_v"}


def device_kind(model):
    if re.fullmatch(r"npn13g2v(_5t)?", model):
        return "npnv"
    if re.fullmatch(r"npn13g2l?(_5t)?", model):
        return "npn"
    if model.startswith("sg13_hv_"):
        return "hv"
    if model.startswith("sg13_lv_"):
        return "lv"
    return None


def walk_devices(subckts, instances, prefix="", nets=None):
    """Kit devices below the given instances, as (path, kind, nodes) in ngspice's flat names."""
    devices = []
    for name, nodes, model in instances:
        mapped = [net(node, prefix, nets) for node in nodes]
        kind = device_kind(model)
        if kind:
            devices.append((prefix + name, kind, mapped))
        elif model in subckts:
            body = subckts[model]
            if len(body["ports"]) != len(nodes):
                ports = len(body["ports"])
                raise BenchError(f"{prefix + name}: {len(nodes)} nodes for {model} with {ports} ports")
            devices += walk_devices(subckts, body["instances"], prefix + name + ".",
                                    dict(zip(body["ports"], mapped)))
    return devices


def net(node, prefix, nets):
    if nets is not None and node in nets:
        return nets[node]
    return "0" if node == "0" else prefix + node


# OSCILLATOR DECK

def band_nets(band):
    return ["vcc" if band >> bit & 1 else "0" for bit in range(4)]


def quarter_period(band):
    return 0.25 / (8.65e9 - band * 1.3e9 / 15)


def top_instances(band, bank_supply="vcc"):
    """Cells of the oscillator deck. bank_supply is the net that feeds banksupply, which feeds the banks."""
    bits = " ".join(band_nets(band))
    table = [
        ("xcoil_i", "ip in vcc 0", "coil"),
        ("xcoil_q", "qp qn vcc 0", "coil"),
        ("xqvco", "ip in qp qn vcc 0 vbn vcc 0", "qvco"),
        ("xbanksupply", f"vccb vbn 0 {bank_supply} 0", "banksupply"),
        ("xbank_i", f"ip in vctrl {bits} vccb 0", "bank"),
        ("xbank_q", f"qp qn vctrl {bits} vccb 0", "bank"),
        ("xdivbuf_i", "ip in di_p di_n vbn vcc 0", "divbuf"),
        ("xdivbuf_q", "qp qn dq_p dq_n vbn vcc 0", "divbuf"),
        ("xqsign", "di_p di_n dq_p dq_n qsign vbn vcc vdd 0", "qsign"),
        ("xcmldiv", "di_p di_n d4_p d4_n vbn vcc 0", "cmldiv"),
        ("xoutbuf_i", "ip in outi_p outi_n vbn vcc 0", "outbuf"),
        ("xoutbuf_q", "qp qn outq_p outq_n vbn vcc 0", "outbuf"),
        ("xiref", "vbn ibcp 0 vcc vdd 0", "iref"),
        ("xpump_in", "ibcp ibcp vdd vdd", "sg13_lv_pmos"),  # pump's ibcp input
    ]
    return [(name, nodes.split(), model) for name, nodes, model in table]


# The banks on vctrl with what sets their DC state (coils, banksupply and its bias) and no core, for the .ac runs
# that read the capacitance on vctrl.
BANK_CELLS = ("xcoil_i", "xcoil_q", "xbanksupply", "xbank_i", "xbank_q", "xiref", "xpump_in")

# banksupply holds vccb at 0.82 vcc; Newton's first pass of an operating point starts it there.
BANK_SUPPLY_SEED = ".nodeset v(vccb)={0.82*vcc}"


def instance_lines(band, names=None, bank_supply="vcc"):
    """The lines that place the named cells of top_instances (all of them when names is None)."""
    return [f"{name} {' '.join(nodes)} {model} {PARAMETERS.get(model, '')}".rstrip()
            for name, nodes, model in top_instances(band, bank_supply) if names is None or name in names]


def oscillator_deck(setup, band, vctrl, tstop, data, vectors, peaks=None, mean_window=None, solver="sparse",
                    max_step=MAX_STEP, seed="wanted", vcc="{vcc}", bank_vcc=None):
    """vcc is the main supply's source value. bank_vcc, when given, is the value of a separate source that feeds
    banksupply, so that a step or ripple on vcc reaches the banks' gate taps only through its bias."""
    lag = quarter_period(band)
    lines = [f"Herqua oscillator, band {band}",
             f'.include "{setup.header}"',
             f'.include "{setup.netlist}"']
    if setup.stdcells:
        lines.append(f'.include "{STDCELLS}"')

    lines += ["", "* SUPPLIES",
              f"vsupply_cc vcc_source 0 {vcc}",
              f"rsupply_cc vcc_source vcc {VCC_SERIES}",
              "vsupply_dd vdd_source 0 {vdd}",
              f"rsupply_dd vdd_source vdd {VCC_SERIES}",
              f"vcontrol vctrl_source 0 {vctrl}",
              f"rcontrol vctrl_source vctrl {VCTRL_SERIES}"]
    if bank_vcc is not None:
        lines += [f"vsupply_bank vcc_bank_source 0 {bank_vcc}",
                  f"rsupply_bank vcc_bank_source vcc_bank {VCC_SERIES}"]

    lines += ["", "* CELLS"]
    lines += instance_lines(band, bank_supply="vcc" if bank_vcc is None else "vcc_bank")

    lines += ["", "* LOADS",
              f"cload_d4p d4_p 0 {LOGIC_LOAD}",
              f"cload_d4n d4_n 0 {LOGIC_LOAD}",
              f"cload_qsign qsign 0 {LOGIC_LOAD}"]
    for node in ("outi_p", "outi_n", "outq_p", "outq_n"):
        lines.append(f"cload_{node} {node} 0 {OUTPUT_LOAD}")

    # Kick I, then Q a quarter period later, so that Q starts lagging and the wanted mode wins. The wrong seed
    # kicks Q first and I a quarter period later.
    if seed == "wanted":
        kicks = [("i", "in ip", KICK_AMPS, KICK_TIME), ("q", "qn qp", KICK_AMPS, KICK_TIME + lag)]
    elif seed == "wrong":
        kicks = [("q", "qn qp", WRONG_KICK_AMPS, KICK_TIME), ("i", "in ip", WRONG_KICK_AMPS, KICK_TIME + lag)]
    else:
        raise BenchError(f"no seed {seed!r}, only wanted or wrong")
    lines += ["", "* START-UP KICKS"]
    lines += [f"ikick_{core} {nodes} pulse(0 {amps} {start:.4g} 5p 5p 40p 1)" for core, nodes, amps, start in kicks]

    saved = list(vectors)
    if peaks:
        saved += sorted({node for _, _, nodes in peaks for node in nodes if node != "0"} - set(saved))
    lines += ["", f".options method=trap {solver}",
              ".save " + " ".join(f"v({node})" for node in saved),
              "", ".control",
              "set numdgt=10",
              f"tran {max_step} {tstop:.4g} 0 {max_step}",
              f"wrdata {data} " + " ".join(f"v({node})" for node in vectors)]
    for label, expression in peak_expressions(peaks or []):
        lines += [f"let peak = vecmax({expression})", f'echo "peak {label} $&peak"']
    if mean_window:
        start, stop = mean_window
        for label, expression in mean_expressions(peaks or []):
            lines += [f"let operating = {expression}",
                      f"meas tran operating_mean avg operating from={start:.4g} to={stop:.4g}",
                      f'echo "mean {label} $&operating_mean"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def difference(a, b, magnitude):
    text = f"{voltage(a)}-{voltage(b)}"
    return f"abs({text})" if magnitude else text


VCE_LABELS = {"npn": "vce", "npnv": "vcev"}


def peak_expressions(devices):
    for path, kind, nodes in devices:
        first, gate, third = nodes[:3]
        if kind in VCE_LABELS:
            pairs = [(VCE_LABELS[kind], first, third, False)]
        else:
            pairs = [(f"{kind}_vds", first, third, True), (f"{kind}_vgd", gate, first, True)]
            if kind in JUNCTION_MAX:
                body = mos_body(path, nodes)
                pairs += [(f"{kind}_vdb", first, body, True), (f"{kind}_vsb", third, body, True)]
        for figure, a, b, magnitude in pairs:
            if a != b:
                yield f"{figure} {path}", difference(a, b, magnitude)


def mean_expressions(devices):
    for path, kind, nodes in devices:
        if kind in VCE_LABELS and nodes[0] != nodes[2]:
            yield f"{VCE_LABELS[kind]}_mean {path}", difference(nodes[0], nodes[2], False)


def read_peaks(log, prefix="peak"):
    worst = {}
    for match in re.finditer(rf"^{prefix} (\S+) (\S+) (\S+)\s*$", log, re.MULTILINE):
        figure, path, value = match.group(1), match.group(2), float(match.group(3))
        if figure not in worst or value > worst[figure][0]:
            worst[figure] = (value, path)
    return worst


# JUNCTIONS

def mos_body(path, nodes):
    if len(nodes) < 4:
        raise BenchError(f"{path}: {len(nodes)} nodes, so the MOS device has no body terminal")
    return nodes[3]


def junction_peaks(logs, devices):
    """{path: (kind, drain peak, source peak)} for every MOS device, the worst over the logs. A terminal wired to
    the body reads 0, and any other junction without a peak line in the logs is an error."""
    logs = list(logs)
    found = {}
    for log in logs:
        for match in re.finditer(r"^peak (hv|lv)_(vdb|vsb) (\S+) (\S+)\s*$", log, re.MULTILINE):
            key = (match.group(1), match.group(2), match.group(3))
            found[key] = max(found.get(key, -np.inf), float(match.group(4)))

    peaks = {}
    for path, kind, nodes in devices:
        if kind not in JUNCTION_MAX:
            continue
        body = mos_body(path, nodes)
        values = []
        for junction, terminal in (("vdb", nodes[0]), ("vsb", nodes[2])):
            if terminal == body:
                values.append(0.0)
            elif (kind, junction, path) in found and np.isfinite(found[kind, junction, path]):
                values.append(found[kind, junction, path])
            else:
                raise BenchError(f"no {kind}_{junction} peak of {path} in the logs")
        peaks[path] = (kind, *values)
    return peaks


def junction_faults(peaks):
    """A line for every junction over its kind's limit."""
    faults = []
    for path, (kind, drain, source) in sorted(peaks.items()):
        for terminal, value in (("drain", drain), ("source", source)):
            if value > JUNCTION_MAX[kind]:
                faults.append(f"{path} has {value:.3f} V from {terminal} to body, over the {JUNCTION_MAX[kind]} V"
                              f" allowed for sg13_{kind}")
    return faults


def report_junctions(peaks, listed=0.0):
    """Print the hv devices' junction peaks at or over listed volts and the worst figure of each kind and
    junction, and return the faults."""
    for path, (kind, drain, source) in sorted(peaks.items()):
        if kind == "hv" and max(drain, source) >= listed:
            print(f"# {path} junctions to body: drain {drain:.3f} V, source {source:.3f} V")
    for (kind, junction), figure in JUNCTION_FIGURES.items():
        column = 1 if junction == "vdb" else 2
        candidates = [(values[column], path) for path, values in peaks.items() if values[0] == kind]
        if candidates:
            value, path = max(candidates)
            print(f"# {figure} at {path}, limit {JUNCTION_MAX[kind]} V")
            emit(figure, value)
    faults = junction_faults(peaks)
    for fault in faults:
        print(fault, file=sys.stderr)
    return faults


# NGSPICE

# PINNED START
# In some decks Newton's first steps put watts into an npn13G2 and its self-heating node goes to NaN, so the
# operating point fails. Those decks solve it once with self-heating off and pin every net to it with .ic
# while ngspice finds the real deck's initial solution. The pins are released at the first time step.

def cool_netlist(folder, netlist):
    """A copy of the netlist with selft=0 on every npn13G2."""
    cool = Path(folder) / "cells_no_self_heating.spice"
    cool.write_text(netlists.without_self_heating(Path(netlist).read_text()))
    return cool


# Newton's path to the operating point without self-heating is chaotic on these decks: a last-digit change of
# a seed or a mismatch sample can turn a converged deck into a NaN in an npn13G2, and the plain, gmin and pivrel
# settings below each lost a few of 31 decks of one CI run's mismatch samples and loop (a different few each
# time, none lost by all three). With the 75 fF outbuf, 22 of the osc bench's 32 decks at slow were lost on the
# bank supply's seed and on every other setting, and all 32 converged without that seed. A deck that fails is
# run again on the next setting, and a deck that every setting lost is seeded, for Newton's first pass, with the
# operating point of a deck of the same call that converged (the same circuit at another band or vctrl). The
# state is a seed for the real run's first Newton pass, so how it was reached does not change that run.
WITHOUT_BANK_SUPPLY_SEED = "without the bank supply's seed"
OPERATING_SETTINGS = [
    "",
    WITHOUT_BANK_SUPPLY_SEED,
    ".options gmin=1e-11",
    ".options pivrel=1e-2",
    ".options itl1=1000",
]


def with_setting(text, setting):
    if not setting:
        return text
    if setting == WITHOUT_BANK_SUPPLY_SEED:
        return text.replace(BANK_SUPPLY_SEED + "\n", "")
    control = text.index(".control")
    return text[:control] + setting + "\n" + text[control:]


def operating_logs(folder, decks, jobs, neighbour_seed=None):
    """The logs of operating-point decks, each on the first solver setting on which it converges. With
    neighbour_seed (deck name, deck text, printed state -> seeded text), a deck lost on every setting runs once
    more from the state of the deck of the call that converged nearest it in the call's order."""
    logs = {}
    pending = list(decks)
    for setting in OPERATING_SETTINGS:
        if setting == WITHOUT_BANK_SUPPLY_SEED and not any(BANK_SUPPLY_SEED in text for _, text in pending):
            continue
        found, failed = run_each(folder, [(name, with_setting(text, setting)) for name, text in pending], jobs)
        for name in found:
            if name not in failed:
                logs[name] = found[name]
                if setting:
                    print(f"# {name}: operating point on '{setting}'")
        pending = [(name, text) for name, text in pending if name in failed]
        if not pending:
            return logs
    if neighbour_seed and logs:
        order = [name for name, _ in decks]
        seeded = []
        for name, text in pending:
            donor = min(logs, key=lambda other: abs(order.index(other) - order.index(name)))
            seeded.append((name, neighbour_seed(name, text, printed_state(logs[donor], donor, "vctrl")), donor))
        found, failed = run_each(folder, [(name, text) for name, text, _ in seeded], jobs)
        for name, _, donor in seeded:
            if name not in failed:
                logs[name] = found[name]
                print(f"# {name}: operating point from the seed of {donor}")
        pending = [(name, text) for name, text in pending if name in failed]
        if not pending:
            return logs
    raise BenchError("no operating point on any solver setting for " + ", ".join(name for name, _ in pending))


def operating_state(folder, name, text, required):
    """Every net down to one level inside the cells from the operating point that the deck prints."""
    return printed_state(operating_logs(folder, [(name, text)], 1)[name], name, required)


def printed_state(log, name, required):
    state = {node: float(value) for node, value in re.findall(r"(?m)^([\w.]+) = (\S+)$", log) if node.count(".") <= 1}
    if required not in state:
        raise BenchError(f"the operating point of {name} without self-heating gave no node voltages")
    return state


def pins(state, refused=(), card=".ic"):
    return "\n".join(f"{card} v({node})={value:.10g}" for node, value in sorted(state.items()) if node not in refused)


def placed_cells(text):
    """Instance to cell of the x lines at the deck's top level."""
    placed, depth = {}, 0
    for line in text.lower().split("\n"):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if not words:
            continue
        if words[0] == ".subckt":
            depth += 1
        elif words[0] == ".ends":
            depth -= 1
        elif depth == 0 and words[0].startswith("x"):
            placed[words[0]] = words[-1]
    return placed


def operating_deck(text, netlist, cool):
    """The deck on the netlist without self-heating, printing its operating point."""
    text = text.replace(f'.include "{netlist}"', f'.include "{cool}"')
    # Without the banks' supply seed Newton lost the core at fast in band 11 and in one iq sample on the first
    # solver setting.
    seed = BANK_SUPPLY_SEED + "\n" if "xbanksupply vccb " in text else ""
    text = text[:text.index(".control")] + seed + ".control\nop\nprint all\n.endc\n.end\n"
    return "\n".join(line for line in text.split("\n") if not line.startswith(".save"))


# A seeded deck holds its nets only for Newton's first pass (.nodeset), so that its run starts from the true
# operating point with self-heating and reads as a free start would. An .ic start begins from the cool nets,
# and the sweeps had not forgotten them after 5 ns: their Vce peak read up to 10 mV high.
def seeded_decks(setup, decks, jobs):
    """Each deck seeded with its own operating point without self-heating, jobs operating points at once. The
    nets that only rppd terminals touch, as the deck's netlist has them, are left out for KLU."""
    cool = cool_netlist(setup.folder, setup.netlist)
    operating = [(f"{name}_state", operating_deck(text, setup.netlist, cool)) for name, text in decks]

    def neighbour_seed(name, text, state):
        refused = netlists.resistor_only_nets(setup.netlist, placed_cells(text))
        return with_seed(text, {node: value for node, value in state.items() if node != "vctrl"}, set(refused))

    logs = operating_logs(setup.folder, operating, jobs, neighbour_seed)
    seeded = []
    for name, text in decks:
        state = printed_state(logs[f"{name}_state"], f"{name}_state", "vctrl")
        refused = netlists.resistor_only_nets(setup.netlist, placed_cells(text))
        seeded.append((name, with_seed(text, state, set(refused))))
    return seeded


def seeded_deck(setup, name, text):
    """One deck, seeded as seeded_decks seeds each."""
    (_, seeded), = seeded_decks(setup, [(name, text)], 1)
    return seeded


def with_seed(text, state, refused=()):
    """The deck with its nets held at state for Newton's first pass only."""
    control = text.index(".control")
    return text[:control] + "* OPERATING POINT SEED\n" + pins(state, refused, ".nodeset") + "\n\n" + text[control:]


def run_decks(folder, decks, jobs):
    """Run each deck in its own ngspice process, at most jobs at once; return the logs by name."""
    logs, failed = run_each(folder, decks, jobs)
    if failed:
        raise BenchError("ngspice failed on " + ", ".join(sorted(failed)))
    return logs


def run_each(folder, decks, jobs):
    """Run each deck in its own ngspice process, at most jobs at once; return the logs by name and the names
    of the decks that failed."""
    pending = list(decks)
    running = {}
    logs = {}
    failed = []
    while pending or running:
        while pending and len(running) < jobs:
            name, text = pending.pop(0)
            (folder / f"{name}.sp").write_text(text)
            log = open(folder / f"{name}.log", "w")
            running[name] = (subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder,
                                              stdout=log, stderr=subprocess.STDOUT), log)
        time.sleep(0.2)
        for name, (process, log) in list(running.items()):
            if process.poll() is None:
                continue
            log.close()
            del running[name]
            logs[name] = (folder / f"{name}.log").read_text(errors="replace")
            if process.returncode != 0 or simulation_error(logs[name]):
                failed.append(name)
    return logs, failed


def simulation_error(log):
    patterns = (r"^error", r"timestep too small", r"simulation\(s\) aborted", r"fatal", r"cannot find",
                r"unknown subckt", r"could not find", r"no such vector", r"^[\w.#]+ = -?nan$")
    return any(re.search(pattern, log, re.IGNORECASE | re.MULTILINE) for pattern in patterns)


def read_run(path, vectors, tstop):
    table = measure.read_table(path, len(vectors))
    if table[-1, 0] < 0.999 * tstop:
        raise BenchError(f"{path.name} stops at {table[-1, 0]:.4g} s of {tstop:.4g} s")
    return table[:, 0], {node: table[:, column + 1] for column, node in enumerate(vectors)}


# MODE CHECK

def mode_sign(t, waves):
    phase = measure.quadrature_phase_deg(t, waves["ip"] - waves["in"], waves["qp"] - waves["qn"])
    if abs(phase - 90) <= 45:
        return 1, phase
    if abs(phase + 90) <= 45:
        return -1, phase
    return 0, phase


def window(t, waves, start):
    keep = t >= start
    return t[keep], {node: wave[keep] for node, wave in waves.items()}


def emit(name, value, digits=4):
    if isinstance(value, int):
        print(f"{name} = {value}")
    else:
        print(f"{name} = {value:.{digits}g}")
    sys.stdout.flush()


def window_mean(t, v, centres, spans):
    """Mean of v over [centre - span/2, centre + span/2], by the trapezoid rule."""
    area = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    low = np.interp(centres - spans / 2, t, area)
    high = np.interp(centres + spans / 2, t, area)
    return (high - low) / spans
