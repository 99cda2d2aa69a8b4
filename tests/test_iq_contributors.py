import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "iq"))

import contributors  # noqa: E402
from oscdeck import BenchError  # noqa: E402

KIT = {"npn13g2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_pmos"}

NETLIST = """* cells
.subckt qvco ip in qp qn osc_en boost vbn vcc gnd
xpass vbn osc_en vbt gnd sg13_hv_nmos w=20u l=0.45u ng=4
xq1a ip in ei gnd npn13G2 Nx=1  $ core unit
xq11a qp qn eq gnd npn13G2 Nx=1
xq13a tq vbt req gnd npn13G2 Nx=1
xrc3 ei ti gnd rppd w=10u l=0.77u
xq4a ip qp ci gnd npn13G2 Nx=1 ; coupling unit
cwvbt vbt gnd 10f
.ends qvco

.subckt bank p n vctrl b0 b1 b2 b3 vcc gnd
X0 p sp0 cap_cmim w=4.62u
+ l=4.62u
* between the continuation lines
+ mm_ok=1
X1 sp0 b0 sn0 gnd sg13_hv_nmos w=16u l=0.45u ng=4
C0 p gnd 1.2f
R0 sp0 bb0 12.5
.ends bank

.subckt divbuf inp inn outp outn vbn vcc gnd
XQp outn basep tail gnd npn13G2 Nx=2
.ends divbuf
"""


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.strip() and not line.startswith(("*", "+"))}


def test_groups_by_cell_and_name():
    assert contributors.group_of("qvco", "xq1a") == "core pairs"
    assert contributors.group_of("qvco", "xq11a") == "core pairs"
    assert contributors.group_of("qvco", "xq13a") == "tails"
    assert contributors.group_of("qvco", "xr3") == "tails"
    assert contributors.group_of("qvco", "xq4a") == "coupling pairs"
    assert contributors.group_of("qvco", "xpass") == contributors.OTHER
    assert contributors.group_of("bank", "x0") == "banks"
    assert contributors.group_of(None, "xpump_in") == contributors.OTHER


def test_all_on_leaves_the_netlist_alone():
    assert contributors.switch_off(NETLIST, KIT, set(contributors.NAMES)) == NETLIST


def test_one_group_on():
    text = contributors.switch_off(NETLIST, KIT, {"core pairs"})
    lines = lines_of(text)
    assert lines["xq1a"] == "xq1a ip in ei gnd npn13G2 Nx=1  $ core unit"
    assert lines["xq11a"] == "xq11a qp qn eq gnd npn13G2 Nx=1"
    assert lines["xq13a"].endswith("Nx=1 mm_ok=0")
    assert lines["xrc3"].endswith("l=0.77u mm_ok=0")
    assert lines["xq4a"] == "xq4a ip qp ci gnd npn13G2 Nx=1 mm_ok=0 ; coupling unit"
    assert lines["xpass"].endswith("ng=4 mm_ok=0")
    assert lines["X1"].endswith("ng=4 mm_ok=0")
    assert lines["XQp"].endswith("Nx=2 mm_ok=0")
    assert "+ mm_ok=0" in text.splitlines()
    assert "+ l=4.62u" in text.splitlines()
    for name in ("cwvbt", "C0", "R0"):
        assert lines[name] == lines_of(NETLIST)[name]


def test_bank_alone():
    text = contributors.switch_off(NETLIST, KIT, {"banks"})
    lines = lines_of(text)
    assert lines["X1"] == lines_of(NETLIST)["X1"]
    assert "+ mm_ok=1" in text.splitlines()
    assert lines["xq1a"] == "xq1a ip in ei gnd npn13G2 Nx=1 mm_ok=0 $ core unit"
    assert all(lines[name].endswith("mm_ok=0") for name in ("xq13a", "xrc3", "xpass", "XQp"))


def test_nested_cell_fails():
    nested = NETLIST + ".subckt pair a b\nxq a b e gnd npn13G2 Nx=1\n.ends pair\n.subckt wrap a b\nx1 a b pair\n.ends\n"
    with pytest.raises(BenchError):
        contributors.devices(nested, KIT)


def test_bank_source():
    assert contributors.bank_source(NETLIST) == "extracted"
    assert contributors.bank_source(NETLIST.replace("C0 p gnd 1.2f\n", "")) == "schematic"


def test_draws_kept_with_the_switch():
    text = ".param qarea='agauss(1, 0.1, (mm_ok != 1 ? 0 : 1))'\n+ delvto='agauss(0, d/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    kept = contributors.keep_draws(text)
    assert "agauss(1, 0.1, 1)*(mm_ok != 1 ? 0 : 1) + (1)*(1-(mm_ok != 1 ? 0 : 1))" in kept
    assert "agauss(0, d/sqrt(m*l*w*1e12), 1)*(mm_ok != 1 ? 0 : 1)" in kept
    with pytest.raises(BenchError):
        contributors.keep_draws(".param x='gauss(1, 0.1, 3)'")


def test_draws_of_every_hbt_kind():
    for model in ("npn13g2", "npn13g2l", "npn13g2v"):
        assert contributors.DRAWS[model] == ("q", f"q{model}", ["area"])


# WORST SAMPLE OF A RUN

def write_sample(folder, name, text):
    sample = folder / name
    sample.mkdir()
    (sample / "command.log").write_text(text)
    return sample


def test_worst_sample_is_the_largest_error(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "phase_error_deg = 0.8\ncpu_min = 2\n")
    worst = write_sample(tmp_path, "tt_sample_2", "phase_error_deg = 1.7\n")
    write_sample(tmp_path, "tt_sample_3", "phase_error_deg = 1.2\n")
    assert contributors.worst_sample(tmp_path) == worst


def test_one_sample_folder_is_taken_as_it_is(tmp_path):
    assert contributors.worst_sample(tmp_path) == tmp_path


def test_a_sample_without_its_error_fails(tmp_path):
    write_sample(tmp_path, "tt_sample_1", "phase_error_deg = 0.8\n")
    write_sample(tmp_path, "tt_sample_2", "ngspice failed on band00_state\n")
    with pytest.raises(contributors.BenchError, match="tt_sample_2"):
        contributors.worst_sample(tmp_path)


# ERRORS OF A RERUN

def test_band_errors_read_the_judged_figures(tmp_path, monkeypatch):
    table = Path(__file__).resolve().parent / "cases" / "iq" / "quadrature.txt"
    body = table.read_text().split("\n", 1)[1]
    for band in contributors.iq.BANDS:
        (tmp_path / f"band{band:02d}.txt").write_text(body)
    monkeypatch.setattr(contributors.iq, "pinned_deck", lambda setup, band, name: "")
    monkeypatch.setattr(contributors.oscdeck, "run_decks", lambda folder, decks, jobs: {})

    class Setup:
        folder = tmp_path

    errors = contributors.band_errors(Setup(), 1)
    figures = contributors.iq.judged_figures({band: contributors.iq.analyse_band(tmp_path, band)
                                              for band in contributors.iq.BANDS})
    assert sorted(errors) == sorted((band, edge) for band in contributors.iq.BANDS for edge in contributors.iq.EDGES)
    for (band, edge), value in errors.items():
        assert value == figures[f"iq_error_{edge}_deg_b{band}"]
    assert errors[(0, "rise")] != errors[(0, "fall")]


def test_band_errors_refuse_a_short_run(tmp_path, monkeypatch):
    table = Path(__file__).resolve().parent / "cases" / "iq" / "quadrature.txt"
    rows = table.read_text().split("\n")[1:]
    for band in contributors.iq.BANDS:
        kept = rows if band else rows[: len(rows) // 2]
        (tmp_path / f"band{band:02d}.txt").write_text("\n".join(kept).rstrip("\n") + "\n")
    monkeypatch.setattr(contributors.iq, "pinned_deck", lambda setup, band, name: "")
    monkeypatch.setattr(contributors.oscdeck, "run_decks", lambda folder, decks, jobs: {})

    class Setup:
        folder = tmp_path

    with pytest.raises(BenchError, match="stops at"):
        contributors.band_errors(Setup(), 1)
