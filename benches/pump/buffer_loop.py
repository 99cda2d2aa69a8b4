#!/usr/bin/env python3
import cmath
import math
import re
import sys

import static
from common import header, label, read_columns, run, supplies

LEVELS = (0.35, 0.60, 0.85)

# Each loop is opened above 1 Hz only, between its output and the input that senses it.
LOOPS = {
    "buffer": ("xamp ampin dump dump ampbias vdd 0 opamp", "xamp ampin fb dump ampbias vdd 0 opamp", "dump"),
    "replica": ("xrb vctrl rep nbias rbbias vdd 0 rbamp", "xrb vctrl fb nbias rbbias vdd 0 rbamp", "rep"),
}


def deck(corner, loop="buffer"):
    """The static bench's deck with the pump idle at code 1 and one loop broken for .ac."""
    text = static.deck(corner).split(".control\n")[0]
    placed, broken, output = LOOPS[loop]
    if placed not in text:
        raise SystemExit(f"the static bench no longer places the {loop} loop's amplifier as expected")
    text = text.replace(placed, f"{broken}\nlbreak {output} fb 1e6\ncbreak fb acs 1e3\nvacs acs 0 dc 0 ac 1")
    vdd, _ = supplies(header(corner))
    logic = {"up": 0.0, "upb": vdd, "dn": 0.0, "dnb": vdd, "hold": 0.0, "icp0": vdd, "icp1": 0.0}
    lines = [text, ".control\n"] + [f"alter v{net} dc={value}\n" for net, value in logic.items()]
    for level in LEVELS:
        name = f"gain_{round(level * 100)}"
        lines.append(f"alter vctrl dc={level}\nop\nlet offset = v({output}) - v(vctrl)\necho OFFSET {level} $&offset\n"
                     f"ac dec 200 1e4 1e10\nlet gain = -v({output})/v(fb)\nwrdata {name}.txt gain\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def margins(rows, loop="buffer"):
    """(low-frequency gain in dB, unity-gain frequency, phase margin, gain margin in dB, unity crossings)."""
    frequency = [row[0] for row in rows]
    gain = [complex(row[1], row[2]) for row in rows]
    crossings = [k for k in range(1, len(gain)) if (abs(gain[k - 1]) - 1) * (abs(gain[k]) - 1) < 0]
    if not crossings:
        raise SystemExit(f"the {loop} loop gain never crosses unity in the sweep")
    unity = crossings[0]
    phase = math.degrees(cmath.phase(gain[unity]))
    margin = 180 + phase if phase <= 0 else phase - 180
    reversal = [k for k in range(1, len(gain)) if gain[k].real < 0 and gain[k - 1].imag * gain[k].imag < 0]
    gain_margin = -20 * math.log10(abs(gain[reversal[0]])) if reversal else math.inf
    return 20 * math.log10(abs(gain[0])), frequency[unity], margin, gain_margin, len(crossings)


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    worst = {loop: math.inf for loop in LOOPS}
    for corner in corners:
        tag_corner = label(corner)
        for loop in LOOPS:
            log, folder = run(deck(corner, loop), f"{loop}_loop_{tag_corner}")
            offsets = {float(level): float(value) for level, value in re.findall(r"OFFSET ([\d.]+) (\S+)", log)}
            if len(offsets) != len(LEVELS):
                raise SystemExit(f"missing operating points of the {loop} loop at {corner}")
            for level in LEVELS:
                rows = read_columns(folder / f"gain_{round(level * 100)}.txt")
                low, unity, margin, gain_margin, crossings = margins(rows, loop)
                tag = f"{tag_corner}_v{level:.2f}".replace(".", "p")
                print(f"{loop}_offset_mv_{tag} = {offsets[level] * 1e3:.2f}")
                print(f"{loop}_gain_db_{tag} = {low:.1f}")
                print(f"{loop}_unity_mhz_{tag} = {unity / 1e6:.1f}")
                print(f"{loop}_pm_deg_{tag} = {margin:.1f}")
                print(f"{loop}_gm_db_{tag} = {gain_margin:.1f}")
                if crossings != 1:
                    print(f"{loop}_unity_crossings_{tag} = {crossings}")
                worst[loop] = min(worst[loop], margin)
    for loop, margin in worst.items():
        print(f"{loop}_pm_deg_min = {margin:.1f}")


if __name__ == "__main__":
    main()
