import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import netlists  # noqa: E402

STDCELL = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


def header(corner):
    """Model lines of a corner, where "slow@-40" moves the corner to another temperature."""
    name, _, temp = corner.partition("@")
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "corner.py"), name],
                            capture_output=True, text=True, check=True)
    if not temp:
        return result.stdout
    text, count = re.subn(r"^\.temp .*$", f".temp {float(temp):g}", result.stdout, flags=re.M)
    if count != 1:
        raise RuntimeError(f"corner {name} has no single .temp line")
    return text


def label(corner):
    """Corner name as it goes into a figure or folder name (slow@-40 gives slow_m40)."""
    return corner.replace("@", "_").replace("-", "m")


def supplies(text):
    values = dict(re.findall(r"^\.param\s+(vdd|vcc)\s*=\s*([\d.eE+-]+)", text, re.M))
    return float(values["vdd"]), float(values["vcc"])


def cells(*names):
    return "".join(f".include {ROOT / 'cells' / (name + '.sp')}\n" for name in names)


def tail_load(count):
    """Tails of 4.5 mA each on vbn and one 100 uA probe tail read through vprobe, collectors at 1.5 V."""
    tails = "".join(f"xtail{k} tailc vbn tail{k} 0 npn13G2 Nx=10\nrtail{k} tail{k} 0 32\n" for k in range(count))
    return f"""vtailc tailc 0 1.5
{tails}xprobe probec vbn probee 0 npn13G2 Nx=1
xprobere probee 0 0 rppd w=2u l=15.4u b=0
vprobe tailc probec 0
"""


def run(deck, name, folder=None):
    """Run one deck in its own folder and return the log and the folder, raising on a failed simulation."""
    folder = Path(folder or Path(os.environ.get("SIGNOFF_DIR") or "/tmp/herqua/pump") / name)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    code, log = netlists.ngspice(path.name, folder, timeout=3000)
    (folder / f"{name}.log").write_text(log)
    if code != 0 or re.search(r"simulation\(s\) aborted|doAnalyses: |Error: .*(singular|timestep)", log):
        raise RuntimeError(f"ngspice failed on {path}, see {folder / (name + '.log')}")
    return log, folder


def read_columns(path):
    rows = [[float(x) for x in line.split()] for line in Path(path).read_text().splitlines() if line.strip()]
    if len(rows) < 10:
        raise RuntimeError(f"{path} holds too few points")
    return rows


HELD_SHARE = 0.1   # a trace's own last value counts as final only if it held there over this share of the run


def settle_time(rows, column, start, tolerance, final=None):
    """Time after start at which the column last leaves final +- tolerance."""
    end = rows[-1][0]
    held = 1e-12
    if final is None:
        # The last sample always lies within its own band, so a trace still moving must show a held stretch.
        final = rows[-1][column]
        held = HELD_SHARE * (end - start)
    last = start
    for row in rows:
        if row[0] >= start and abs(row[column] - final) > tolerance:
            last = row[0]
    if last >= end - held:
        raise RuntimeError("never settled")
    return last - start, final
