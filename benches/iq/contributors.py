#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import iq  # noqa: E402
import netlists  # noqa: E402
import oscdeck  # noqa: E402
from oscdeck import BenchError  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
WORK = Path("/tmp/herqua/iq_contributors")
DOCUMENT = ROOT / "doc" / "iq_contributors.md"
COLUMNS = [(band, edge) for band in iq.BANDS for edge in iq.EDGES]

# MISMATCH GROUPS
# Instance names are those of the schematic cells. A bank from layout is one group whatever Magic calls its devices.
GROUPS = [
    ("core pairs", "qvco", r"xq(1|2|11|12)[a-z]*", "xq1, xq2, xq11, xq12"),
    ("tails", "qvco", r"xq(3|13|6|16)[a-z]*|xr\d+", "xq3, xq13, xq6, xq16 and their emitter resistors xr"),
    ("coupling pairs", "qvco", r"xq(4|5|14|15)[a-z]*", "xq4, xq5, xq14, xq15"),
    ("banks", "bank", r".*", "every device"),
    ("divbufs", "divbuf", r".*", "every device"),
    ("outbufs", "outbuf", r".*", "every device"),
]
OTHER = "other devices"
OTHER_ROW = ("qvco, iref, banksupply, qsign, cmldiv, top level",
             "the qvco's enable, tail base and boost switches, the references, the banks' supply, the quadrature "
             "sign, the divider and the bench's pump input device")
NAMES = [name for name, _, _, _ in GROUPS] + [OTHER]

# DRAWN PARAMETERS
# Element inside each kit device that carries its draws, as ngspice names it in the flat circuit.
DRAWS = {
    "npn13g2": ("q", "qnpn13g2", ["area"]),
    "npn13g2l": ("q", "qnpn13g2l", ["area"]),
    "npn13g2v": ("q", "qnpn13g2v", ["area"]),
    "cap_cmim": ("c", "c1", ["scale"]),
    "rppd": ("n", "nr1", ["nsmm_rsh", "nsmm_w", "nsmm_l"]),
    "sg13_hv_nmos": ("n", "nsg13_hv_nmos", ["w", "l", "delvto", "factuo"]),
    "sg13_hv_pmos": ("n", "nsg13_hv_pmos", ["w", "l", "delvto", "factuo"]),
    "sg13_lv_nmos": ("n", "nsg13_lv_nmos", ["w", "l", "delvto", "factuo"]),
    "sg13_lv_pmos": ("n", "nsg13_lv_pmos", ["w", "l", "delvto", "factuo"]),
}

SWITCH = "(mm_ok != 1 ? 0 : 1)"


# KIT MODELS THAT KEEP THEIR DRAWS
# With the kit's own switch, ngspice skips the draw of an instance that has mm_ok=0, and every later instance
# takes the draw meant for the one before it. With mm_ok=0 on xq1a alone, 412 of the 417 kit devices of tt sample 3
# took other draws. Each agauss and gauss call is therefore rewritten to draw at unit sigma, and mm_ok only weights
# the draw against the nominal value. Both weights are exactly 0 or 1, so a device with mismatch on keeps its value
# to the last bit.

def keep_draws(text):
    pieces = []
    position = 0
    for match in re.finditer(r"\b(a?gauss)\s*\(", text):
        if match.start() < position:
            continue
        arguments, end = call_arguments(text, match.end())
        if len(arguments) != 3 or arguments[2] != SWITCH:
            raise BenchError(f"{match.group(1)} call without the mm_ok switch: {text[match.start():end + 1]}")
        nominal, spread = arguments[:2]
        pieces += [text[position:match.start()],
                   f"({match.group(1)}({nominal}, {spread}, 1)*{SWITCH} + ({nominal})*(1-{SWITCH}))"]
        position = end + 1
    return "".join(pieces) + text[position:]


def call_arguments(text, start):
    arguments = []
    depth = 0
    begin = start
    for index in range(start, len(text)):
        character = text[index]
        if character == "(":
            depth += 1
        elif character == ")" and depth:
            depth -= 1
        elif character == ")":
            arguments.append(text[begin:index].strip())
            return arguments, index
        elif character == "," and not depth:
            arguments.append(text[begin:index].strip())
            begin = index + 1
    raise BenchError(f"unclosed call at {text[start - 8:start + 40]!r}")


def kit_models(header, folder):
    libraries = re.findall(r"(?im)^\.lib\s+(\S+)\s+(\S+)", header)
    folders = {Path(path).parent for path, _ in libraries}
    if not any(section.endswith("_mismatch") for _, section in libraries):
        raise BenchError("the run's header loads no mismatch models")
    if len(folders) != 1:
        raise BenchError(f"the header loads models from {len(folders)} folders")
    source = folders.pop()
    copy = folder / "models"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(source, copy)
    kit = set()
    for path in sorted(copy.glob("*_mod_mismatch.lib")):
        text = path.read_text(errors="surrogateescape")
        path.write_text(keep_draws(text), errors="surrogateescape")
        for name, body in re.findall(r"(?ims)^\.subckt\s+(\S+)(.*?)^\.ends", text):
            if "mm_ok" in body.lower():
                kit.add(name.lower())
    return header.replace(str(source), str(copy)), kit


# NETLIST GROUPS

def group_of(cell, name):
    for group, group_cell, pattern, _ in GROUPS:
        if cell == group_cell and re.fullmatch(pattern, name):
            return group
    return OTHER


def code(line):
    return re.split(r"\s[;$]", line, maxsplit=1)[0]


# Each statement comes as its cell, its words in lower case, and the physical lines it spans, comment lines
# between its continuation lines included.
def statements(text):
    lines = text.splitlines()
    spans = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and spans:
            spans[-1].append(index)
        elif stripped and not stripped.startswith("*"):
            spans.append([index])
    cell = None
    for span in spans:
        words = " ".join(code(lines[index]).strip().lstrip("+") for index in span
                         if not lines[index].strip().startswith("*"))
        words = re.sub(r"\s*=\s*", "=", words.lower()).split()
        if words[0] == ".subckt":
            cell = words[1]
        yield cell, words, span
        if words[0] == ".ends":
            cell = None


def devices(text, kit):
    found = []
    placed = []
    for cell, words, span in statements(text):
        if not words[0].startswith("x"):
            continue
        model = [word for word in words[1:] if "=" not in word and word != "params:"][-1]
        if model in kit:
            found.append((cell, words[0], span))
        elif cell is not None:
            placed.append((cell, model))
    holding = {cell for cell, _, _ in found}
    for parent, model in placed:
        if model in holding:
            raise BenchError(f"{parent} places {model}, which holds kit devices; the groups need flat cells")
    return found


def switch_off(text, kit, on):
    lines = text.splitlines()
    for cell, name, span in devices(text, kit):
        if group_of(cell, name) in on:
            continue
        given = [index for index in span if re.search(r"(?i)\bmm_ok\s*=", code(lines[index]))]
        index = given[0] if given else span[-1]
        body = code(lines[index])
        if given:
            edited = re.sub(r"(?i)\bmm_ok\s*=\s*\S+", "mm_ok=0", body)
        else:
            edited = body.rstrip() + " mm_ok=0"
        lines[index] = edited + lines[index][len(body):]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")


# A bank extracted by Magic is flat and carries plain C parasitics, which the schematic bank has none of.
def bank_source(text):
    words = [words for cell, words, _ in statements(text) if cell == "bank"]
    if not words:
        raise BenchError("the netlist has no bank")
    return "extracted" if any(line[0].startswith("c") for line in words) else "schematic"


# SAMPLE RUN

def read_run(folder):
    header = (folder / "header.spice").read_text()
    netlist = folder / "cells.spice"
    identity = re.search(r"(?m)^\*\s*(\S+) sample (\d+)", header)
    seed = re.search(r"(?im)^\.option\s+seed\s*=\s*(\d+)", header)
    if not identity or not seed or not netlist.exists():
        raise BenchError(f"{folder} is not a kept mismatch sample of signoff sim (header.spice, cells.spice)")
    log = folder / "command.log"
    if not log.exists():
        raise BenchError(f"{folder} has no command.log with the sample's figures")
    figures = dict(re.findall(r"(?m)^(iq_error_(?:rise|fall)_deg_b\d+) = (\S+)$", log.read_text()))
    if len(figures) != len(COLUMNS):
        raise BenchError(f"{log} holds {len(figures)} band and edge figures, not {len(COLUMNS)}")
    return {"corner": identity.group(1), "sample": int(identity.group(2)), "seed": seed.group(1),
            "header": header, "netlist": netlist.read_text(), "figures": figures}


def use_run(folder, header, netlist, run):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header)
    (folder / "cells.spice").write_text(netlist)
    os.environ.update(SIGNOFF_HEADER=str(folder / "header.spice"), SIGNOFF_NETLIST=str(folder / "cells.spice"),
                      SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=run["corner"], SIGNOFF_SEED=run["seed"])
    return oscdeck.Setup("iq")


# The bench places the pump's input device on the top level of its own deck, outside the netlist, so its switch
# goes in through oscdeck's instance parameters.
PUMP_INPUT = oscdeck.PARAMETERS["sg13_lv_pmos"]


def pump_input(on):
    oscdeck.PARAMETERS["sg13_lv_pmos"] = PUMP_INPUT if OTHER in on else PUMP_INPUT + " mm_ok=0"


def flat_devices(setup, kit):
    found = []
    for top, _, model in oscdeck.top_instances(iq.BANDS[0]):
        if model in kit:
            found.append((top, OTHER, model))
        elif model in setup.subckts:
            found += [(f"{top}.{name}", group_of(model, name), inner)
                      for name, _, inner in setup.subckts[model]["instances"] if inner in kit]
    return found


def drawn(setup, kit, name):
    vectors = []
    for path, _, model in flat_devices(setup, kit):
        if model not in DRAWS:
            raise BenchError(f"{path}: no drawn parameters known for {model}")
        kind, element, parameters = DRAWS[model]
        vectors += [f"@{kind}.{path}.{element}[{parameter}]" for parameter in parameters]
    deck = oscdeck.oscillator_deck(setup, iq.BANDS[0], iq.V_MID, iq.TSTOP, "unused.txt", iq.VECTORS)
    # Quit before batch mode looks for an analysis, which this deck has none of.
    deck = deck[:deck.index(".control")] + ".control\n" + "".join(f"print {vector}\n" for vector in vectors)
    deck += "quit\n.endc\n.end\n"
    log = oscdeck.run_decks(setup.folder, [(name, deck)], 1)[name]
    values = dict(re.findall(r"(?m)^(@\S+) = (\S+)$", log))
    missing = [vector for vector in vectors if vector not in values]
    if missing:
        raise BenchError(f"{name}: ngspice printed no value for {missing[0]} and {len(missing) - 1} more")
    return values


def band_errors(setup, jobs):
    decks = [(f"band{band:02d}", iq.pinned_deck(setup, band, f"band{band:02d}")) for band in iq.BANDS]
    oscdeck.run_decks(setup.folder, decks, jobs)
    bands = {band: iq.analyse_band(setup.folder, band) for band in iq.BANDS}
    try:
        figures = iq.judged_figures(bands)
    except BenchError as error:
        raise BenchError(f"{setup.folder.name}: {error}") from None
    return {(band, edge): figures[f"iq_error_{edge}_deg_b{band}"] for band in iq.BANDS for edge in iq.EDGES}


# TABLE

def cases():
    yield "all", "all groups (the sample)", set(NAMES)
    for name in NAMES:
        yield name.replace(" ", "_"), name, {name}
    yield "none", "none (nominal)", set()


def degrees(value):
    return f"{round(value, 3) or 0.0:+.3f}"


def shifts(results, column):
    nominal = results["none"]["errors"][column]
    return {name: results[name.replace(" ", "_")]["errors"][column] - nominal for name in NAMES}


def table_rows(results):
    rows = []
    for slug, label, _ in cases():
        errors = results[slug]["errors"]
        rows.append([label.capitalize(), str(len(results[slug]["on"]))] + [degrees(errors[column]) for column in COLUMNS])
    summed = [results["none"]["errors"][column] + sum(shifts(results, column).values()) for column in COLUMNS]
    rows.append(["Nominal plus every group's shift, computed", ""] + [degrees(value) for value in summed])
    return rows


def ranking(results):
    column = max(COLUMNS, key=lambda column: abs(results["all"]["errors"][column]))
    ranked = sorted(shifts(results, column).items(), key=lambda item: -abs(item[1]))
    listed = [f"{name} ({degrees(shift)} deg)" for name, shift in ranked]
    band, edge = column
    edges = {"rise": "rising", "fall": "falling"}[edge]
    return (f"At band {band} on {edges} edges, where the sample's error is largest, the groups shift the error from "
            f"the nominal run "
            f"in this order: {', '.join(listed[:-1])} and {listed[-1]}.")


def markdown_table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "|".join("---" for _ in head) + "|"]
    return "\n".join(lines + ["| " + " | ".join(row) + " |" for row in rows])


def document(run, folder, commit, source, results):
    bank = ("the bank extracted from layout (flat, with its C parasitics)" if source == "extracted"
            else "the schematic bank")
    head = ["Mismatch on", "Devices"] + [f"Band {band} {edge} (deg)" for band, edge in COLUMNS]
    groups = [[name.capitalize(), cell, description] for name, cell, _, description in GROUPS]
    groups.append([OTHER.capitalize(), *OTHER_ROW])
    return f"""Generated by benches/iq/contributors.py from {run['corner']} sample {run['sample']} (seed {run['seed']}) of \
the iq bench, kept in {folder}, rerun on commit {commit} with {bank}.

# I/Q error by mismatch group

The I/Q error at the buffer outputs comes from differences between the I and Q halves of the oscillator. Each half \
has its own bank, its own core pair, tail and coupling pair in the qvco, and its own divider and output buffers. To see which \
of them set the error of one mismatch sample, we rerun the sample's three bands with the kit's mismatch on in one \
group of devices and every other device at its nominal value. Each device keeps the draw it had in the sample.

## Results

The errors are the iq bench's iq_error_rise_deg and iq_error_fall_deg figures for each band, in degrees. The device count covers both halves.

{markdown_table(head, table_rows(results))}

The last row is the nominal run plus the sum of every group's shift from it. Where it falls near the sample's \
row, the groups act independently and their shifts rank them.

{ranking(results)}

## Groups

{markdown_table(["Group", "Cells", "Instances"], groups)}

## Method

- The kit switches mismatch per instance with mm_ok=0, but ngspice then skips that instance's random draw, and \
every later instance takes the draw meant for the one before it. The runs therefore use a copy of the kit's \
mismatch models in which every agauss and gauss call draws, and mm_ok only chooses between the draw and the \
nominal value.
- Before its transient runs, each run prints every drawn parameter of every kit device. The script stops unless \
each device with mismatch on matches the sample and each device with mismatch off matches the nominal run.
- The first row must reproduce the figures that the sample printed, or the script stops.
- The nominal run has mm_ok=0 on every device of the mismatch models. The kit draws the rppd's local variation as \
gauss(1, 1, ...), which is centred on one sigma rather than zero, so every rppd of the nominal run still sits one \
local sigma from the plain typical model.
"""


# CHECKS

def check_draws(sample, results):
    if results["all"]["draws"] != sample:
        changed = sum(results["all"]["draws"][vector] != value for vector, value in sample.items())
        raise BenchError(f"the models with kept draws change {changed} drawn parameters of the sample")
    nominal = results["none"]["draws"]
    unchanged = [vector for vector, value in nominal.items() if value == sample[vector]]
    if unchanged:
        raise BenchError(f"mm_ok=0 leaves {unchanged[0]} and {len(unchanged) - 1} more at the sample's draw")
    for slug, result in results.items():
        on = {f"{path}." for path in result["on"]}
        for vector, value in result["draws"].items():
            path = vector.split("[")[0].split(".", 1)[1]
            expected = sample if any(path.startswith(prefix) for prefix in on) else nominal
            if value != expected[vector]:
                raise BenchError(f"{slug}: {vector} is {value}, not {expected[vector]}")


def check_sample(run, errors):
    for band, edge in COLUMNS:
        figure = f"{errors[band, edge]:.4g}"
        printed = run["figures"][f"iq_error_{edge}_deg_b{band}"]
        if figure != printed:
            raise BenchError(f"band {band} on {edge} edges reruns at {figure} deg, the sample printed {printed} deg")


# MAIN

def worst_sample(folder):
    """The sample folder under a signoff iq run whose command log prints the largest phase_error_deg, or folder
    itself when it is one sample's."""
    samples = sorted(folder.glob("*_sample_*"))
    if not samples:
        return folder
    errors = {}
    for sample in samples:
        log = sample / "command.log"
        found = re.findall(r"(?m)^phase_error_deg = (\S+)$", log.read_text()) if log.exists() else []
        if not found:
            raise BenchError(f"{sample.name} printed no phase_error_deg, so the worst sample is unknown")
        errors[sample] = float(found[-1])
    return max(errors, key=errors.get)


def main():
    netlists.yield_to_closed_loop()

    parser = argparse.ArgumentParser()
    parser.add_argument("run", type=Path)
    parser.add_argument("--out", type=Path, default=DOCUMENT)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--jobs", type=int, default=3, choices=(1, 2, 3))
    arguments = parser.parse_args()

    try:
        folder = worst_sample(arguments.run.resolve())
        run = read_run(folder)
        work = arguments.work or WORK / f"{run['corner']}_sample_{run['sample']}"
        work.mkdir(parents=True, exist_ok=True)
        header, kit = kit_models(run["header"], work)
        source = bank_source(run["netlist"])
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                                capture_output=True, text=True).stdout.strip()

        pump_input(set(NAMES))
        sample = drawn(use_run(work / "sample", run["header"], run["netlist"], run), kit, "draws")

        results = {}
        for slug, _, on in cases():
            pump_input(on)
            setup = use_run(work / slug, header, switch_off(run["netlist"], kit, on), run)
            devices_on = [path for path, group, _ in flat_devices(setup, kit) if group in on]
            results[slug] = {"setup": setup, "on": devices_on, "draws": drawn(setup, kit, "draws")}
        check_draws(sample, results)

        for slug, label, on in cases():
            pump_input(on)
            results[slug]["errors"] = band_errors(results[slug]["setup"], arguments.jobs)
            print(label + ": " + ", ".join(f"b{band} {edge} {error:+.3f}"
                                           for (band, edge), error in results[slug]["errors"].items()))
            sys.stdout.flush()
            if slug == "all":
                check_sample(run, results[slug]["errors"])
    except (BenchError, ValueError) as error:
        print(error, file=sys.stderr)
        return 1

    arguments.out.write_text(document(run, folder, commit, source, results))
    print(f"wrote {arguments.out}")
    oscdeck.emit("cpu_min", netlists.cpu_minutes(), 3)
    return 0


if __name__ == "__main__":
    sys.exit(main())
