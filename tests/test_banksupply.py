"""Reading banksupply's ngspice logs and breaking its loop in the netlist."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "banksupply"))

import banksupply  # noqa: E402
from oscdeck import BenchError  # noqa: E402

OPERATING_LOG = """
Note: No compatibility mode selected!


Circuit: banksupply operating point

Doing analysis at TEMP = -40.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
out_v = 2.0489893933e+00
vcc_v = 2.4996054952e+00
cell_ma = 4.2961253389e-01
load_ma = 3.7928131448e-01
tap1_v = 8.9523598348e-01
tap6_v = 1.9091556754e+00
Note: Simulation executed from .control section
"""

LOOP_LOG = """
Circuit: banksupply loop gain

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

No. of Data Rows : 241
crossover           =  5.712516e+06
crossing_phase      =  -1.053716e+02
low_gain            =  5.912973e+01
"""


# LOG VALUES

def test_operating_point_values():
    values = banksupply.printed(OPERATING_LOG, ["out_v", "vcc_v", "cell_ma", "load_ma", "tap1_v", "tap6_v"])
    assert values == {"out_v": 2.0489893933, "vcc_v": 2.4996054952, "cell_ma": 0.42961253389,
                      "load_ma": 0.37928131448, "tap1_v": 0.89523598348, "tap6_v": 1.9091556754}
    assert all(isinstance(value, float) for value in values.values())


def test_measure_values_with_padding():
    values = banksupply.printed(LOOP_LOG, ["crossover", "crossing_phase", "low_gain"])
    assert values == {"crossover": 5.712516e6, "crossing_phase": -105.3716, "low_gain": 59.12973}


def test_only_the_names_asked_for():
    assert banksupply.printed(OPERATING_LOG, ["tap6_v"]) == {"tap6_v": 1.9091556754}
    assert banksupply.printed(OPERATING_LOG, []) == {}


def test_every_missing_name_is_listed():
    with pytest.raises(BenchError, match="^no crossover, low_gain in the log$"):
        banksupply.printed(OPERATING_LOG, ["out_v", "crossover", "low_gain"])


def test_a_value_inside_a_line_is_not_read():
    # "Doing analysis at TEMP = ..." holds name = value, but not at the start of its line.
    with pytest.raises(BenchError, match="no TEMP"):
        banksupply.printed(OPERATING_LOG, ["TEMP"])


def test_a_longer_name_does_not_stand_in():
    log = "xtap1_v = 1.0\ntap1_vx = 2.0\n"
    with pytest.raises(BenchError, match="no tap1_v in the log"):
        banksupply.printed(log, ["tap1_v"])


# LOOP BREAK

DECOY = """.subckt opamp inp inn out bias vdd gnd
xmn1 a1 fb tailn gnd sg13_lv_nmos w=32u l=0.5u ng=4
.ends opamp
"""

CELL = """.subckt banksupply out vbn pd vcc gnd
xrfa out fb gnd rppd w=0.5u l=112.5u
xcff out fb cap_cmim w=36.5u l=36.5u
xmn1 d1 fb tail gnd sg13_hv_nmos w=80u l=2u ng=8  $ feedback side of the pair
xmn2 g ref tail gnd sg13_hv_nmos w=80u l=2u ng=8
.ends banksupply
"""


def netlist_file(folder, text):
    path = folder / "cells.spice"
    path.write_text(text)
    return path


def test_break_moves_the_pair_gate_and_adds_the_break(tmp_path):
    source = DECOY + CELL
    netlist = netlist_file(tmp_path, source)
    path = banksupply.loop_netlist(tmp_path, netlist)
    assert path == tmp_path / "cells_loop.spice"
    assert netlist.read_text() == source

    text = path.read_text()
    assert "xmn1 d1 fbg tail gnd sg13_hv_nmos" in text
    body = text[text.index(".subckt banksupply"):]
    lines = body.splitlines()
    assert lines[-4:] == ["lbreak fb fbg 1e9", "cbreak fbg inject 1", "vinject inject 0 dc 0 ac 1", ".ends banksupply"]


def test_break_leaves_the_rest_alone(tmp_path):
    text = banksupply.loop_netlist(tmp_path, netlist_file(tmp_path, DECOY + CELL + DECOY)).read_text()
    assert text.startswith(DECOY)
    assert text.endswith(DECOY)
    assert text.count("xmn1 a1 fb tailn") == 2
    assert "xrfa out fb gnd" in text
    assert "xcff out fb cap_cmim" in text
    assert "xmn2 g ref tail" in text


def test_break_applies_to_the_cell_as_drawn(tmp_path):
    source = (ROOT / "cells" / "banksupply.sp").read_text()
    text = banksupply.loop_netlist(tmp_path, netlist_file(tmp_path, source)).read_text()
    assert text.count("fbg") == 3
    assert text.count("lbreak fb fbg") == 1


def test_break_needs_banksupply(tmp_path):
    with pytest.raises(BenchError, match="no banksupply"):
        banksupply.loop_netlist(tmp_path, netlist_file(tmp_path, DECOY))


def test_break_needs_the_feedback_device(tmp_path):
    moved = CELL.replace("xmn1 d1 fb tail", "xmn1 d1 ref tail")
    with pytest.raises(BenchError, match="no feedback device xmn1 on fb"):
        banksupply.loop_netlist(tmp_path, netlist_file(tmp_path, DECOY + moved))
    assert not (tmp_path / "cells_loop.spice").exists()
