import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "outbuf"))

import outbuf  # noqa: E402
from outbuf import BenchError  # noqa: E402

OMEGA = 2 * math.pi * outbuf.FREQUENCY
T = np.arange(0, 2e-9, 1e-12)

TANK_LAG = 0.2e-12
OUTPUT_LAG = 0.6e-12
OFFSET = 0.01  # of the output swing, on Q alone, to split its rising and falling skews
SPLIT = math.asin(OFFSET) / OMEGA

VECTORS = ["v(ip)", "v(in)", "v(qp)", "v(qn)", "v(outi_p)", "v(outi_n)", "v(outq_p)", "v(outq_n)",
           "i(vin_ip)", "i(vsense_i)", "i(vsense_q)"]
FOLLOWER_I = "@q.xoutbuf_i.xep1.qnpn13g2[ic]"
FOLLOWER_Q = "@q.xoutbuf_q.xen1.qnpn13g2[ic]"


def synthetic_waves(t=T):
    tank_i = 0.24 * np.sin(OMEGA * t)
    tank_q = 0.24 * np.sin(OMEGA * (t - outbuf.PERIOD / 4 - TANK_LAG))
    out_i = 0.4 * np.sin(OMEGA * t)
    out_q = 0.4 * (np.sin(OMEGA * (t - outbuf.PERIOD / 4 - OUTPUT_LAG)) + OFFSET)
    return {
        "v(ip)": 2.5 + tank_i / 2, "v(in)": 2.5 - tank_i / 2,
        "v(qp)": 2.5 + tank_q / 2, "v(qn)": 2.5 - tank_q / 2,
        "v(outi_p)": 2.2 + out_i / 2, "v(outi_n)": 2.2 - out_i / 2,
        "v(outq_p)": 2.2 + out_q / 2, "v(outq_n)": 2.2 - out_q / 2,
        "i(vin_ip)": 1e-4 * np.cos(OMEGA * t),
        "i(vsense_i)": np.full(t.size, 4.5e-3), "i(vsense_q)": np.full(t.size, 4.6e-3),
        FOLLOWER_I: 80e-6 * (1 + 0.5 * np.sin(OMEGA * t)),
        FOLLOWER_Q: 80e-6 * (1 + 0.5 * np.sin(OMEGA * t)),
    }


def write_table(path, t, waves, vectors=VECTORS):
    rows = [" ".join(f"{time:.10e} {waves[vector][row]:.10e}" for vector in vectors) for row, time in enumerate(t)]
    path.write_text("\n".join(rows) + "\n")


# ANALYSIS

def test_output_skews_differ_by_edge_and_from_the_tanks():
    figures = outbuf.analyse(T, synthetic_waves(), [])
    assert figures["skew_rise_ps"] == pytest.approx((OUTPUT_LAG - SPLIT) * 1e12, abs=2e-3)
    assert figures["skew_fall_ps"] == pytest.approx((OUTPUT_LAG + SPLIT) * 1e12, abs=2e-3)
    assert figures["tank_skew_rise_ps"] == pytest.approx(TANK_LAG * 1e12, abs=2e-3)
    assert figures["tank_skew_fall_ps"] == pytest.approx(TANK_LAG * 1e12, abs=2e-3)


# A skew read from the tanks or from one edge alone lands at least this far from the figure above.
def test_case_separates_the_slips():
    assert abs(OUTPUT_LAG - SPLIT - TANK_LAG) > 0.1e-12
    assert abs(OUTPUT_LAG + SPLIT - TANK_LAG) > 0.1e-12
    assert 2 * SPLIT > 0.1e-12


def test_other_figures():
    figures = outbuf.analyse(T, synthetic_waves(), [])
    assert figures["tank_peak_v"] == pytest.approx(0.12, rel=1e-3)
    assert figures["swing_per_side_v"] == pytest.approx(0.4, rel=1e-3)
    assert figures["common_mode_v"] == pytest.approx(2.2, abs=1e-6)
    assert figures["supply_i_ma"] == pytest.approx(4.5)
    assert figures["supply_q_ma"] == pytest.approx(4.6)
    assert figures["vce_peak_v"] == 0.0


# FOLLOWER CURRENTS
# One follower dips to 4 uA of its 80 uA mean; the other never falls below 30 uA but swings harder against its
# 200 uA mean, so the least current and the least share come from different followers.

def dipping(t=T):
    return 80e-6 * (1 + 0.95 * np.cos(OMEGA * t))


def swinging(t=T):
    return 30e-6 + 170e-6 * (1 + np.sin(OMEGA * t))


def test_follower_currents_of_one_dipping_follower():
    waves = synthetic_waves()
    waves[FOLLOWER_I] = dipping()
    figures = outbuf.analyse(T, waves, [])
    assert figures["follower_least_ua"] == pytest.approx(4.0, abs=0.05)
    assert figures["follower_mean_ua"] == pytest.approx(80.0, rel=1e-3)
    assert figures["follower_least_share"] == pytest.approx(0.05, abs=1e-3)


@pytest.mark.parametrize("order", [(FOLLOWER_I, FOLLOWER_Q), (FOLLOWER_Q, FOLLOWER_I)])
def test_least_current_and_least_share_in_both_orders(order):
    waves = synthetic_waves()
    waves[order[0]] = np.full(T.size, 20e-6)
    waves[order[1]] = swinging()
    figures = outbuf.analyse(T, waves, [])
    assert figures["follower_least_ua"] == pytest.approx(20.0, abs=1e-6)
    assert figures["follower_mean_ua"] == pytest.approx(110.0, rel=1e-3)
    assert figures["follower_least_share"] == pytest.approx(30 / 200, rel=1e-3)


def test_run_without_follower_current_is_refused():
    waves = synthetic_waves()
    del waves[FOLLOWER_I], waves[FOLLOWER_Q]
    with pytest.raises(BenchError, match="no follower"):
        outbuf.analyse(T, waves, [])


def test_garbled_follower_current_is_refused():
    waves = synthetic_waves()
    waves[FOLLOWER_Q] = waves[FOLLOWER_Q].copy()
    waves[FOLLOWER_Q][100] = np.nan
    with pytest.raises(BenchError, match="not finite"):
        outbuf.analyse(T, waves, [])


def test_follower_without_current_is_refused():
    waves = synthetic_waves()
    waves[FOLLOWER_I] = np.zeros(T.size)
    with pytest.raises(BenchError, match="no mean current"):
        outbuf.analyse(T, waves, [])


def judged(share):
    figures = {"vce_peak_v": 1.0, "iref_vce_peak_v": 1.0, "vcev_peak_v": 1.0, "rise_20_80_ps": 15.0,
               "fall_20_80_ps": 15.0, "supply_i_ma": 5.0, "supply_q_ma": 5.0, "follower_least_share": share}
    return outbuf.limits_broken("slow", figures)


def test_follower_cut_off_breaks_the_bench():
    assert judged(0.099) == ["slow: a follower falls to 0.099 of its mean current"]
    assert judged(0.101) == []


def test_deck_reads_every_input_follower():
    subckts = outbuf.read_cell(outbuf.ROOT / "cells" / "outbuf.sp")
    found = outbuf.followers(subckts)
    inputs = subckts["outbuf"]["ports"][:2]
    bases = {name: nodes[1] for name, nodes, _ in subckts["outbuf"]["instances"]}
    assert found and len(found) % 4 == 0
    assert {path.split(".")[0] for path in found} == {"xoutbuf_i", "xoutbuf_q"}
    assert all(bases[path.split(".")[1]] in inputs for path in found)
    assert all(vector.startswith(f"@q.{path}.qnpn13g2") and vector.endswith("[ic]") for path, vector in found.items())
    text, vectors = outbuf.transient_deck("tt", None, outbuf.ROOT / "cells" / "outbuf.sp", [])
    assert set(found.values()) <= set(vectors)
    assert "save all " + " ".join(found.values()) in text


def test_cell_without_followers_is_refused(tmp_path):
    cell = tmp_path / "outbuf.sp"
    cell.write_text(".subckt outbuf inp inn outp outn vbn vcc gnd\nXR1 inp gnd gnd rppd w=1u l=1u\n.ends outbuf\n")
    with pytest.raises(BenchError, match="no input follower"):
        outbuf.followers(outbuf.read_cell(cell))


def test_device_peaks():
    waves = synthetic_waves()
    waves["v(cq)"] = np.full(T.size, 2.5)
    waves["v(eq)"] = 1.2 + 0.1 * np.sin(OMEGA * T)
    devices = [("xoutbuf_i.q1", "npn", ["cq", "outi_p", "eq"]), ("xiref.q2", "npn", ["cq", "vbn", "0"])]
    figures = outbuf.analyse(T, waves, devices)
    assert figures["vce_peak_v"] == pytest.approx(1.4, abs=1e-3)
    assert figures["iref_vce_peak_v"] == pytest.approx(2.5)


# SEED COLLECTION

def seed_figures():
    skews = {1: (0.4, -0.3), 2: (-0.2, 0.9), 3: (0.1, -0.5)}
    return {seed: {"skew_rise_ps": rise, "skew_fall_ps": fall, "tank_skew_rise_ps": 0.01 * seed,
                   "tank_skew_fall_ps": -0.01 * seed} for seed, (rise, fall) in skews.items()}


def test_seed_skews_hold_both_edges():
    figures = outbuf.seed_skews(seed_figures())
    assert figures["skew_rise_rms_ps"] == pytest.approx(math.sqrt((0.16 + 0.04 + 0.01) / 3))
    assert figures["skew_fall_rms_ps"] == pytest.approx(math.sqrt((0.09 + 0.81 + 0.25) / 3))
    assert figures["skew_rise_worst_ps"] == pytest.approx(0.4)
    assert figures["skew_fall_worst_ps"] == pytest.approx(0.9)
    assert figures["skew_fall_worst_deg"] == pytest.approx(outbuf.degrees(0.9e-12))
    assert figures["skew_fall_ps_s2"] == pytest.approx(0.9)
    assert figures["tank_skew_fall_ps_s3"] == pytest.approx(-0.03)
    assert len(figures) == 3 * 4 + 2 * 4


def test_repeated_fall_skew_is_refused():
    figures = seed_figures()
    figures[3]["skew_fall_ps"] = figures[1]["skew_fall_ps"]
    with pytest.raises(BenchError, match="fall"):
        outbuf.seed_skews(figures)


def test_no_seeds_is_refused():
    with pytest.raises(BenchError, match="no mismatch seeds"):
        outbuf.seed_skews({})


# DATA FILES

def test_read_wave_keeps_the_judged_window(tmp_path):
    t = np.arange(0, outbuf.TSTOP + 0.5e-12, 1e-12)
    write_table(tmp_path / "wave.txt", t, synthetic_waves(t))
    time, waves = outbuf.read_wave(tmp_path / "wave.txt", VECTORS)
    assert time[0] == pytest.approx(outbuf.TSTOP - outbuf.WINDOW, abs=1e-12)
    assert time[-1] == pytest.approx(outbuf.TSTOP)
    assert list(waves) == VECTORS


def test_replay_cut_short_is_refused(tmp_path):
    stop = 3e-9
    t = np.arange(0, 2.5e-9, 1e-12)
    write_table(tmp_path / "recorded.txt", t, synthetic_waves(t))
    with pytest.raises(BenchError, match="stops"):
        outbuf.read_wave(tmp_path / "recorded.txt", VECTORS, stop)


def test_replay_to_its_stop_is_read(tmp_path):
    stop = 3e-9
    t = np.arange(0, stop + 0.5e-12, 1e-12)
    write_table(tmp_path / "recorded.txt", t, synthetic_waves(t))
    time, _ = outbuf.read_wave(tmp_path / "recorded.txt", VECTORS, stop)
    assert time[0] == pytest.approx(stop - outbuf.WINDOW, abs=1e-12)


def test_missing_data_is_refused(tmp_path):
    with pytest.raises(ValueError):
        outbuf.read_wave(tmp_path / "absent.txt", VECTORS)


def test_old_data_is_cleared(tmp_path):
    (tmp_path / "tt_nominal.txt").write_text("old\n")
    (tmp_path / "tt_admittance.log").write_text("kept\n")
    (tmp_path / "other.txt").write_text("kept\n")
    outbuf.clear_data(tmp_path, ["tt_nominal", "tt_admittance", "tt_seed01"])
    assert not (tmp_path / "tt_nominal.txt").exists()
    assert (tmp_path / "tt_admittance.log").exists()
    assert (tmp_path / "other.txt").exists()
