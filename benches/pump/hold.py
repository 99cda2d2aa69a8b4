#!/usr/bin/env python3
import argparse

from common import STDCELL, cells, header, label, read_columns, run, settle_time, supplies

HOLD_AT = 20e-9
STOP = 2e-6
PERIOD = 4e-9
PULSE = 1e-9
RELEASE = 40e-9             # half a period before a reference edge, as in the loop
CYCLES = 12
PULSE_LEVELS = (0.35, 0.60, 0.85)
PULSE_WIDTH = 200e-12      # one pump pulse of either sign into the filter, dump following on the buffer
PULSE_UP_AT = 40e-9
PULSE_DN_AT = 70e-9
PULSE_STOP = 100e-9
PULSE_TOLERANCE = 2e-3     # dump back within 2 mV of vctrl
C2_BANKS = 1.08e-12        # both extracted banks at vmid, the whole of C2


def bias(vdd, vcc):
    return f"""vsupply vdd 0 {vdd}
vsupply_cc vcc 0 {vcc}
xiref vbn ibcp 0 vcc vdd 0 iref
cload_vbn vbn 0 30f
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
ricp0 vdd icp0 1k
ricp1 0 icp1 1k
"""


def pull_deck(corner, start):
    text = header(corner)
    vdd, vcc = supplies(text)
    return f"""* hold pull to vmid from {start} V, {corner}
{text}.include {STDCELL}
{cells("iref", "cp", "opamp", "rbamp", "lpf")}
{bias(vdd, vcc)}xlpf vctrl 0 lpf
cbanks vctrl 0 0.6p

* IDLE DETECTOR AND HOLD EDGE
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k
vhold holdin 0 pulse(0 {vdd} {HOLD_AT} 50p 50p 1 2)
rhold holdin hold 1k

.ic v(vctrl)={start} v(xlpf.zero)={start}
.control
option method=trap
tran 0.5n {STOP}
wrdata hold.txt v(vctrl) v(dump)
.endc
.end
"""


def release_deck(corner):
    """The detector and pump with the reference 1 ns ahead of div, through hold and after its release, into vctrl
    held at vmid."""
    text = header(corner)
    vdd, vcc = supplies(text)
    edge = 30e-12
    return f"""* UP charge across the release of hold, {corner}
{text}.include {STDCELL}
{cells("iref", "pfd", "cp", "opamp", "rbamp")}
{bias(vdd, vcc)}vsense vctrl 0 0.6
xpfd ref div hold up upb dn dnb phase_ok vdd 0 pfd
cok phase_ok 0 10f

* CLOCKS AND HOLD
vref ref_s 0 pulse(0 {vdd} 2n {edge} {edge} {PERIOD / 2} {PERIOD})
vdiv div_s 0 pulse(0 {vdd} {2e-9 + PULSE} {edge} {edge} {PERIOD / 2} {PERIOD})
rref ref_s ref 100
rdiv div_s div 100
vhold holdin 0 pwl(0 {vdd} {RELEASE} {vdd} {RELEASE + 50e-12} 0)
rhold holdin hold 1k

.control
option method=trap
tran 5p {RELEASE + CYCLES * PERIOD} 0 5p
wrdata release.txt i(vsense)
.endc
.end
"""


def pulse_deck(corner, level):
    """One 200 ps UP pulse and, 30 ns later, one 200 ps DN pulse at code 1 into the filter and banks from vctrl
    at level, with both idle currents running into dump between them."""
    text = header(corner)
    vdd, vcc = supplies(text)
    edge = 30e-12

    def pulse(at):
        return f"pwl(0 0 {at} 0 {at + edge} {vdd} {at + PULSE_WIDTH} {vdd} {at + PULSE_WIDTH + edge} 0)"

    def pulse_bar(at):
        return f"pwl(0 {vdd} {at} {vdd} {at + edge} 0 {at + PULSE_WIDTH} 0 {at + PULSE_WIDTH + edge} {vdd})"
    return f"""* one pump pulse of each sign and the dump node's recovery, {corner}, vctrl from {level} V
{text}.include {STDCELL}
{cells("iref", "cp", "opamp", "rbamp", "lpf")}
{bias(vdd, vcc)}xlpf vctrl 0 lpf
cbanks vctrl 0 {C2_BANKS}

* DETECTOR OUTPUTS
vup up_s 0 {pulse(PULSE_UP_AT)}
vupb upb_s 0 {pulse_bar(PULSE_UP_AT)}
vdn dn_s 0 {pulse(PULSE_DN_AT)}
vdnb dnb_s 0 {pulse_bar(PULSE_DN_AT)}
rup up_s up 100
rupb upb_s upb 100
rdn dn_s dn 100
rdnb dnb_s dnb 100
rhold 0 hold 1k

.ic v(vctrl)={level} v(xlpf.zero)={level}
.control
option method=trap
tran 5p {PULSE_STOP} 0 5p
wrdata pulse.txt v(vctrl) v(dump)
.endc
.end
"""


def recovery(rows, at, end):
    """Peak of dump - vctrl from the pulse on, its value just before end, and the time after the pulse's end at
    which it last lies more than PULSE_TOLERANCE from vctrl. The difference itself is judged, not its change,
    because every millivolt of it moves charge between dump and vctrl."""
    window = [(row[0], row[3] - row[1]) for row in rows if at <= row[0] < end]
    final = window[-1][1]
    peak = max((offset for _, offset in window), key=abs)
    stop = at + PULSE_WIDTH
    last = stop
    for time, offset in window:
        if time >= stop and abs(offset) > PULSE_TOLERANCE:
            last = time
    return peak, final, last - stop


def pulses(corners):
    for corner in corners:
        name = label(corner)
        for level in PULSE_LEVELS:
            _, folder = run(pulse_deck(corner, level), f"pulse_{name}_{level}")
            rows = read_columns(folder / "pulse.txt")
            for side, at, end in (("up", PULSE_UP_AT, PULSE_DN_AT), ("dn", PULSE_DN_AT, PULSE_STOP)):
                peak, final, time = recovery(rows, at, end)
                tag = f"{name}_{side}_v{level:.2f}".replace(".", "p")
                print(f"dump_pulse_peak_mv_{tag} = {peak * 1e3:.1f}")
                print(f"dump_pulse_final_mv_{tag} = {final * 1e3:.2f}")
                print(f"dump_pulse_settle_ns_{tag} = {time * 1e9:.2f}")


def charges(rows):
    """Charge that UP delivers into vctrl in each period from the release on (C)."""
    result = []
    for cycle in range(CYCLES):
        start, end = RELEASE + cycle * PERIOD, RELEASE + (cycle + 1) * PERIOD
        window = [row for row in rows if start <= row[0] < end]
        if len(window) < 10:
            raise RuntimeError("too few points in a reference period")
        total = sum((b[0] - a[0]) * (a[1] + b[1]) / 2 for a, b in zip(window, window[1:]))
        result.append(total)
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corners", nargs="*", default=["tt", "slow", "fast"])
    parser.add_argument("--pulse", action="store_true", help="only the dump node's recovery after one pump pulse")
    arguments = parser.parse_args()
    corners = arguments.corners
    pulses(corners)
    if arguments.pulse:
        return
    for corner in corners:
        name = label(corner)
        for start in (0.3, 0.9):
            _, folder = run(pull_deck(corner, start), f"hold_{name}_{start}")
            rows = read_columns(folder / "hold.txt")
            time, final = settle_time(rows, 1, HOLD_AT, 10e-3)
            tag = f"{name}_from_{start:.1f}".replace(".", "p")
            print(f"hold_settle_ns_{tag} = {time * 1e9:.0f}")
            print(f"vmid_{tag} = {final:.4f}")

        _, folder = run(release_deck(corner), f"release_{name}")
        delivered = charges(read_columns(folder / "release.txt"))
        print(f"first_charge_fc_{name} = {delivered[0] * 1e15:.1f}")
        print(f"settled_charge_fc_{name} = {delivered[-1] * 1e15:.1f}")
        print(f"first_to_settled_{name} = {delivered[0] / delivered[-1]:.3f}")


if __name__ == "__main__":
    main()
