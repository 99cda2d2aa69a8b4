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


# RUN FOLDER

def folder_for(monkeypatch, tmp_path, **settings):
    for key in ("SIGNOFF_DIR", "HERQUA_RUN", "SIGNOFF_CORNER"):
        monkeypatch.delenv(key, raising=False)
    for key, value in settings.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(netlists, "HAND_RUNS", tmp_path / "default")
    return netlists.run_folder("divider")


def test_signoff_folder_comes_first(monkeypatch, tmp_path):
    folder = folder_for(monkeypatch, tmp_path, SIGNOFF_DIR=tmp_path / "signoff", HERQUA_RUN=tmp_path / "own",
                        SIGNOFF_CORNER="fast_wcs")
    assert folder == tmp_path / "signoff"
    assert folder.is_dir()


def test_hand_run_goes_below_herqua_run(monkeypatch, tmp_path):
    folder = folder_for(monkeypatch, tmp_path, HERQUA_RUN=tmp_path / "own", SIGNOFF_CORNER="fast_wcs")
    assert folder == tmp_path / "own" / "divider" / "fast_wcs"
    assert folder.is_dir()


def test_two_runs_at_one_corner_keep_their_own_folders(monkeypatch, tmp_path):
    first = folder_for(monkeypatch, tmp_path, HERQUA_RUN=tmp_path / "first", SIGNOFF_CORNER="slow_cold")
    second = folder_for(monkeypatch, tmp_path, HERQUA_RUN=tmp_path / "second", SIGNOFF_CORNER="slow_cold")
    assert first != second


def test_plain_shell_takes_the_default_at_tt(monkeypatch, tmp_path):
    assert folder_for(monkeypatch, tmp_path) == tmp_path / "default" / "divider" / "tt"
    assert folder_for(monkeypatch, tmp_path, HERQUA_RUN="", SIGNOFF_DIR="") == tmp_path / "default" / "divider" / "tt"


def test_crossings_give_each_crossing_its_own_run(tmp_path):
    import crossings
    folders = {crossing["name"]: crossings.environment(crossing["name"], tmp_path / crossing["name"])["HERQUA_RUN"]
               for crossing in crossings.corner.CROSSINGS}
    assert len(set(folders.values())) == len(folders) == 5
    assert folders["fast_wcs"] == str(tmp_path / "fast_wcs")
    environment = crossings.environment("fast_wcs", tmp_path)
    assert "SIGNOFF_DIR" not in environment and environment["SIGNOFF_TEMP"] == "-40"
