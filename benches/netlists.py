"""Deck pieces shared by the command benches: the corner header, the cells and the top level."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
DRAWN = ["bank"]  # cells with a layout; their schematics are sized for the drawn wiring
SPICEINIT = ROOT / "benches" / "spiceinit"

# Every bench imports this module, so a bench run from a plain shell loads the kit's OSDI models too.
os.environ.setdefault("SPICE_USERINIT_DIR", str(SPICEINIT))


HAND_RUNS = Path("/tmp/herqua")


def check_runs():
    """Keep a short check's run folders inside the project, so that a clean copy and a copy with a planted bug,
    run side by side, never share one."""
    os.environ.setdefault("HERQUA_RUN", str(ROOT / "build" / "checks"))


def run_folder(name):
    """SIGNOFF_DIR under the sign-off tool, else name/corner below HERQUA_RUN, or below /tmp/herqua when that is
    not set either."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"])
    else:
        base = Path(os.environ.get("HERQUA_RUN") or HAND_RUNS)
        folder = base / name / (os.environ.get("SIGNOFF_CORNER") or "tt")
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def ngspice(deck, folder, timeout=None):
    """Run one deck in batch mode from folder with the project's spiceinit, and return its exit code and log."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(ROOT / "benches" / "spiceinit"))
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, env=environment,
                            capture_output=True, text=True, timeout=timeout)
    return result.returncode, result.stdout + result.stderr


def header_file(folder):
    if os.environ.get("SIGNOFF_HEADER"):
        return Path(os.environ["SIGNOFF_HEADER"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    text = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), corner], check=True,
                          capture_output=True, text=True).stdout
    path = folder / "header.spice"
    path.write_text(text)
    return path


def cells_file(folder, behavioural=()):
    """The sign-off netlist, or every cell file with the named cells swapped for their bring-up models and each
    drawn cell taken from its extraction, as sign-off simulates it."""
    if os.environ.get("SIGNOFF_NETLIST"):
        if behavioural:
            raise SystemExit("behavioural cells are for bring-up runs outside sign-off")
        return Path(os.environ["SIGNOFF_NETLIST"])
    texts = []
    for path in sorted((ROOT / "cells").glob("*.sp")):
        if path.stem == "pll":
            continue
        source = ROOT / "benches" / "behavioural" / path.name if path.stem in behavioural else path
        if path.stem in DRAWN and path.stem not in behavioural:
            source = ROOT / "build" / "extracted" / f"{path.stem}.spice"
            if not source.exists():
                raise SystemExit(f"{source} is missing: `make extracted` writes it from the layout")
        texts.append(source.read_text())
    for name in behavioural:
        if not (ROOT / "cells" / f"{name}.sp").exists():
            texts.append((ROOT / "benches" / "behavioural" / f"{name}.sp").read_text())
    path = folder / "cells.spice"
    path.write_text("\n".join(texts))
    return path


def top_level(ports):
    """The body of cells/pll.sp, flattened into the deck with its ports renamed to the deck's nets."""
    text = (ROOT / "cells" / "pll.sp").read_text()
    body = re.search(r"(?ims)^\.subckt pll\b(.*?)^\.ends", text)[1]
    lines = body.replace("\n+", " ").split("\n")
    names = lines[0].split()
    if sorted(names) != sorted(ports):
        raise SystemExit(f"cells/pll.sp has ports {names}, the bench expects {sorted(ports)}")
    out = []
    for line in lines[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            out.append(line)
            continue
        out.append(" ".join(ports.get(word, word) if index and not "=" in word else word for index, word in enumerate(words)))
    return "\n".join(out)


def supplies():
    """(vdd, vcc) of the corner being run."""
    if os.environ.get("SIGNOFF_VDD") and os.environ.get("SIGNOFF_VCC"):
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VCC"])
    sys.path.insert(0, str(ROOT / "benches"))
    import corner
    entry = corner.corner(os.environ.get("SIGNOFF_CORNER", "tt"))
    return float(entry["vdd"]), float(entry["params"]["vcc"])


HBT_INSTANCE = re.compile(r"(?im)^(x[^\n$]*?\bnpn13g2[lv]?\b)")


def without_self_heating(text):
    """The netlist with selft=0 on every npn13G2, npn13G2l and npn13G2v, for an operating point that Newton can
    reach."""
    return HBT_INSTANCE.sub(r"\1 selft=0", text)


CELLS = ["coil", "qvco", "bank", "banksupply", "divbuf", "outbuf", "cmldiv", "cmldiv_ls", "tspc_div4",
         "tspc_div2", "pfd", "cp", "opamp", "rbamp", "lpf", "iref", "qsign", "lsup"]


def instances():
    """Instance name of the top level to the cell it places."""
    text = (ROOT / "cells" / "pll.sp").read_text()
    body = re.search(r"(?ims)^\.subckt pll\b(.*?)^\.ends", text)[1].replace("\n+", " ")
    found = {}
    for line in body.split("\n"):
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = [word for word in words if "=" not in word][-1]
    return found


def with_bringup(netlist, names):
    """The netlist text with the named cells' definitions swapped for their bring-up models."""
    for name in names:
        pattern = rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*\n?"
        netlist = re.sub(pattern, "", netlist)
        netlist += "\n" + (ROOT / "benches" / "behavioural" / f"{name}.sp").read_text()
    return netlist


def net_cells():
    """Top-level net to the cells whose instances touch it."""
    text = (ROOT / "cells" / "pll.sp").read_text()
    body = re.search(r"(?ims)^\.subckt pll\b(.*?)^\.ends", text)[1].replace("\n+", " ")
    found = {}
    for line in body.split("\n"):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            for node in words[1:-1]:
                found.setdefault(node.lower(), []).append(words[-1])
    return found


def logical_lines(path):
    """Lines of a netlist file in lower case, with comments and blank lines dropped, continuations joined and no
    spaces around "="."""
    lines = []
    for raw in Path(path).read_text().splitlines():
        text = re.split(r"\s[;$]", raw, maxsplit=1)[0].strip().lower()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    return [re.sub(r"\s*=\s*", "=", line) for line in lines]


def subckt_bodies(netlist):
    """Subcircuits of a netlist file as name to (ports, element lines), lower case, continuations joined."""
    bodies, current = {}, None
    for line in logical_lines(netlist):
        words = [word for word in line.split() if "=" not in word]
        if words[0] == ".subckt":
            ports = words[2:words.index("params:")] if "params:" in words else words[2:]
            current = bodies[words[1]] = (ports, [])
        elif words[0] == ".ends":
            current = None
        elif current is not None and not words[0].startswith("."):
            current[1].append(words)
    return bodies


def resistor_only_nets(netlist, placed=None):
    """Inner nets, as `instance.net`, of the cells placed in a deck (instance to cell, the top level of cells/pll.sp
    when not given) that touch nothing but rppd terminals, read from the netlist file that the deck includes.
    KLU can't take an .ic there, because such a net has no element of its own in the matrix."""
    bodies = subckt_bodies(netlist)
    kinds = {}

    def touches(cell):
        """Net of a cell to the kinds of terminal it touches, down through the cells it places."""
        if cell not in kinds:
            found = kinds[cell] = {}
            for words in bodies[cell][1]:
                if words[0].startswith("x"):
                    model = words[-1]
                    if model in bodies and model != cell:
                        inside = touches(model)
                        for port, node in zip(bodies[model][0], words[1:-1]):
                            found.setdefault(node, set()).update(inside.get(port, set()))
                        continue
                    nodes, kind = words[1:-1], model
                else:
                    nodes, kind = words[1:], words[0][0]
                for node in nodes:
                    found.setdefault(node, set()).add(kind)
        return kinds[cell]

    found = []
    for instance, cell in sorted((placed if placed is not None else instances()).items()):
        if cell.lower() not in bodies:
            continue
        ports = set(bodies[cell.lower()][0])
        found += [f"{instance.lower()}.{node}" for node, terminals in sorted(touches(cell.lower()).items())
                  if terminals == {"rppd"} and node not in ports and node != "0"]
    return found


def cpu_minutes():
    """CPU time of this bench and of every simulation it has waited for, in minutes."""
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60


# PRIORITY
# The whole loop's closed run at tt is the longest run of a sign-off and sets CI's wall time, so every other bench
# and run gives way to it.
YIELDING = 10


def yield_to_closed_loop():
    """Lower this process's priority, and with it that of every simulation it starts, by YIELDING."""
    os.nice(YIELDING)

