#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import corner  # noqa: E402
from oscdeck import JUNCTION_FIGURES, JUNCTION_MAX, VCE_MAX, VCEV_MAX  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
VCE_OPERATING = VCE_MAX  # the mean, judged against the card's vce_max
HV_LIMIT = 3.0
LV_LIMIT = 1.32
PUMP_MISMATCH_PCT = 5
PUMP_DROOP = 0.1  # share of the vmid current lost at a window end
PUMP_NULL_PS = 2  # the pump's own aim, not a limit of the specification
DETECTOR_OFFSET_PS = 10
DETECTOR_GAIN_ERROR = 0.25  # UP minus DN already reads 1.17 times the phase error at tt
DIVIDER_RATIO_SLACK = 0.05  # one slipped input period in the window moves the ratio by 0.09
SHIFTER_DELAY_PS = 10000  # band lines settle far inside band search's 32-cycle wait


RULES = [
    "oscillator: band 15 reaches 7.8 GHz or lower and band 0 reaches 8.2 GHz or higher inside the window,"
    " both in the right quadrature sign",
    f"device peaks: the mean Vce of every npn13G2 over a held part of the run is at most {VCE_OPERATING} V,"
    f" the Vce of every npn13G2v stays at or under {VCEV_MAX} V,"
    f" every sg13_hv and sg13_lv VDS and VGD stays under {HV_LIMIT} and {LV_LIMIT} V, and every drain and source"
    f" stays within {JUNCTION_MAX['hv']} V (sg13_hv, the kit's I/O supply) and {JUNCTION_MAX['lv']} V (sg13_lv)"
    " of its body",
    f"divider chain: the chain divides by 8 within {DIVIDER_RATIO_SLACK} at every input frequency and stays"
    " still without input (ratio_errors = 0 from the divider bench)",
    f"pump: UP and DN match within {PUMP_MISMATCH_PCT}% and lose at most {PUMP_DROOP:.0%} of their vmid"
    " current at the window ends, at every code",
    f"pump null: with the detector, the offset of zero net charge is within {PUMP_NULL_PS} ps at 0.35 V, vmid"
    " and 0.85 V, at the preset band's code of the crossing's process",
    "iref start-up: it settles within 2 us of a supply ramp and of pd release, with a live tail current",
    f"detector: UP minus DN is within {DETECTOR_OFFSET_PS} ps of zero at zero error and within"
    f" {DETECTOR_GAIN_ERROR:.0%} of a 100 ps error of either sign",
    f"level shifter: the output reaches within 10% of both rails, and both delays are under"
    f" {SHIFTER_DELAY_PS / 1000:.0f} ns with every device under its card's voltage",
    "quadrature sign: in bands 0, 8 and 15, each started once in the wanted and once in the wrong mode, the"
    " oscillator holds its mode and qsign reads low and high for them over the judged window (sign_errors = 0"
    " from the qsign bench)",
]


class Missing(Exception):
    pass


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                pass
    return found


def need(values, name):
    if name not in values:
        raise Missing(f"no {name}")
    return values[name]


# BLOCKS

def oscillator(values, crossing):
    low, high = need(values, "f_low_ghz"), need(values, "f_high_ghz")
    signs = [need(values, f"sign_b{band}") for band in (0, 15)]
    ok = low <= 7.8 and high >= 8.2 and signs == [1, 1]
    text = f"{low:.3f} to {high:.3f} GHz, sign {'right' if signs == [1, 1] else 'wrong'} in bands 0 and 15"
    return text, ok


def device_peaks(values, crossing):
    operating = need(values, "vce_operating_v")
    peak = need(values, "vce_peak_v")
    tail_operating = need(values, "vcev_operating_v")
    tail_peak = need(values, "vcev_peak_v")
    hv = max(need(values, "mos_vds_peak_v"), need(values, "mos_vgd_peak_v"))
    lv = max(need(values, "lv_vds_peak_v"), need(values, "lv_vgd_peak_v"))
    junctions = {kind: max(need(values, figure) for (each, _), figure in JUNCTION_FIGURES.items() if each == kind)
                 for kind in JUNCTION_MAX}
    ok = operating <= VCE_OPERATING and tail_peak <= VCEV_MAX and hv < HV_LIMIT and lv < LV_LIMIT \
        and all(junctions[kind] <= JUNCTION_MAX[kind] for kind in JUNCTION_MAX)
    text = (f"Vce {operating:.3f} operating, {peak:.3f} peak; npn13G2v {tail_operating:.3f} operating,"
            f" {tail_peak:.3f} peak; hv {hv:.3f}; lv {lv:.3f}; junctions hv {junctions['hv']:.3f},"
            f" lv {junctions['lv']:.3f} V (band 0)")
    return text, ok


def divider(values, crossing):
    errors = need(values, "ratio_errors")
    return f"{errors:g} ratio errors at 7.2 and 9.2 GHz", errors == 0


def divider_chain(values, crossing):
    ratios = {}
    for frequency in ("7p2", "8p0", "8p8"):
        ratios[frequency] = need(values, f"chain_d1_ratio_{crossing}_{frequency}ghz")
    quiet = need(values, f"chain_d1_freq_ghz_{crossing}_noinput")
    ok = all(abs(ratio - 8) < DIVIDER_RATIO_SLACK for ratio in ratios.values()) and quiet == 0
    text = "d1 ratio " + ", ".join(f"{ratio:.3f}" for ratio in ratios.values()) + " at 7.2, 8.0, 8.8 GHz"
    return text + ("" if quiet == 0 else f", {quiet:.3g} GHz with no input"), ok


def pump(values, crossing):
    worst = need(values, "mismatch_pct_worst")
    droop = 0.0
    for code in range(4):
        for side in ("iup", "idn"):
            middle = need(values, f"{side}_ua_{crossing}_code{code}_v0p60")
            for level in ("0p35", "0p85"):
                droop = max(droop, 1 - need(values, f"{side}_ua_{crossing}_code{code}_v{level}") / middle)
    ok = abs(worst) <= PUMP_MISMATCH_PCT and droop <= PUMP_DROOP
    return f"UP/DN mismatch {worst:.2f}%, largest droop at the window ends {100 * droop:.1f}%", ok


def pump_null(values, crossing):
    worst = need(values, "null_ps_worst")
    swing = need(values, "dump_swing_mv_worst")
    return f"null {worst:+.2f} ps at worst, dump {swing:+.1f} mV from vctrl in lock", abs(worst) <= PUMP_NULL_PS


def reference(values, crossing):
    starts = [need(values, f"start_ns_{case}_{crossing}") for case in ("ramp", "pd")]
    probes = [need(values, f"probe_ua_{case}_{crossing}") for case in ("ramp", "pd")]
    ok = max(starts) < 2000 and min(probes) > 0.5 * max(probes) > 0
    text = (f"settled {starts[0]:.0f} ns after the 1 us ramp and {starts[1]:.0f} ns after pd release,"
            f" tail probe {probes[0]:.1f} uA")
    return text, ok


def detector(values, crossing):
    def net(error):
        tag = f"{crossing}_{'p' if error >= 0 else 'm'}{abs(error)}"
        return need(values, f"pfd_up_ps_{tag}") - need(values, f"pfd_dn_ps_{tag}")
    nets = {error: net(error) for error in (0, 100, -100)}
    ok = abs(nets[0]) <= DETECTOR_OFFSET_PS and all(
        abs(nets[error] / error - 1) <= DETECTOR_GAIN_ERROR for error in (100, -100))
    return "UP minus DN " + ", ".join(f"{nets[error]:.1f}" for error in nets) + " ps at 0, +100, -100 ps", ok


def level_shifter(values, crossing):
    vcc = corner.corner(crossing)["params"]["vcc"]
    high, low = need(values, f"lsup_out_high_v_{crossing}"), need(values, f"lsup_out_low_v_{crossing}")
    delays = [need(values, f"lsup_delay_{edge}_ps_{crossing}") for edge in ("rise", "fall")]
    hv, lv = need(values, f"lsup_peak_hv_v_{crossing}"), need(values, f"lsup_peak_lv_v_{crossing}")
    ok = high >= 0.9 * vcc and low <= 0.1 * vcc and 0 < min(delays) and max(delays) < SHIFTER_DELAY_PS \
        and hv < HV_LIMIT and lv < LV_LIMIT
    return f"out {low:.3f} to {high:.3f} V, delay {delays[0]:.0f}/{delays[1]:.0f} ps, hv {hv:.3f} V", ok


def quadrature_sign(values, crossing):
    errors = need(values, "sign_errors")
    text = f"{errors:g} sign errors"
    if "settling_ns" in values:
        text += f", q settled {values['settling_ns']:.3f} ns after the start at the latest"
    return text, errors == 0


def blocks(crossing):
    """(block, command, judges) for every block's shortest bench."""
    python = sys.executable
    if (ROOT / "benches" / "divider" / "divider.py").exists():
        chain = ("divider chain", [python, "benches/divider/divider.py"], [("divider chain", divider)])
    else:
        chain = ("divider chain", [python, "benches/cml/divider_chain.py", crossing],
                 [("divider chain", divider_chain)])
    return [
        ("oscillator", [python, "benches/osc/osc.py", "--bands", "0,15", "--jobs", "1"],
         [("oscillator", oscillator), ("device peaks", device_peaks)]),
        chain,
        ("pump", [python, "benches/pump/static.py", crossing], [("pump", pump)]),
        ("pump null", [python, "benches/pump/null.py", crossing, "--jobs", "1"], [("pump null", pump_null)]),
        ("iref", [python, "benches/iref/startup.py", crossing], [("iref start-up", reference)]),
        ("detector", [python, "benches/cmos/pfd_bench.py", "--corner", crossing, "--skip-offset",
                      "--errors", "0", "100", "-100"], [("detector", detector)]),
        ("level shifter", [python, "benches/cmos/lsup_bench.py"], [("level shifter", level_shifter)]),
        ("qsign", [python, "benches/qsign/qsign.py", "--jobs", "1"], [("quadrature sign", quadrature_sign)]),
    ]


# RUN

def environment(crossing, folder):
    entry = corner.corner(crossing)
    names = {"SIGNOFF_CORNER": crossing, "SIGNOFF_PROCESS": entry["process"], "SIGNOFF_VDD": entry["vdd"],
             "SIGNOFF_TEMP": entry["temp"], "HERQUA_RUN": folder}
    names.update({f"SIGNOFF_{key.upper()}": value for key, value in entry.get("params", {}).items()})
    environ = {key: value for key, value in os.environ.items()
               if key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_SEED")}
    environ.update({key: str(value) for key, value in names.items()})
    environ.setdefault("SPICE_USERINIT_DIR", str(ROOT / "benches" / "spiceinit"))
    return environ


def run_block(crossing, block, command, judges, folder):
    folder.mkdir(parents=True, exist_ok=True)
    started = time.time()
    result = subprocess.run(command, cwd=ROOT, env=environment(crossing, folder), capture_output=True, text=True)
    name = block.replace(" ", "_")
    (folder / f"{name}.out").write_text(result.stdout)
    (folder / f"{name}.err").write_text(result.stderr)
    minutes = (time.time() - started) / 60
    values = figures(result.stdout)
    rows = []
    for label, judge in judges:
        try:
            text, ok = judge(values, crossing)
        except Missing as error:
            text, ok = f"{error} in the output", False
        if result.returncode != 0:
            text += f" (exit {result.returncode}, see {folder / name}.err)"
            ok = False
        rows.append((label, crossing, text, ok))
    print(f"{crossing} {block}: {minutes:.1f} min, exit {result.returncode}", file=sys.stderr, flush=True)
    return rows


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    state = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout
    return result.stdout.strip() + (" with local changes" if state.strip() else "")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", type=Path, default=Path("/tmp/herqua/crossings/summary.md"))
    parser.add_argument("--crossings", default=",".join(entry["name"] for entry in corner.CROSSINGS))
    parser.add_argument("--blocks", help="block names with commas, every block when not given")
    arguments = parser.parse_args()
    chosen = arguments.blocks.split(",") if arguments.blocks else None

    rows = []
    for crossing in arguments.crossings.split(","):
        for block, command, judges in blocks(crossing):
            if chosen is None or block in chosen:
                rows += run_block(crossing, block, command, judges, arguments.out.parent / crossing)

    lines = [f"Written by benches/crossings.py on commit {commit()}, schematic with the extracted bank,"
             f" {time.strftime('%Y-%m-%d %H:%M')}.",
             "", "| block | crossing | figure | result |", "|---|---|---|---|"]
    lines += [f"| {block} | {crossing} | {text} | {'pass' if ok else 'fail'} |" for block, crossing, text, ok in rows]
    lines += ["", "A row passes when its bench exits cleanly and:"] + [f"- {rule}" for rule in RULES]
    arguments.out.parent.mkdir(parents=True, exist_ok=True)
    arguments.out.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if all(ok for *_, ok in rows) else 1


if __name__ == "__main__":
    sys.exit(main())
