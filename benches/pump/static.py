#!/usr/bin/env python3
import re
import sys

from common import STDCELL, cells, header, run, supplies

LEVELS = (0.35, 0.60, 0.85)
CODES = (0, 1, 2, 3)


def deck(corner):
    text = header(corner)
    vdd, _ = supplies(text)
    lines = [f"* pump static currents, {corner}\n", text, f".include {STDCELL}\n", cells("cp", "opamp"), f"""
vsupply vdd 0 {vdd}
iibcp ibcp 0 50u
vctrl vctrl 0 0.6
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
"""]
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
    lines.append(".endc\n.end\n")
    return "".join(lines)


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    worst = 0.0
    for corner in corners:
        log, _ = run(deck(corner), f"static_{corner}")
        found = {}
        for mode, code, level, value in re.findall(r"RESULT (\w+) (\d) ([\d.]+) (\S+)", log):
            found[mode, int(code), float(level)] = float(value)
        if len(found) != 2 * len(LEVELS) * len(CODES):
            raise SystemExit(f"missing operating points at {corner}")
        for code in CODES:
            for level in LEVELS:
                up = found["up", code, level] * 1e6
                down = -found["dn", code, level] * 1e6
                mismatch = 200 * (up - down) / (up + down)
                tag = f"{corner}_code{code}_v{level:.2f}".replace(".", "p")
                print(f"iup_ua_{tag} = {up:.1f}")
                print(f"idn_ua_{tag} = {down:.1f}")
                print(f"mismatch_pct_{tag} = {mismatch:.2f}")
                worst = mismatch if abs(mismatch) > abs(worst) else worst
        supply, offset = (float(x) for x in re.search(r"IDLE (\S+) (\S+)", log).groups())
        print(f"vdd_ua_idle_{corner} = {supply * 1e6:.0f}")
        print(f"dump_offset_mv_{corner} = {offset * 1e3:.2f}")
    print(f"mismatch_pct_worst = {worst:.2f}")


if __name__ == "__main__":
    main()
