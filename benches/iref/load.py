#!/usr/bin/env python3
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "pump"))
from common import STDCELL, cells, header, label, run, supplies, tail_load  # noqa: E402

TAILS = 10
NODES = ("n1", "pg", "n2", "e2", "x", "c3", "e3", "cf", "nd", "s", "cv", "bv", "dv", "nf")


def deck(corner):
    text = header(corner)
    vdd, vcc = supplies(text)
    probes = "".join(f"let node_{name} = v(xiref.{name})\necho NODE {name} $&node_{name}\n" for name in NODES)
    off = "".join(f"alter rtail{k} 1e9\n" for k in range(TAILS))
    return f"""* iref load and device voltages, {corner}
{text}.include {STDCELL}
{cells("iref", "cp", "opamp", "rbamp")}
vsupply_cc vcc 0 {vcc}
vsupply_dd vdd 0 {vdd}
xiref vbn ibcp 0 vcc vdd 0 iref
xcp 0 vdd 0 vdd vctrl 0 vdd 0 ibcp ampin dump ampbias rep nbias rbbias vdd 0 cp
xamp ampin dump dump ampbias vdd 0 opamp
xrb vctrl rep nbias rbbias vdd 0 rbamp
vctrl vctrl 0 0.6

* 45 mA of tails on vbn and one 100 uA probe tail
{tail_load(TAILS)}
.control
op
let loaded = i(vprobe)
let tails = -i(vtailc)
let supply = -i(vsupply_cc)
echo LOADED $&loaded $&tails $&supply
{probes}let node_vbn = v(vbn)
echo NODE vbn $&node_vbn
{off}op
let unloaded = i(vprobe)
echo UNLOADED $&unloaded
.endc
.end
"""


def main():
    corners = sys.argv[1:] or ["tt", "slow", "fast"]
    for corner in corners:
        name = label(corner)
        text = header(corner)
        _, vcc = supplies(text)
        log, _ = run(deck(corner), f"load_{name}")
        loaded, tails, supply = (float(x) for x in re.search(r"LOADED (\S+) (\S+) (\S+)", log).groups())
        unloaded = float(re.search(r"UNLOADED (\S+)", log)[1])
        node = {name: float(value) for name, value in re.findall(r"NODE (\w+) (\S+)", log)}
        print(f"probe_ua_{name} = {loaded * 1e6:.2f}")
        print(f"tails_ma_{name} = {tails * 1e3:.2f}")
        print(f"load_error_pct_{name} = {100 * (loaded - unloaded) / unloaded:.3f}")
        print(f"vcc_ua_{name} = {supply * 1e6:.0f}")
        print(f"vce_q2_{name} = {node['n2'] - node['e2']:.3f}")
        print(f"vce_q3_{name} = {node['c3'] - node['e3']:.3f}")
        print(f"vce_buffer_{name} = {node['cf'] - node['vbn']:.3f}")
        print(f"vsd_mirror_x_{name} = {vcc - node['x']:.3f}")
        print(f"vsd_vbe_source_{name} = {vcc - node['cv']:.3f}")
        print(f"vds_follower_{name} = {node['dv'] - node['bv']:.3f}")


if __name__ == "__main__":
    main()
