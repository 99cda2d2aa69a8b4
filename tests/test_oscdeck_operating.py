"""The operating-point decks' solver settings and the log check that sends a lost deck to the next setting."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import oscdeck  # noqa: E402

DECK = "title\nr1 a 0 1k\n.control\nop\nprint all\n.endc\n.end\n"


def test_first_setting_leaves_the_deck_as_it_is():
    assert oscdeck.OPERATING_SETTINGS[0] == ""
    assert oscdeck.with_setting(DECK, "") == DECK


def test_a_setting_goes_before_the_control_block():
    text = oscdeck.with_setting(DECK, ".options gmin=1e-11")
    assert text.index(".options gmin=1e-11") < text.index(".control")
    assert text.count(".control") == 1


def test_settings_differ():
    assert len(set(oscdeck.OPERATING_SETTINGS)) == len(oscdeck.OPERATING_SETTINGS) >= 3


def test_a_nan_node_is_a_failed_run():
    assert oscdeck.simulation_error("vccb = -nan\n")
    assert oscdeck.simulation_error("xbank_i.tap1 = nan\n")
    assert not oscdeck.simulation_error("vccb = 2.0362494344e+00\n")


def test_the_failed_op_message_is_a_failed_run():
    assert oscdeck.simulation_error("Error: The operating point could not be simulated successfully.\n")
