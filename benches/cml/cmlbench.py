import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import corner as corners  # noqa: E402
import netlists  # noqa: E402
from herqua import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")

# The project's reference with its pump input and bias wire, so that every tail runs at the PTAT current the
# IP gives it.
VBN_LEG = """
xiref vbn ibcp 0 vcc vdd 0 iref
xpump_in ibcp ibcp vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
cw_vbn vbn 0 30f
cw_ibcp ibcp 0 5f
* The operating point with the reference converges only with a shunt on every node.
.options rshunt=1e10
"""


def tank(amplitude, frequency):
    """Differential tank-like sine at vcc common mode through 5 ohm a side."""
    return ("* TANK AND SOURCE\n"
            f"Vtankp sp 0 sin({{vcc}} {amplitude} {frequency})\n"
            f"Vtankn sn 0 sin({{vcc}} {-amplitude} {frequency})\n"
            "Rtankp sp ip 5\nRtankn sn in 5\n")


def header(corner):
    return corners.header(corner)


def include(*cells):
    return "".join(f".include {ROOT / 'cells' / (cell + '.sp')}\n" for cell in cells + ("iref",))


def supplies():
    return "Vvcc vcc 0 {vcc}\nVvdd vdd 0 {vdd}\n"


def preamble(corner, *cells, library=None):
    """Corner, cells, supplies and vbn leg that open every deck, with an optional library after the cells."""
    pieces = [header(corner), include(*cells)]
    if library:
        pieces.append(f".include {library}")
    return "\n".join(pieces + [supplies(), VBN_LEG])


def run(deck, outputs):
    """Run one deck and return {name: table} for every wrdata file named in outputs (name -> columns)."""
    with tempfile.TemporaryDirectory(prefix="herqua_cml_") as folder:
        path = Path(folder) / "deck.sp"
        path.write_text(deck.replace("@DIR@", folder))
        _, log = netlists.ngspice(path, folder)
        tables = {}
        for name, columns in outputs.items():
            try:
                tables[name] = measure.read_table(Path(folder) / name, columns)
            except ValueError as error:
                sys.stderr.write(log[-3000:])
                raise SystemExit(f"ngspice gave no usable {name}: {error}")
        return tables, log


def value(log, name):
    """A scalar printed by ngspice as `name = value`."""
    for line in log.splitlines():
        fields = line.split("=")
        if len(fields) >= 2 and fields[0].strip().lower() == name.lower():
            return float(fields[1].split()[0])
    raise SystemExit(f"ngspice printed no {name}")


def edge_times(t, v, low, high):
    """20-80% rise and fall times of v, averaged over every full edge."""
    span = high - low
    lower, upper = low + 0.2 * span, low + 0.8 * span
    rise_start = measure.crossings(t, v, lower, "rise")
    rise_end = measure.crossings(t, v, upper, "rise")
    fall_start = measure.crossings(t, v, upper, "fall")
    fall_end = measure.crossings(t, v, lower, "fall")
    rises = [end - start for start in rise_start for end in rise_end[rise_end > start][:1]]
    falls = [end - start for start in fall_start for end in fall_end[fall_end > start][:1]]
    if not rises or not falls:
        raise ValueError("no full edge")
    return float(sum(rises) / len(rises)), float(sum(falls) / len(falls))
