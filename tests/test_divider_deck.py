import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "divider"))

import divider  # noqa: E402


def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt sg13g2_dfrbpq_1 q clk d reset_b vdd vss\n.ends\n")
    return path


def placed(text):
    return [line.split()[0] for line in text.splitlines() if line.split() and line.split()[0].startswith("x")]


def test_reference_deck_keeps_only_iref_and_its_pump_input(tmp_path):
    whole = divider.deck("header.spice", netlist(tmp_path), 7.2e9, 0, "")
    alone = divider.reference_deck(whole)
    assert {"xiref", "xdiv8", "xdiv1", "xdetector", "xhalf_fb"} <= set(placed(whole))
    assert placed(alone) == ["xiref", "xpump_in"]
    assert "* left out: xdiv1 d1 div vdd 0 tspc_div4" in alone
    assert "vsupply_cc vcc_source 0 {vcc}" in alone and "\nop\n" in alone


def test_seed_takes_the_reference_nets_only():
    state = {"vbn": 0.997, "ibcp": 0.61, "xiref.pg": 1.4, "xiref.xq1.s1": 0.2, "div": 1.26, "xdiv1.bfb": 0.0}
    assert divider.reference_seed(state) == {"vbn": 0.997, "ibcp": 0.61, "xiref.pg": 1.4, "xiref.xq1.s1": 0.2}


def test_seed_holds_the_first_pass_only(tmp_path):
    text = divider.deck("header.spice", netlist(tmp_path), 7.2e9, 0, "", seed={"vbn": 0.997, "xiref.pg": 1.4})
    assert ".nodeset v(vbn)=0.997" in text and ".nodeset v(xiref.pg)=1.4" in text
    assert ".ic " not in text and "xdetector dnq div" in text


def test_pinned_run_takes_ic_and_no_nodeset(tmp_path):
    text = divider.deck("header.spice", netlist(tmp_path), 9.2e9, 5e-9, "run.txt", state={"div": 1.26})
    assert ".ic v(div)=1.26" in text and ".nodeset" not in text
    assert "tran " in text and "xdetector dnq" in text
