#!/usr/bin/env python3
import sys

from common import STDCELL, cells, header, read_columns, run, settle_time, supplies

HOLD_AT = 20e-9
STOP = 2e-6


def deck(corner, start):
    text = header(corner)
    vdd, _ = supplies(text)
    return f"""* hold pull to vmid from {start} V, {corner}
{text}.include {STDCELL}
{cells("cp", "opamp", "lpf")}
vsupply vdd 0 {vdd}
iibcp ibcp 0 50u
xcp up upb dn dnb vctrl hold icp0 icp1 ibcp ampin dump ampbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xlpf vctrl 0 lpf
cbanks vctrl 0 0.45p

* idle detector outputs and the hold edge
vlow low 0 0
vhigh high 0 {vdd}
rup low up 1k
rupb high upb 1k
rdn low dn 1k
rdnb high dnb 1k
ricp0 high icp0 1k
ricp1 low icp1 1k
vhold holdin 0 pulse(0 {vdd} {HOLD_AT} 50p 50p 1 2)
rhold holdin hold 1k

.ic v(vctrl)={start} v(xlpf.zero)={start}
.control
option method=trap
tran 0.5n {STOP} uic
wrdata hold.txt v(vctrl) v(dump)
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    for corner in corners:
        for start in (0.3, 0.9):
            _, folder = run(deck(corner, start), f"hold_{corner}_{start}")
            rows = read_columns(folder / "hold.txt")
            time, final = settle_time(rows, 1, HOLD_AT, 10e-3)
            tag = f"{corner}_from_{start:.1f}".replace(".", "p")
            print(f"hold_settle_ns_{tag} = {time * 1e9:.0f}")
            print(f"vmid_{tag} = {final:.4f}")


if __name__ == "__main__":
    main()
