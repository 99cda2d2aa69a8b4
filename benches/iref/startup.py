#!/usr/bin/env python3
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pump"))
from common import STDCELL, cells, header, label, read_columns, run, settle_time, supplies, tail_load  # noqa: E402

TAILS = 10         # 10 x 4.5 mA stands for the tails on vbn
STOP = 4e-6
RAMP_START = 0.05
REPLICA_TOLERANCE = 2e-3   # nbias within 2 mV, about 2% of the DN current
HOLD_RELEASE = 2e-6


def deck(corner, case):
    text = header(corner)
    vdd, vcc = supplies(text)
    if case == "ramp":
        # The ramps start at 50 mV, because at zero supply and -40 C node cv of iref conducts nothing
        # and the initial operating point fails.
        sources = f"""vsupply_cc vcc 0 pwl(0 {RAMP_START} 1u {vcc})
vsupply_dd vdd 0 pwl(0 {RAMP_START} 1u {vdd})
vpd pdin 0 0
vhold holdin 0 pwl(0 {RAMP_START} 1u {vdd} {HOLD_RELEASE} {vdd} {HOLD_RELEASE + 100e-12} 0)
"""
    else:
        sources = f"""vsupply_cc vcc 0 {vcc}
vsupply_dd vdd 0 {vdd}
vpd pdin 0 pwl(0 {vcc} 1u {vcc} 1.0001u 0)
vhold holdin 0 pwl(0 {vdd} {HOLD_RELEASE} {vdd} {HOLD_RELEASE + 100e-12} 0)
"""
    return f"""* iref start-up, {case}, {corner}
{text}.include {STDCELL}
{cells("iref", "cp", "opamp", "rbamp")}
{sources}rpd pdin pd 1k
xiref vbn ibcp pd vcc vdd 0 iref

* pump on ibcp, idle, hold released 1 us after pd as the sequencer does
xcp 0 vdd 0 vdd vctrl hold vdd 0 ibcp_cp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
vctrl vctrl 0 {vdd / 2:g}               $ vmid, where hold pulls the filter
vibcp ibcp_cp ibcp 0
rhold holdin hold 1k

* tails on vbn, collectors held at 1.5 V
{tail_load(TAILS)}
.control
option method=trap
tran 2n {STOP}
wrdata startup.txt i(vprobe) v(vbn) i(vibcp) i(vsupply_cc) v(ibcp) v(nbias) v(rep)-v(vctrl)
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    for corner in corners:
        name = label(corner)
        for case, start in (("ramp", 1e-6), ("pd", 1e-6)):
            _, folder = run(deck(corner, case), f"startup_{case}_{name}")
            rows = read_columns(folder / "startup.txt")
            time_vbn, final = settle_time(rows, 1, start, 0.05 * abs(rows[-1][1]))
            time_ibcp, ibcp = settle_time(rows, 5, start, 0.05 * abs(rows[-1][5]))
            time = max(time_vbn, time_ibcp)
            time_nbias, nbias = settle_time(rows, 11, HOLD_RELEASE, REPLICA_TOLERANCE)
            tag = f"{case}_{name}"
            if case == "ramp":
                since_zero = max(settle_time(rows, 1, 0, 0.05 * abs(rows[-1][1]))[0],
                                 settle_time(rows, 5, 0, 0.05 * abs(rows[-1][5]))[0])
                print(f"start_ns_from_ramp_start_{name} = {since_zero * 1e9:.0f}")
            else:
                asserted = min(rows, key=lambda row: abs(row[0] - 0.9e-6))
                print(f"vbn_while_pd_{name} = {asserted[3]:.4f}")
                print(f"ibcp_ua_while_pd_{name} = {asserted[5] * 1e6:.3f}")
            print(f"start_ns_{tag} = {time * 1e9:.0f}")
            print(f"probe_ua_{tag} = {final * 1e6:.2f}")
            print(f"vbn_{tag} = {rows[-1][3]:.4f}")
            print(f"ibcp_ua_{tag} = {ibcp * 1e6:.2f}")
            print(f"ibcp_node_{tag} = {rows[-1][9]:.3f}")
            print(f"vcc_ma_{tag} = {-rows[-1][7] * 1e3:.3f}")
            print(f"replica_start_ns_from_hold_{tag} = {time_nbias * 1e9:.0f}")
            print(f"nbias_{tag} = {nbias:.4f}")
            print(f"replica_offset_mv_{tag} = {rows[-1][13] * 1e3:.2f}")


if __name__ == "__main__":
    main()
