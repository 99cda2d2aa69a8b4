import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "cml"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import crossings  # noqa: E402
import device_peaks  # noqa: E402
import oscdeck  # noqa: E402
from conftest import walk_cells  # noqa: E402

CELLS = """.subckt fold in out vcc gnd
xpd gate gate vcc vcc sg13_hv_pmos w=8u l=0.45u
xpf fold gate vcc vcc sg13_hv_pmos w=2u l=0.45u
xnd fold fold gnd gnd sg13_hv_nmos w=1u l=0.45u
xpo out fold vcc vcc sg13_lv_pmos w=1u l=0.13u
.ends
"""


def walked(tmp_path):
    return walk_cells(tmp_path, CELLS, ("xfold", ["in", "out", "vcc", "0"], "fold"))


# DECK EXPRESSIONS

def test_junction_expressions_use_the_body(tmp_path):
    peaks = dict(oscdeck.peak_expressions(walked(tmp_path)))
    assert peaks["hv_vdb xfold.xpf"] == "abs(v(xfold.fold)-v(vcc))"
    assert peaks["hv_vdb xfold.xnd"] == "abs(v(xfold.fold)-0)"
    assert peaks["lv_vdb xfold.xpo"] == "abs(v(out)-v(vcc))"
    assert "hv_vsb xfold.xpf" not in peaks  # source on the body


def test_mos_without_a_body_is_an_error():
    with pytest.raises(oscdeck.BenchError):
        list(oscdeck.peak_expressions([("xm", "hv", ["d", "g", "s"])]))


# PEAKS FROM THE LOGS

def logs_with(fold_first, fold_second):
    lines = ["peak hv_vdb xfold.xpd 1.1", "peak hv_vdb xfold.xnd 0.9", "peak lv_vdb xfold.xpo 1.2"]
    return ["\n".join(lines + [f"peak hv_vdb xfold.xpf {fold_first}"]) + "\n",
            f"peak hv_vdb xfold.xpf {fold_second}\n"]


def test_junction_peak_is_the_worst_of_the_logs_in_either_order(tmp_path):
    devices = walked(tmp_path)
    for first, second in ((2.11, 1.4), (1.4, 2.11)):
        peaks = oscdeck.junction_peaks(logs_with(first, second), devices)
        assert peaks["xfold.xpf"] == ("hv", 2.11, 0.0)
    assert peaks["xfold.xnd"] == ("hv", 0.9, 0.0)
    assert peaks["xfold.xpo"] == ("lv", 1.2, 0.0)


def test_missing_or_garbled_junction_line_is_an_error(tmp_path):
    devices = walked(tmp_path)
    logs = logs_with(2.0, 1.0)
    with pytest.raises(oscdeck.BenchError, match="xfold.xnd"):
        oscdeck.junction_peaks([log.replace("peak hv_vdb xfold.xnd 0.9\n", "") for log in logs], devices)
    with pytest.raises(oscdeck.BenchError, match="xfold.xpf"):
        oscdeck.junction_peaks([log.replace("xfold.xpf 2.0", "xfold.xpf nan").replace("xfold.xpf 1.0", "xfold.xpf nan")
                                for log in logs], devices)
    with pytest.raises(oscdeck.BenchError):
        oscdeck.junction_peaks([], devices)


# JUDGEMENT

def test_hv_is_judged_against_the_io_supply_and_lv_against_the_card():
    assert oscdeck.JUNCTION_MAX == {"hv": 3.3, "lv": 1.6}
    assert oscdeck.junction_faults({"a": ("hv", 3.2, 0.0), "b": ("lv", 1.5, 1.55)}) == []
    faults = oscdeck.junction_faults({"a": ("hv", 3.4, 0.0), "b": ("lv", 0.0, 1.7), "c": ("hv", 2.0, 1.0)})
    assert len(faults) == 2
    assert "a has 3.400 V from drain" in faults[0]
    assert "b has 1.700 V from source" in faults[1]


def test_report_names_the_worst_of_each_kind(capsys):
    peaks = {"x.a": ("hv", 2.1, 0.3), "x.b": ("hv", 1.2, 0.5), "x.c": ("lv", 1.1, 0.2), "x.d": ("lv", 0.4, 0.9)}
    assert oscdeck.report_junctions(peaks, listed=1.6) == []
    out = capsys.readouterr().out
    assert "mos_vdb_peak_v = 2.1\n" in out and "mos_vsb_peak_v = 0.5\n" in out
    assert "lv_vdb_peak_v = 1.1\n" in out and "lv_vsb_peak_v = 0.9\n" in out
    assert "# x.a junctions to body: drain 2.100 V, source 0.300 V" in out
    assert "# x.b junctions" not in out


def test_report_returns_the_faults(capsys):
    faults = oscdeck.report_junctions({"x.a": ("hv", 3.5, 0.0)})
    assert len(faults) == 1 and "x.a" in faults[0]
    assert "x.a" in capsys.readouterr().err


# CML DEVICE PEAKS

def test_cml_bench_reads_the_fold_junctions():
    t = np.linspace(0, 1e-9, 101)
    swing = 0.1 * np.sin(2 * np.pi * 4e9 * t)
    voltage = {"vcc": np.full(t.size, 2.5), "0": np.zeros(t.size), "gate": 1.4 + swing, "fold": 0.5 + swing}
    found = [("qsign", "xsign.xpfp", "hv", ["fold", "gate", "vcc", "vcc"]),
             ("qsign", "xsign.xndp", "hv", ["fold", "fold", "0", "0"]),
             ("qsign", "xsign.xswapped", "hv", ["vcc", "gate", "fold", "vcc"])]
    result, junctions = device_peaks.device_figures(found, voltage)
    assert junctions["xsign.xpfp"] == pytest.approx(("hv", 2.1, 0.0), abs=1e-3)
    assert junctions["xsign.xndp"] == pytest.approx(("hv", 0.6, 0.0), abs=1e-3)
    assert junctions["xsign.xswapped"] == pytest.approx(("hv", 0.0, 2.1), abs=1e-3)
    assert result["qsign_hv_vdb_max"] == pytest.approx(2.1, abs=1e-3)
    assert result["qsign_hv_vsb_max"] == pytest.approx(2.1, abs=1e-3)
    with pytest.raises(oscdeck.BenchError):
        device_peaks.device_figures([("qsign", "xsign.xm", "hv", ["fold", "gate", "vcc"])], voltage)


def test_cml_bench_walks_every_fold_with_its_body():
    found = {path: (kind, terminals) for _, path, kind, terminals in device_peaks.devices()}
    assert found["xls.xpfp"] == ("hv", ["xls.foldp", "xls.gatep", "vcc", "vcc"])
    assert found["xsign.xpfn"] == ("hv", ["xsign.foldn", "xsign.gaten", "vcc", "vcc"])


# CROSSINGS

def osc_figures(**changes):
    values = {"vce_operating_v": 1.4, "vce_peak_v": 1.5, "vcev_operating_v": 1.6, "vcev_peak_v": 1.8,
              "mos_vds_peak_v": 2.4, "mos_vgd_peak_v": 2.5, "lv_vds_peak_v": 1.2, "lv_vgd_peak_v": 1.1,
              "mos_vdb_peak_v": 2.6, "mos_vsb_peak_v": 2.2, "lv_vdb_peak_v": 1.2, "lv_vsb_peak_v": 0.3}
    values.update(changes)
    return values


def test_crossing_judges_the_junctions():
    assert crossings.device_peaks(osc_figures(), "slow_cold")[1]
    assert not crossings.device_peaks(osc_figures(mos_vsb_peak_v=3.4), "slow_cold")[1]
    assert not crossings.device_peaks(osc_figures(lv_vdb_peak_v=1.7), "slow_cold")[1]
    values = osc_figures()
    del values["mos_vdb_peak_v"]
    with pytest.raises(crossings.Missing):
        crossings.device_peaks(values, "slow_cold")
