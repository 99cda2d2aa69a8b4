#!/usr/bin/env python3
import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
BANK_LAYOUT = ROOT / "build" / "layout" / "bank.gds"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
STANDARD_CELL_LEF = PDK_ROOT / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lef" / "sg13g2_stdcell.lef"
HBT_UNIT_UM2 = {"npn13g2": 6.70 * 7.11, "npn13g2l": 7.80 * 7.20, "npn13g2v": 7.74 * 7.20}  # cells in sg13g2_pr.gds
MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
# The kit's rhigh generator draws rppd's outline: Rhi_c and Rhi_d equal Rppd_b and Sal_e.
RESISTOR_MODELS = {"rppd", "rhigh"}


class AreaError(Exception):
    pass


# STANDARD CELLS
def standard_cell_areas(lef=STANDARD_CELL_LEF):
    """Each standard cell's outline from the kit's LEF, in um2."""
    try:
        text = lef.read_text(errors="replace")
    except OSError as error:
        raise AreaError(f"no standard cell LEF ({error})") from None
    areas = {}
    for name, body in re.findall(r"^MACRO (\S+)$(.*?)^END \1$", text, re.M | re.S):
        size = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", body, re.M)
        if not size:
            raise AreaError(f"{lef} gives no size for {name}")
        areas[name.lower()] = float(size.group(1)) * float(size.group(2))
    if not areas:
        raise AreaError(f"{lef} holds no cell")
    return areas


# DEVICE FOOTPRINTS
# Each footprint is the bounding box that the kit's generators draw, guard ring included, as measured on the bank.
# A standard cell's footprint is its LEF outline, and it takes the bank's ratio of drawn to device area like any
# device, for the wiring around it.
def footprint(model, values, standard_cells):
    if model in standard_cells:
        return standard_cells[model]
    if model in HBT_UNIT_UM2:
        return HBT_UNIT_UM2[model] * values.get("nx", 1.0)
    if model not in MOS_MODELS | RESISTOR_MODELS | {"cap_cmim"}:
        raise AreaError(f"no footprint for the model {model}")
    if "w" not in values or "l" not in values:
        raise AreaError(f"{model} without w and l")
    width, length = values["w"], values["l"]
    if model == "cap_cmim":
        return (width + 1.2) * (length + 1.2)
    if model in RESISTOR_MODELS:
        return (width + 1.5) * (length + 2.3)
    fingers = max(1, int(values.get("ng", 1)))
    return (fingers * (length + 0.38) + 1.3) * (width / fingers + 2.0)


def number(text):
    """A parameter's value in the unit the cells write it in (um for sizes)."""
    match = re.match(r"[-+\d.eE]+", text)
    if not match:
        raise AreaError(f"no number in {text!r}")
    return float(match[0])


def device_area(cell, standard_cells, cells=ROOT / "cells"):
    try:
        text = (cells / f"{cell}.sp").read_text().replace("\n+", " ")
    except OSError as error:
        raise AreaError(f"no netlist of {cell} ({error})") from None
    total = 0.0
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = {key.lower(): number(value) for key, value in (word.split("=", 1) for word in words if "=" in word)}
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        try:
            total += footprint(model, values, standard_cells) * values.get("m", 1.0)
        except AreaError as error:
            raise AreaError(f"{words[0]} in {cell}: {error}") from None
    return total


def placements(cells=ROOT / "cells"):
    try:
        text = (cells / "pll.sp").read_text().replace("\n+", " ")
    except OSError as error:
        raise AreaError(f"no netlist of the macro ({error})") from None
    counts = {}
    for line in text.split("\n"):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


# DRAWN BANK
def drawn_area(layout):
    """Bounding box of the layout's top cell, in um2."""
    if not layout.is_file():
        raise AreaError(f"no bank layout at {layout}; make layout draws it")
    drawn = db.Layout()
    drawn.read(str(layout))
    tops = drawn.top_cells()
    if len(tops) != 1:
        raise AreaError(f"{layout} has {len(tops)} top cells, one expected")
    box = tops[0].dbbox()
    if box.empty() or box.area() <= 0:
        raise AreaError(f"{layout} draws nothing")
    return box.area()


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--bank", type=Path, default=BANK_LAYOUT, help="the bank's drawn layout")
    parser.add_argument("--lef", type=Path, default=STANDARD_CELL_LEF, help="the kit's standard cell LEF")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells", help="the folder of the cells' netlists")
    options = parser.parse_args(arguments)

    try:
        standard_cells = standard_cell_areas(options.lef)
        bank = drawn_area(options.bank)
        factor = bank / device_area("bank", standard_cells, options.cells)
        print(f"bank drawn in {options.bank}: {bank:.0f} um2")
        print(f"drawn over device area on the bank: {factor:.2f}")
        total = 0.0
        for cell, count in sorted(placements(options.cells).items()):
            if cell in ("bank", "coil"):
                continue
            area = device_area(cell, standard_cells, options.cells) * factor
            total += area * count
            print(f"{cell:10s} x{count}  {area:9.0f} um2 each")
    except AreaError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"estimated, every placed cell but the banks and coils: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
