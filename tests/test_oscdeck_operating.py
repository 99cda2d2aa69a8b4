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


SEEDED = "title\nr1 a 0 1k\n" + oscdeck.BANK_SUPPLY_SEED + "\n.control\nop\nprint all\n.endc\n.end\n"


def test_the_bank_supply_seed_can_be_left_out():
    text = oscdeck.with_setting(SEEDED, oscdeck.WITHOUT_BANK_SUPPLY_SEED)
    assert oscdeck.BANK_SUPPLY_SEED not in text
    assert text == DECK


def fake_runs(lost):
    """run_each that loses the decks named in lost on every setting, unless the deck carries a neighbour seed."""
    calls = []

    def run_each(folder, decks, jobs):
        calls.append([name for name, _ in decks])
        found, failed = {}, set()
        for name, text in decks:
            if name in lost and "NEIGHBOUR" not in text:
                failed.add(name)
                found[name] = "vctrl = nan\n"
            else:
                found[name] = f"vctrl = 0.6\nnode_{name} = 1.0\n"
        return found, failed
    return run_each, calls


def test_a_deck_lost_on_every_setting_takes_its_neighbours_state(monkeypatch):
    run_each, calls = fake_runs({"b"})
    monkeypatch.setattr(oscdeck, "run_each", run_each)
    seeds = []

    def neighbour_seed(name, text, state):
        seeds.append((name, state))
        return text + "* NEIGHBOUR\n"

    logs = oscdeck.operating_logs("folder", [("a", SEEDED), ("b", SEEDED), ("c", SEEDED)], 2, neighbour_seed)
    assert sorted(logs) == ["a", "b", "c"]
    assert len(calls) == len(oscdeck.OPERATING_SETTINGS) + 1
    assert seeds == [("b", {"vctrl": 0.6, "node_a": 1.0})]


def test_without_a_neighbour_a_lost_deck_stops_the_bench(monkeypatch):
    run_each, _ = fake_runs({"a"})
    monkeypatch.setattr(oscdeck, "run_each", run_each)
    try:
        oscdeck.operating_logs("folder", [("a", SEEDED)], 1, lambda name, text, state: text + "* NEIGHBOUR\n")
    except oscdeck.BenchError as error:
        assert "a" in str(error)
    else:
        raise AssertionError("a deck lost on every setting passed")


def test_the_setting_without_the_seed_is_skipped_where_no_deck_has_it(monkeypatch):
    run_each, calls = fake_runs({"a"})
    monkeypatch.setattr(oscdeck, "run_each", run_each)
    try:
        oscdeck.operating_logs("folder", [("a", DECK)], 1)
    except oscdeck.BenchError:
        pass
    assert len(calls) == len(oscdeck.OPERATING_SETTINGS) - 1
