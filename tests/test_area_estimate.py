import importlib.util
import shutil
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("area_estimate", ROOT / "benches" / "area" / "estimate.py")
estimate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(estimate)

DETECTOR_CELLS = {"sg13g2_dfrbpq_1": 3, "sg13g2_nand2_1": 5, "sg13g2_inv_1": 9, "sg13g2_nor2_1": 1,
                  "sg13g2_xnor2_1": 1}
PUMP_INVERTERS = {"sg13g2_inv_1": 3, "sg13g2_inv_8": 4}


def bank_layout(path, width=100.0, height=200.0):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("bank")
    top.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))
    return path


def cells_with(tmp_path, cell, line):
    cells = tmp_path / "cells"
    shutil.copytree(ROOT / "cells", cells)
    text = (cells / f"{cell}.sp").read_text()
    (cells / f"{cell}.sp").write_text(text.replace("\n.ends", f"\n{line}\n.ends", 1))
    return cells


# STANDARD CELLS FROM THE KIT
def test_kit_lef_gives_the_inverter():
    assert estimate.standard_cell_areas()["sg13g2_inv_1"] == pytest.approx(1.44 * 3.78)


def test_detector_and_pump_cells_count():
    areas = estimate.standard_cell_areas()
    for cell, used in (("pfd", DETECTOR_CELLS), ("cp", PUMP_INVERTERS)):
        without = {name: area for name, area in areas.items() if name not in used}
        with pytest.raises(estimate.AreaError, match="no footprint for the model sg13g2_"):
            estimate.device_area(cell, without)
        assert sum(count * areas[name] for name, count in used.items()) < estimate.device_area(cell, areas)


def test_missing_lef_fails(tmp_path):
    with pytest.raises(estimate.AreaError, match="no standard cell LEF"):
        estimate.standard_cell_areas(tmp_path / "nokit.lef")


def test_lef_cell_without_size_fails(tmp_path):
    lef = tmp_path / "cells.lef"
    lef.write_text("MACRO sg13g2_inv_1\n  CLASS CORE ;\nEND sg13g2_inv_1\n")
    with pytest.raises(estimate.AreaError, match="no size for sg13g2_inv_1"):
        estimate.standard_cell_areas(lef)


# UNKNOWN MODELS
def test_unknown_model_raises(tmp_path):
    cells = cells_with(tmp_path, "pfd", "xodd a b gnd nokit_fet w=1u l=1u")
    with pytest.raises(estimate.AreaError, match="xodd in pfd: no footprint for the model nokit_fet"):
        estimate.device_area("pfd", estimate.standard_cell_areas(), cells)


def test_unknown_model_fails_the_estimate(tmp_path, capsys):
    cells = cells_with(tmp_path, "lpf", "xodd a b gnd nokit_fet w=1u l=1u")
    bank = bank_layout(tmp_path / "bank.gds")
    assert estimate.main(["--cells", str(cells), "--bank", str(bank)]) == 1
    assert "nokit_fet" in capsys.readouterr().err


def test_device_without_size_raises():
    with pytest.raises(estimate.AreaError, match="cap_cmim without w and l"):
        estimate.footprint("cap_cmim", {"w": 10.0}, {})


def test_rhigh_takes_the_rppd_outline():
    values = {"w": 0.5, "l": 6.0}
    assert estimate.footprint("rhigh", values, {}) == estimate.footprint("rppd", values, {})


# DRAWN BANK
def test_bank_area_is_its_bounding_box(tmp_path):
    assert estimate.drawn_area(bank_layout(tmp_path / "bank.gds")) == pytest.approx(20000.0)


def test_missing_bank_layout_fails(tmp_path, capsys):
    assert estimate.main(["--bank", str(tmp_path / "bank.gds")]) == 1
    assert "no bank layout" in capsys.readouterr().err


def test_estimate_scales_by_the_drawn_bank(tmp_path, capsys):
    areas = estimate.standard_cell_areas()
    bank = bank_layout(tmp_path / "bank.gds")
    assert estimate.main(["--bank", str(bank)]) == 0
    printed = capsys.readouterr().out
    factor = 20000.0 / estimate.device_area("bank", areas)
    assert f"drawn over device area on the bank: {factor:.2f}" in printed
    total = sum(estimate.device_area(cell, areas) * count for cell, count in estimate.placements().items()
                if cell not in ("bank", "coil"))
    assert f"every placed cell but the banks and coils: {total * factor:.0f} um2" in printed
