#!/usr/bin/env python3
import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

import netlists  # noqa: E402

ROOT = HERE.parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
DESIGN = "herqua_logic"
PLATFORM = "ihp-sg13g2"

# The flow's extraction rules are nominal, so the wiring capacitance takes 12% more at slow and 12% less at fast
# as the RC corners.
CAPACITANCE_SCALE = {"slow": 1.12, "fast": 0.88}


class FlowError(Exception):
    pass


def orfs(work, *targets, log=None):
    command = ["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               "NUM_CORES=1", *targets]
    # Yosys's abc can hang with a long TMPDIR.
    environment = {**os.environ, "TMPDIR": "/tmp"}
    if log is None:
        run = subprocess.run(command, cwd=work, env=environment, capture_output=True, text=True)
        if run.returncode:
            raise FlowError(f"make {' '.join(targets)} stopped with {run.returncode}: {run.stderr.strip()[-500:]}")
        return run.stdout
    with open(log, "w") as stream:
        run = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode:
        tail = "".join(log.read_text(errors="replace").splitlines(keepends=True)[-15:])
        raise FlowError(f"the flow stopped with {run.returncode}, see {log}\n{tail}")
    return None


def liberty_files(work):
    """The Liberty of each corner, as the flow's configuration gives it."""
    names = {corner: f"{corner.upper()}_LIB_FILES" for corner in CAPACITANCE_SCALE}
    printed = orfs(work, *(f"print-{name}" for name in names.values()))
    found = {}
    for corner, name in names.items():
        match = re.search(rf"^{name}: (.+)$", printed, re.M)
        files = match.group(1).split() if match else []
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"the flow gives no Liberty for the {corner} corner")
        found[corner] = files
    return found


def corner_timing(work, results, corner, libraries):
    """Time the final database with one corner loaded, and return the path of its report."""
    spef = results / "6_final.spef"
    if not spef.is_file():
        raise FlowError(f"the flow wrote no parasitics ({spef})")
    text, count = re.subn(r"^\*C_UNIT 1 PF$", f"*C_UNIT {CAPACITANCE_SCALE[corner]} PF", spef.read_text(), 1, re.M)
    if not count:
        raise FlowError(f"{spef} does not give its capacitance in pF")
    scaled = work / f"{corner}.spef"
    scaled.write_text(text)

    report = work / f"timing_{corner}.rpt"
    environment = {**os.environ, "FLOW_LIBERTY": " ".join(libraries), "FLOW_ODB": str((results / "6_final.odb").resolve()),
                   "FLOW_SPEF": str(scaled.resolve()), "FLOW_SDC": str(SDC)}
    with open(report, "w") as stream:
        run = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(HERE / "timing.tcl")],
                             cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT)
    if run.returncode or re.search(r"^\[ERROR", report.read_text(errors="replace"), re.M):
        raise FlowError(f"timing at {corner} stopped with {run.returncode}, see {report}")
    return report


# TIMING REPORT
SECTIONS = ("## unannotated drivers", "## setup check", "## worst paths")
LIMIT_TITLE = re.compile(r"(?:max|min) (slew|capacitance|fanout)")
LIMIT_ROW = re.compile(r"\S+(?:\s+-?\d+(?:\.\d+)?(?:e[-+]?\d+)?){3}\s+\((?:MET|VIOLATED)\)")
FOUND = re.compile(r"Found (\d+) (unannotated|partially unannotated) drivers\.")
# The tree builder's dummy loads drive nothing, so they alone may lack parasitics.
CLOCK_LOAD = re.compile(r"clkload\d+/\w+")


def split_sections(lines, report):
    starts = []
    for marker in SECTIONS:
        count = lines.count(marker)
        if count != 1:
            raise FlowError(f"{report} has {count} '{marker}' lines, one expected")
        starts.append(lines.index(marker))
    if starts != sorted(starts):
        raise FlowError(f"{report} has its sections out of order")
    bounds = [*starts, len(lines)]
    return [lines[:starts[0]]] + [lines[bounds[i] + 1:bounds[i + 1]] for i in range(len(starts))]


def unannotated_drivers(lines, report):
    """Drivers without parasitics, dummy clock loads left out, whatever the indentation of the list."""
    listed = {}
    kind = None
    for line in lines:
        if not line.strip():
            continue
        found = FOUND.fullmatch(line.strip())
        if found:
            kind = found.group(2)
            if kind in listed:
                raise FlowError(f"{report} counts {kind} drivers twice")
            listed[kind] = (int(found.group(1)), [])
        elif kind is not None and len(line.split()) == 1:
            listed[kind][1].append(line.strip())
        else:
            raise FlowError(f"{report} has an unparsed line among the unannotated drivers: {line.strip()!r}")

    drivers = []
    for kind in ("unannotated", "partially unannotated"):
        if kind not in listed:
            raise FlowError(f"{report} gives no count of {kind} drivers")
        count, pins = listed[kind]
        if count != len(pins):
            raise FlowError(f"{report} counts {count} {kind} drivers and lists {len(pins)}")
        drivers += [pin for pin in pins if not CLOCK_LOAD.fullmatch(pin)]
    return drivers


def limit_rows(lines, report):
    """Check the shape of every row of the slew, capacitance and fanout tables, each of which ends at a blank line."""
    table = None
    for line in lines:
        text = line.strip()
        if LIMIT_TITLE.fullmatch(text):
            table = "title"
        elif table is None:
            continue
        elif not text:
            table = None if table == "rows" else table
        elif table == "title" and (text.startswith("Pin ") or set(text) == {"-"}):
            continue
        elif LIMIT_ROW.fullmatch(text):
            table = "rows"
        else:
            raise FlowError(f"{report} has an unparsed row in a limit table: {text!r}")


def violated_rows(lines):
    """Each VIOLATED row as (check, row), the check read from the table title or path type above it."""
    check = "unknown check"
    rows = []
    for line in lines:
        text = line.strip()
        title = LIMIT_TITLE.fullmatch(text)
        if title:
            check = title.group(1)
        elif text == "Path Type: max":
            check = "setup"
        elif text == "Path Type: min":
            check = "hold"
        if "VIOLATED" in text:
            rows.append((check, text))
    return rows


def read_timing(report, corner):
    """Worst setup and hold slack of one corner's report, and its VIOLATED rows; a gap in the report raises."""
    try:
        lines = report.read_text(errors="replace").splitlines()
    except OSError as error:
        raise FlowError(f"no timing report at {corner} ({error})") from None
    summary, annotation, setup, paths = split_sections(lines, report)

    unannotated = unannotated_drivers(annotation, report)
    if unannotated:
        raise FlowError(f"{len(unannotated)} drivers at {corner} have no parasitics, first {unannotated[0]}")
    if any(line.strip() for line in setup):
        raise FlowError(f"check_setup at {corner} is not clean, see {report}")
    limit_rows(summary, report)
    for side in ("max", "min"):
        if f"Path Type: {side}" not in (line.strip() for line in paths):
            raise FlowError(f"{report} lists no {side} path")

    slack = {}
    for side in ("max", "min"):
        match = re.search(rf"^worst slack {side} (-?\d+\.\d+)$", "\n".join(summary), re.M)
        if not match:
            raise FlowError(f"{report} gives no worst {side} slack")
        slack[side] = float(match.group(1))
    return slack, violated_rows(lines)


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    try:
        return int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count from the detailed router in {metrics} ({error})") from None


def block_size(logs, results):
    """Core and die area and cell count; the die comes from the flow's DEF where its metrics lack it."""
    metrics = logs / "6_report.json"
    try:
        found = json.loads(metrics.read_text())
        core, cells = float(found["finish__design__core__area"]), int(found["finish__design__instance__count__stdcell"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no core area or cell count in {metrics} ({error})") from None
    if "finish__design__die__area" in found:
        return core, float(found["finish__design__die__area"]), cells
    return core, def_die_area(results / "6_final.def"), cells


def def_die_area(path):
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"no die area in the flow's metrics, and no DEF ({error})") from None
    units = re.search(r"^UNITS DISTANCE MICRONS (\d+) ;", text, re.M)
    outline = re.search(r"^DIEAREA((?: \( -?\d+ -?\d+ \))+) ;", text, re.M)
    if not units or not outline:
        raise FlowError(f"{path} gives no die outline in microns")
    points = [(int(x), int(y)) for x, y in re.findall(r"\( (-?\d+) (-?\d+) \)", outline.group(1))]
    if len(points) == 2:
        (x0, y0), (x1, y1) = points
        points = [(x0, y0), (x1, y0), (x1, y1), (x0, y1)]
    twice = sum(x0 * y1 - x1 * y0 for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]))
    return abs(twice) / 2 / int(units.group(1)) ** 2


def judge_run(work):
    """Figures and faults of a finished flow run in work, from its timing reports, logs and results."""
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    broken = []
    figures = []

    # TIMING REPORTS
    slacks = {}
    for corner in CAPACITANCE_SCALE:
        try:
            slacks[corner], violated = read_timing(work / f"timing_{corner}.rpt", corner)
        except FlowError as error:
            broken.append(str(error))
            continue
        for check in sorted({check for check, _ in violated}):
            rows = [row for kind, row in violated if kind == check]
            broken.append(f"{len(rows)} {check} rows VIOLATED at {corner}, first: {rows[0]}")
    for corner, slack in slacks.items():
        figures.append((f"setup_slack_{corner}_ns", f"{slack['max']:.4f}"))
        figures.append((f"hold_slack_{corner}_ns", f"{slack['min']:.4f}"))
    if len(slacks) == len(CAPACITANCE_SCALE):
        figures.append(("setup_slack_ns", f"{min(slack['max'] for slack in slacks.values()):.4f}"))
        figures.append(("hold_slack_ns", f"{min(slack['min'] for slack in slacks.values()):.4f}"))

    # ROUTING AND SIZE
    try:
        figures.append(("route_violations", str(route_violations(logs))))
    except FlowError as error:
        broken.append(str(error))
    try:
        core, die, cells = block_size(logs, results)
        figures.append(("core_area_um2", f"{core:.1f}"))
        figures.append(("die_area_um2", f"{die:.1f}"))
        figures.append(("cells", str(cells)))
    except FlowError as error:
        broken.append(str(error))
    return figures, broken


def run_flow(work):
    """Run the stock flow to the routed block and time it at each corner; return whether it routed, and what failed."""
    results = work / "results" / PLATFORM / DESIGN / "base"

    # STOCK FLOW TO THE ROUTED BLOCK
    try:
        libraries = liberty_files(work)
        orfs(work, "finish", log=work / "flow.log")
    except FlowError as error:
        return False, [str(error)]

    # TIMING, ONE CORNER AT A TIME
    broken = []
    for corner, files in libraries.items():
        try:
            corner_timing(work, results, corner, files)
        except FlowError as error:
            broken.append(str(error))
    return True, broken


def main(arguments):
    parser = argparse.ArgumentParser()
    parser.add_argument("--reread", type=Path, metavar="WORK",
                        help="judge a finished run's reports in WORK again, without running the flow")
    options = parser.parse_args(arguments)

    if options.reread:
        work = options.reread.resolve()
        routed = work.is_dir()
        broken = [] if routed else [f"no flow run in {work}"]
    else:
        netlists.yield_to_closed_loop()
        if "SIGNOFF_DIR" in os.environ:
            work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
        else:
            work = ROOT / "build" / "flow"
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        routed, broken = run_flow(work)

    figures = []
    if routed:
        figures, found = judge_run(work)
        broken += found
    for name, value in figures:
        print(f"{name} = {value}")
    print(f"cpu_min = {netlists.cpu_minutes():.2f}")
    for reason in broken:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
