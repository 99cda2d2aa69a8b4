import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import corner  # noqa: E402
import netlists  # noqa: E402

RUN = Path(os.environ.get("HERQUA_RUN", "/tmp/herqua/cmos"))
STDCELL = Path(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
CORNERS = (os.environ["SIGNOFF_CORNER"],) if os.environ.get("SIGNOFF_CORNER") else ("tt", "slow", "fast")


def includes(*cells):
    lines = [f".include {STDCELL}"]
    lines += [f".include {ROOT / 'cells' / (cell + '.sp')}" for cell in cells]
    return "\n".join(lines) + "\n"


def vdd_of(name):
    for line in corner.header(name).splitlines():
        if line.startswith(".param vdd="):
            return float(line.split("=")[1])
    raise ValueError(f"no vdd in corner {name}")


def run(name, title, body, corner_name, columns):
    """Write and run one deck, return the wrdata table as a dict of arrays."""
    RUN.mkdir(parents=True, exist_ok=True)
    deck = RUN / f"{name}.sp"
    data = RUN / f"{name}.dat"
    data.unlink(missing_ok=True)
    text = f"{title}\n" + corner.header(corner_name) + body
    text += ".control\nrun\n"
    text += f"wrdata {data} " + " ".join(columns) + "\n.endc\n.end\n"
    deck.write_text(text)
    code, log = netlists.ngspice(deck, RUN)
    (RUN / f"{name}.log").write_text(log)
    if code != 0 or not data.exists():
        raise RuntimeError(f"ngspice failed on {deck}, see {name}.log")
    table = np.loadtxt(data)
    if table.ndim != 2 or table.shape[1] != 2 * len(columns) or np.isnan(table).any():
        raise RuntimeError(f"garbled data in {data}")
    out = {"t": table[:, 0]}
    for index, column in enumerate(columns):
        out[column] = table[:, 2 * index + 1]
    return out


def crossings(t, v, level, edge="rise"):
    above = v > level
    if edge == "rise":
        idx = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        idx = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1, v0, v1 = t[idx], t[idx + 1], v[idx], v[idx + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def high_intervals(t, v, level):
    """(start, end) of every complete high interval of v."""
    rises = crossings(t, v, level, "rise")
    falls = crossings(t, v, level, "fall")
    pairs = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pairs.append((start, later[0]))
    return np.array(pairs).reshape(-1, 2)


def emit(name, value):
    print(f"{name} = {value:.5g}")
