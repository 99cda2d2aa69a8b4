import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
os.environ.setdefault("PDK_ROOT", "/opt/pdk")

import oscdeck  # noqa: E402
from conftest import walk_cells  # noqa: E402

CELLS = """.subckt tail c b e gnd
xq1 c b e gnd npn13G2 Nx=1
xq2 c b e gnd npn13G2l Nx=1
xq3 c b m gnd npn13G2v Nx=1 le=1u
xr1 m e gnd rppd w=1u l=2u
xm1 c b e gnd sg13_hv_nmos w=1u l=0.45u
.ends
"""


def walked(tmp_path):
    return walk_cells(tmp_path, CELLS, ("xtail", ["vcc", "vbn", "0", "0"], "tail"))


def test_npn13g2v_is_a_kind_of_its_own(tmp_path):
    kinds = {path: kind for path, kind, _ in walked(tmp_path)}
    assert kinds == {"xtail.xq1": "npn", "xtail.xq2": "npn", "xtail.xq3": "npnv", "xtail.xm1": "hv"}
    assert oscdeck.device_kind("npn13g2v_5t") == "npnv"
    assert oscdeck.device_kind("npn13g2x") is None


def test_peak_and_mean_labels(tmp_path):
    devices = walked(tmp_path)
    peaks = dict(oscdeck.peak_expressions(devices))
    means = dict(oscdeck.mean_expressions(devices))
    assert peaks["vce xtail.xq1"] == "v(vcc)-0"
    assert peaks["vcev xtail.xq3"] == "v(vcc)-v(xtail.m)"
    assert means["vcev_mean xtail.xq3"] == "v(vcc)-v(xtail.m)"
    assert "vce xtail.xq3" not in peaks and "vce_mean xtail.xq3" not in means
    assert {"hv_vds xtail.xm1", "hv_vgd xtail.xm1"} <= set(peaks)


def test_worst_peak_of_each_label():
    log = "peak vce xqvco.xq1a 1.45\npeak vcev xqvco.xq3a 1.62\npeak vce xoutbuf_i.xqn1 1.51\nmean vcev_mean xqvco.xq3a 1.4\n"
    assert oscdeck.read_peaks(log) == {"vce": (1.51, "xoutbuf_i.xqn1"), "vcev": (1.62, "xqvco.xq3a")}
    assert oscdeck.read_peaks(log, "mean") == {"vcev_mean": (1.4, "xqvco.xq3a")}
