#!/usr/bin/env python3
"""Print the model and parameter lines of one corner, for design runs outside signoff."""

import os
import sys
import tomllib
from pathlib import Path

LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "herqua.limits.toml"

# CROSSINGS OF THE SPECIFICATION'S RANGES
# These are run once by hand, outside sign-off, so they stay out of the limits file. The passives
# crossings keep the temperature and supplies of the sign-off corner whose transistors they take.
CROSSINGS = [
    {"name": "slow_cold", "process": "ss", "vdd": 1.14, "temp": -40,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vcc": 2.375}},
    {"name": "fast_hot_low", "process": "ff", "vdd": 1.14, "temp": 125,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vcc": 2.375}},
    {"name": "fast_hot_high", "process": "ff", "vdd": 1.26, "temp": 125,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vcc": 2.625}},
    {"name": "slow_bcs", "process": "ss", "vdd": 1.14, "temp": 125,
     "res": "bcs", "cap": "bcs", "hbt": "wcs", "params": {"vcc": 2.375}},
    {"name": "fast_wcs", "process": "ff", "vdd": 1.26, "temp": -40,
     "res": "wcs", "cap": "wcs", "hbt": "bcs", "params": {"vcc": 2.625}},
]


def corner(name):
    for entry in tomllib.loads(LIMITS.read_text())["corner"] + CROSSINGS:
        if entry["name"] == name:
            return entry
    raise SystemExit(f"no corner or crossing {name}")


def header(name, mismatch=False):
    entry = corner(name)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/ngspice/models")
    end = "_mismatch" if mismatch else ""
    process = entry["process"]
    sections = {
        "MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}",
        "RES": f"res_{entry.get('res', 'typ')}{end}", "CAP": f"cap_{entry.get('cap', 'typ')}{end}",
        "HBT": f"hbt_{entry.get('hbt', 'typ')}{end}", "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}",
    }
    lines = [f".lib {models}/corner{file}.lib {section}" for file, section in sections.items()]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {key}={value}" for key, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(header(sys.argv[1] if len(sys.argv) > 1 else "tt", "--mismatch" in sys.argv))
