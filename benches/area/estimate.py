#!/usr/bin/env python3
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BANK_DRAWN_UM2 = 34137  # bank.area_um2 of signoff/bank.toml
HBT_UNIT_UM2 = {"npn13g2": 6.70 * 7.11, "npn13g2l": 7.80 * 7.20, "npn13g2v": 7.74 * 7.20}  # cells in sg13g2_pr.gds


# DEVICE FOOTPRINTS
# Each footprint is the bounding box that the kit's generators draw, guard ring included, as measured on the bank.
def footprint(model, values):
    width, length = values.get("w", 0.0), values.get("l", 0.0)
    if model == "cap_cmim":
        return (width + 1.2) * (length + 1.2)
    if model == "rppd":
        return (width + 1.5) * (length + 2.3)
    if model.startswith("sg13_"):
        fingers = max(1, int(values.get("ng", 1)))
        return (fingers * (length + 0.38) + 1.3) * (width / fingers + 2.0)
    if model in HBT_UNIT_UM2:
        return HBT_UNIT_UM2[model] * values.get("nx", 1.0)
    return 0.0


def number(text):
    """A parameter's value in the unit the cells write it in (um for sizes)."""
    return float(re.match(r"[-+\d.eE]+", text)[0])


def device_area(cell):
    text = (ROOT / "cells" / f"{cell}.sp").read_text().replace("\n+", " ")
    total = 0.0
    for line in text.split("\n"):
        words = line.split("$")[0].split()
        if not words or not words[0].lower().startswith("x"):
            continue
        values = {key.lower(): number(value) for key, value in (word.split("=") for word in words if "=" in word)}
        model = [word for word in words[1:] if "=" not in word][-1].lower()
        total += footprint(model, values)
    return total


def placements():
    text = (ROOT / "cells" / "pll.sp").read_text().replace("\n+", " ")
    counts = {}
    for line in text.split("\n"):
        words = [word for word in line.split("$")[0].split() if "=" not in word]
        if words and words[0].lower().startswith("x"):
            counts[words[-1]] = counts.get(words[-1], 0) + 1
    return counts


def main():
    factor = BANK_DRAWN_UM2 / device_area("bank")
    print(f"drawn over device area on the bank: {factor:.2f}")
    total = 0.0
    for cell, count in sorted(placements().items()):
        if cell in ("bank", "coil"):
            continue
        area = device_area(cell) * factor
        total += area * count
        print(f"{cell:10s} x{count}  {area:9.0f} um2 each")
    print(f"estimated, every placed cell but the banks and coils: {total:.0f} um2")
    return 0


if __name__ == "__main__":
    sys.exit(main())
