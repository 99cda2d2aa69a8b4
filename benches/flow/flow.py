#!/usr/bin/env python3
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
    """Worst setup and hold slack of the final database with one corner loaded."""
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
    text = report.read_text(errors="replace")
    if run.returncode or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"timing at {corner} stopped with {run.returncode}, see {report}")

    section = re.search(r"^## unannotated drivers$(.*?)^## setup check$(.*?)^## worst paths$", text, re.M | re.S)
    if not section:
        raise FlowError(f"{report} lacks its sections")
    # The tree builder's dummy loads drive nothing, so they alone may lack parasitics.
    unannotated = [line.strip() for line in section.group(1).splitlines()
                   if line.startswith(" ") and not re.fullmatch(r"clkload\d+/\w+", line.strip())]
    if unannotated:
        raise FlowError(f"{len(unannotated)} drivers at {corner} have no parasitics, first {unannotated[0]}")
    if section.group(2).strip():
        raise FlowError(f"check_setup at {corner} is not clean, see {report}")

    slack = {}
    for side in ("max", "min"):
        match = re.search(rf"^worst slack {side} (-?\d+\.\d+)$", text, re.M)
        if not match:
            raise FlowError(f"{report} gives no worst {side} slack")
        slack[side] = float(match.group(1))
    return slack


def route_violations(logs):
    metrics = logs / "5_2_route.json"
    try:
        return int(json.loads(metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no violation count from the detailed router in {metrics} ({error})") from None


def block_size(logs):
    metrics = logs / "6_report.json"
    try:
        found = json.loads(metrics.read_text())
        return float(found["finish__design__core__area"]), int(found["finish__design__instance__count__stdcell"])
    except (OSError, ValueError, KeyError) as error:
        raise FlowError(f"no core area or cell count in {metrics} ({error})") from None


def main():
    netlists.yield_to_closed_loop()
    if "SIGNOFF_DIR" in os.environ:
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    broken = []
    figures = []

    # STOCK FLOW TO THE ROUTED BLOCK
    try:
        libraries = liberty_files(work)
        orfs(work, "finish", log=work / "flow.log")
        routed = True
    except FlowError as error:
        broken.append(str(error))
        routed = False

    # TIMING, ONE CORNER AT A TIME
    if routed:
        slacks = {}
        for corner, files in libraries.items():
            try:
                slacks[corner] = corner_timing(work, results, corner, files)
            except FlowError as error:
                broken.append(str(error))
        if len(slacks) == len(libraries):
            for corner, slack in slacks.items():
                figures.append((f"setup_slack_{corner}_ns", f"{slack['max']:.4f}"))
                figures.append((f"hold_slack_{corner}_ns", f"{slack['min']:.4f}"))
            figures.append(("setup_slack_ns", f"{min(slack['max'] for slack in slacks.values()):.4f}"))
            figures.append(("hold_slack_ns", f"{min(slack['min'] for slack in slacks.values()):.4f}"))

    # ROUTING AND SIZE
    if routed:
        try:
            figures.append(("route_violations", str(route_violations(logs))))
        except FlowError as error:
            broken.append(str(error))
        try:
            area, cells = block_size(logs)
            figures.append(("core_area_um2", f"{area:.1f}"))
            figures.append(("cells", str(cells)))
        except FlowError as error:
            broken.append(str(error))

    for name, value in figures:
        print(f"{name} = {value}")
    print(f"cpu_min = {netlists.cpu_minutes():.2f}")
    for reason in broken:
        print(f"error: {reason}", file=sys.stderr)
    return 1 if broken else 0


if __name__ == "__main__":
    sys.exit(main())
