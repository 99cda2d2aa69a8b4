#!/usr/bin/env python3
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

import cmlbench
import netlists
import oscdeck

FREQUENCY = 8.8e9
AMPLITUDE = 0.9  # largest tank swing, V peak on each side
SETTLE = 1e-9
STOP = 5e-9

# Instance, cell and the nets on its ports, as wired at the top level.
INSTANCES = (
    ("xbufi", "divbuf", "ip in di_p di_n vbn vcc 0"),
    ("xbufq", "divbuf", "qp qn dq_p dq_n vbn vcc 0"),
    ("xouti", "outbuf", "ip in outi_p outi_n vbn vcc 0"),
    ("xdiv1", "cmldiv", "di_p di_n d4_p d4_n vbn vcc 0"),
    ("xdiv2", "cmldiv", "d4_p d4_n d2_p d2_n vbn vcc 0"),
    ("xls", "cmldiv_ls", "d2_p d2_n d1 vbn vcc vdd 0"),
    ("xsign", "qsign", "di_p di_n dq_p dq_n sign vbn vcc vdd 0"),
)

DECK = """device peaks
{preamble}

* I AND Q TANKS, Q LAGGING
Vip sip 0 sin({{vcc}} {amplitude} {frequency} 0 0 0)
Vin sin 0 sin({{vcc}} {minus} {frequency} 0 0 0)
Vqp sqp 0 sin({{vcc}} {amplitude} {frequency} 0 0 -90)
Vqn sqn 0 sin({{vcc}} {minus} {frequency} 0 0 -90)
Rip sip ip 5
Rin sin in 5
Rqp sqp qp 5
Rqn sqn qn 5

* BLOCKS AND LOADS
{instances}
Couti_p outi_p 0 70f
Couti_n outi_n 0 70f
Xtspc d1 div vdd 0 tspc_div4

.control
tran {step} {stop} 0 {step}
linearize {vectors}
wrdata @DIR@/nodes.txt {vectors}
.endc
.end
"""


def devices():
    """Every HBT and MOS device as (cell, path, kind, top-level nets of its terminals), with npn13G2v a kind of its
    own. A MOS device has its body as a fourth terminal."""
    found = []
    for instance, cell, nets in INSTANCES:
        text = (cmlbench.ROOT / "cells" / f"{cell}.sp").read_text()
        ports = text.split("\n", 1)[0].split()[2:]
        mapping = dict(zip(ports, nets.split()))
        for line in text.splitlines():
            fields = line.split()
            if not fields or not fields[0].upper().startswith("X"):
                continue
            if "npn13G2v" in fields:
                kind, terminals = "npnv", fields[1:4]
            elif "npn13G2" in fields or "npn13G2l" in fields:
                kind, terminals = "npn", fields[1:4]
            elif any(field.startswith(("sg13_hv", "sg13_lv")) for field in fields):
                kind, terminals = ("hv" if "sg13_hv" in line else "lv"), fields[1:5]
            else:
                continue
            top = [mapping.get(node, f"{instance}.{node}") for node in terminals]
            found.append((cell, f"{instance}.{fields[0].lower()}", kind,
                          ["0" if node in ("0", "gnd") else node for node in top]))
    return found


def device_figures(found, voltage):
    """Worst figures of each cell, {cell_figure: volts}, and the MOS junction peaks, {path: (kind, drain, source)}."""
    result, junctions = {}, {}
    for cell, path, kind, terminals in found:
        first, control, last = (voltage[node] for node in terminals[:3])
        if kind in ("npn", "npnv"):
            suffix = "v" if kind == "npnv" else ""
            peaks = {f"vce{suffix}_max": np.max(first - last), f"vbc{suffix}_max": np.max(control - first)}
        else:
            body = voltage[oscdeck.mos_body(path, terminals)]
            drain, source = float(np.max(np.abs(first - body))), float(np.max(np.abs(last - body)))
            junctions[path] = (kind, drain, source)
            peaks = {f"{kind}_vds_max": np.max(np.abs(first - last)),
                     f"{kind}_vgs_max": np.max(np.abs(control - last)),
                     f"{kind}_vgd_max": np.max(np.abs(control - first)),
                     f"{kind}_vdb_max": drain, f"{kind}_vsb_max": source}
        for name, peak in peaks.items():
            key = f"{cell}_{name}"
            result[key] = max(result.get(key, -np.inf), float(peak))
    return result, junctions


# With the npn13G2v tail in outbuf, Newton's first steps at slow drive an HBT's self-heating node to NaN and the
# operating point fails. The deck is therefore started from its operating point without self-heating, every net
# pinned with .ic while ngspice finds the initial solution and released at the first time step. A .nodeset seed
# was not enough at fast_hot_high, where Newton still lost iref's xq1 ("timestep too small").
def seeded(deck):
    control = deck.index(".control")
    with tempfile.TemporaryDirectory(prefix="herqua_cml_") as folder:
        cool = deck[:control] + ".control\nop\nprint all\n.endc\n.end\n"
        for index, path in enumerate(re.findall(r"(?m)^\.include (\S+/cells/\S+\.sp)$", deck)):
            copy = Path(folder) / f"cool{index}.sp"
            copy.write_text(netlists.without_self_heating(Path(path).read_text()))
            cool = cool.replace(f".include {path}\n", f".include {copy}\n")
        (Path(folder) / "state.sp").write_text(cool)
        _, log = netlists.ngspice(Path(folder) / "state.sp", folder)
    state = oscdeck.printed_state(log, "the device peak deck", "vbn")
    control = deck.index(".control")
    return deck[:control] + "* OPERATING POINT PINS\n" + oscdeck.pins(state) + "\n\n" + deck[control:]


def figures(corner):
    found = devices()
    nodes = sorted({node for *_, terminals in found for node in terminals if node != "0"})
    vectors = " ".join(f"v({node})" for node in nodes)
    instances = "\n".join(f"{instance} {nets} {cell}" for instance, cell, nets in INSTANCES)
    cells = ("divbuf", "outbuf", "cmldiv", "cmldiv_ls", "qsign", "tspc_div4")
    deck = DECK.format(preamble=cmlbench.preamble(corner, *cells), amplitude=AMPLITUDE,
                       minus=-AMPLITUDE, frequency=FREQUENCY, instances=instances,
                       step=1 / FREQUENCY / 50, stop=STOP, vectors=vectors)
    tables, _ = cmlbench.run(seeded(deck), {"nodes.txt": len(nodes)})
    table = tables["nodes.txt"]
    keep = table[:, 0] > SETTLE
    voltage = {node: table[keep, index + 1] for index, node in enumerate(nodes)}
    voltage["0"] = np.zeros(int(np.sum(keep)))
    return device_figures(found, voltage)


def main():
    faults = []
    for corner in sys.argv[1:] or ("fast",):
        result, junctions = figures(corner)
        for path, (kind, drain, source) in sorted(junctions.items()):
            if kind == "hv":
                print(f"# {corner} {path} junctions to body: drain {drain:.3f} V, source {source:.3f} V")
        for name, number in sorted(result.items()):
            print(f"{name}_{corner} = {number:.4g}")
        faults += [f"{corner}: {fault}" for fault in oscdeck.junction_faults(junctions)]
    for fault in faults:
        print(fault, file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
