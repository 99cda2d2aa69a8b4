#!/usr/bin/env python3
import re
import sys

from common import ROOT, STDCELL, cells, header, label, run, supplies

LEVELS = (0.35, 0.60, 0.85)
SWEEP = tuple(round(0.35 + 0.05 * k, 2) for k in range(11))   # dump follows vctrl over the whole window
CODES = (0, 1, 2, 3)
TAILS = 10         # 10 x 4.5 mA stands for the tails on vbn


def filter_resistor():
    """Instance line of R1 as cells/lpf.sp draws it, moved onto the probe nodes."""
    found = re.search(r"^xr1 \S+ \S+ \S+ (rppd .*?)\s*(\$.*)?$", (ROOT / "cells" / "lpf.sp").read_text(), re.M)
    if not found:
        raise SystemExit("no R1 (xr1) in cells/lpf.sp")
    return f"xr1probe r1probe 0 0 {found[1]}\nvr1probe r1probe 0 1\n"


def deck(corner):
    text = header(corner)
    vdd, vcc = supplies(text)
    tails = "".join(f"xtail{k} tailc vbn tail{k} 0 npn13G2 Nx=10\nrtail{k} tail{k} 0 32\n" for k in range(TAILS))
    lines = [f"* pump static currents, {corner}\n", text, f".include {STDCELL}\n", cells("iref", "cp", "opamp", "rbamp"), f"""
vsupply vdd 0 {vdd}
vsupply_cc vcc 0 {vcc}
xiref vbn ibcp_ref 0 vcc vdd 0 iref
vibcp ibcp ibcp_ref 0
vctrl vctrl 0 0.6
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp

* TAILS ON VBN
vtailc tailc 0 1.5
{tails}
* R1 FOR ICP TIMES R1
{filter_resistor()}"""]
    for net in ("up", "upb", "dn", "dnb", "hold", "icp0", "icp1"):
        lines.append(f"v{net} {net}_drive 0 0\nr{net} {net}_drive {net} 1k\n")
    lines.append(".control\n")
    for level in LEVELS:
        for code in CODES:
            for mode in ("up", "dn"):
                logic = {"up": vdd * (mode == "up"), "upb": vdd * (mode != "up"),
                         "dn": vdd * (mode == "dn"), "dnb": vdd * (mode != "dn"),
                         "hold": 0.0, "icp0": vdd * (code & 1), "icp1": vdd * (code >> 1 & 1)}
                lines.append(f"alter vctrl dc={level}\n")
                lines += [f"alter v{net} dc={value}\n" for net, value in logic.items()]
                lines.append(f"op\nlet current = i(vctrl)\necho RESULT {mode} {code} {level} $&current\n")
    idle = {"up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd, "hold": 0.0, "icp0": vdd, "icp1": 0.0}
    lines.append("alter vctrl dc=0.6\n")
    lines += [f"alter v{net} dc={value}\n" for net, value in idle.items()]
    lines.append("op\nlet supply = -i(vsupply)\nlet offset = v(dump) - v(vctrl)\necho IDLE $&supply $&offset\n")
    lines.append("let reference = i(vibcp)\nlet conductance = i(vr1probe)\necho BIAS $&reference $&conductance\n")
    for level in SWEEP:
        lines.append(f"alter vctrl dc={level}\nop\nlet supply = -i(vsupply)\nlet offset = v(dump) - v(vctrl)\n"
                     f"echo SWEEP {level} $&offset $&supply\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    worst = dump_worst = 0.0
    for corner in corners:
        tag_corner = label(corner)
        log, _ = run(deck(corner), f"static_{tag_corner}")
        found = {}
        for mode, code, level, value in re.findall(r"RESULT (\w+) (\d) ([\d.]+) (\S+)", log):
            found[mode, int(code), float(level)] = float(value)
        if len(found) != 2 * len(LEVELS) * len(CODES):
            raise SystemExit(f"missing operating points at {corner}")
        reference, conductance = (float(x) for x in re.search(r"BIAS (\S+) (\S+)", log).groups())
        resistance = -1 / conductance
        base = (found["up", 1, 0.6] - found["dn", 1, 0.6]) / 2
        print(f"ibcp_ua_{tag_corner} = {reference * 1e6:.2f}")
        print(f"r1_kohm_{tag_corner} = {resistance / 1e3:.3f}")
        print(f"icp_r1_v_{tag_corner} = {base * resistance:.4f}")
        for code in CODES:
            for level in LEVELS:
                up = found["up", code, level] * 1e6
                down = -found["dn", code, level] * 1e6
                mismatch = 200 * (up - down) / (up + down)
                tag = f"{tag_corner}_code{code}_v{level:.2f}".replace(".", "p")
                print(f"iup_ua_{tag} = {up:.1f}")
                print(f"idn_ua_{tag} = {down:.1f}")
                print(f"mismatch_pct_{tag} = {mismatch:.2f}")
                worst = mismatch if abs(mismatch) > abs(worst) else worst
        supply, offset = (float(x) for x in re.search(r"IDLE (\S+) (\S+)", log).groups())
        print(f"vdd_ua_idle_{tag_corner} = {supply * 1e6:.0f}")
        print(f"dump_offset_mv_{tag_corner} = {offset * 1e3:.2f}")
        sweep = {float(level): (float(value), float(current))
                 for level, value, current in re.findall(r"SWEEP ([\d.]+) (\S+) (\S+)", log)}
        if len(sweep) != len(SWEEP):
            raise SystemExit(f"missing dump offsets at {corner}")
        for level, (value, current) in sorted(sweep.items()):
            tag = f"{tag_corner}_v{level:.2f}".replace(".", "p")
            print(f"dump_offset_mv_{tag} = {value * 1e3:.2f}")
        largest = max((value for value, _ in sweep.values()), key=abs)
        print(f"dump_offset_mv_max_{tag_corner} = {largest * 1e3:.2f}")
        print(f"vdd_ua_idle_max_{tag_corner} = {max(current for _, current in sweep.values()) * 1e6:.0f}")
        dump_worst = largest if abs(largest) > abs(dump_worst) else dump_worst
    print(f"mismatch_pct_worst = {worst:.2f}")
    print(f"dump_offset_mv_max = {dump_worst * 1e3:.2f}")


if __name__ == "__main__":
    main()
