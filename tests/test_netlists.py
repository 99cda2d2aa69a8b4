import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import netlists  # noqa: E402

# The divider is written as Magic extracts a cell, the stack by hand.
NETLIST = """* test cells
.subckt divider top bottom gnd
X0 top mid gnd rppd l=5u w=0.5u
X1 mid bottom gnd rppd l=5u
+ w=0.5u
X2 bottom tap gnd rppd l=2u w=0.5u
X3 tap gnd cap_cmim l=10u w=10u
.ends

.subckt stack a gnd
xupper a inner gnd rppd w=0.5u l=2u  $ inner also has the shunt
rshunt inner gnd 1e9
xlower inner split gnd rppd w=0.5u l=2u  $ split reaches only rppd, one of them inside xload
xload split gnd gnd divider
.ends
"""


def write(folder):
    path = folder / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_finds_the_nets_of_the_netlist_it_reads(tmp_path):
    found = netlists.resistor_only_nets(write(tmp_path), {"xdiv": "divider", "Xstack": "stack"})
    assert sorted(found) == ["xdiv.mid", "xstack.split"]


def test_unplaced_cells_give_no_nets(tmp_path):
    path = write(tmp_path)
    assert netlists.resistor_only_nets(path, {"xstack": "stack"}) == ["xstack.split"]
    assert netlists.resistor_only_nets(path, {"xother": "missing"}) == []


def test_self_heating_off_on_every_hbt_kind():
    text = ("xq1 c b e gnd npn13G2 Nx=1  $ core\n"
            "XQtail1 tail vbn etail gnd npn13G2v Nx=1 le=1u\n"
            "xq2 c b e gnd npn13G2l Nx=1\n"
            "xr1 a b gnd rppd w=1u l=2u  $ not an npn13G2\n")
    lines = netlists.without_self_heating(text).splitlines()
    assert lines[0] == "xq1 c b e gnd npn13G2 selft=0 Nx=1  $ core"
    assert lines[1] == "XQtail1 tail vbn etail gnd npn13G2v selft=0 Nx=1 le=1u"
    assert lines[2] == "xq2 c b e gnd npn13G2l selft=0 Nx=1"
    assert lines[3] == "xr1 a b gnd rppd w=1u l=2u  $ not an npn13G2"
