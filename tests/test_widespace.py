"""The wide-line space check of the bank layout, on small drawn cases."""
import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import widespace  # noqa: E402


def drawn(path, boxes, layer=(8, 0)):
    """A one-cell GDS with the given boxes (um) on one layer."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


RAIL = (0.0, 0.0, 10.0, 0.5)  # 0.5 um wide, wider than M1.e's 0.3 um


def run(path, capsys):
    code = widespace.main([path])
    return code, capsys.readouterr().out


def test_gap_between_shapes_is_found(tmp_path, capsys):
    code, out = run(drawn(tmp_path / "a.gds", [RAIL, (2.0, 0.7, 7.0, 0.86)]), capsys)
    assert code == 1
    assert "M1.e: 1 gaps" in out


def test_gap_inside_one_shape_is_found(tmp_path, capsys):
    # the narrow line is strapped to the rail at its left end, as the gate feed's ring was
    boxes = [RAIL, (2.0, 0.7, 7.0, 0.86), (2.0, 0.5, 2.4, 0.7)]
    code, out = run(drawn(tmp_path / "b.gds", boxes), capsys)
    assert code == 1
    assert "M1.e: 1 gaps" in out


def test_strap_over_the_whole_foot_leaves_no_gap(tmp_path, capsys):
    boxes = [RAIL, (2.0, 0.7, 7.0, 0.86), (2.0, 0.5, 7.0, 0.8)]
    code, out = run(drawn(tmp_path / "c.gds", boxes), capsys)
    assert code == 0
    assert "widespace findings = 0" in out


@pytest.mark.parametrize(
    "boxes",
    [
        [RAIL, (2.0, 0.72, 7.0, 0.88)],  # space of 0.22 um
        [RAIL, (2.0, 0.7, 2.9, 0.86)],  # run of 0.9 um
        [(0.0, 0.0, 10.0, 0.3), (2.0, 0.5, 7.0, 0.66)],  # line of 0.3 um is not wider than 0.3 um
    ],
)
def test_legal_spaces_are_not_found(tmp_path, capsys, boxes):
    code, out = run(drawn(tmp_path / "d.gds", boxes), capsys)
    assert code == 0, out


def test_metal2_uses_the_metaln_rule(tmp_path, capsys):
    # 0.23 um passes M1.e but not Mn.e (0.24 um beside lines wider than 0.39 um)
    boxes = [RAIL, (2.0, 0.73, 7.0, 0.93)]
    code, out = run(drawn(tmp_path / "e.gds", boxes, layer=(10, 0)), capsys)
    assert code == 1
    assert "M2.e: 1 gaps" in out


def test_missing_layout_fails(tmp_path, capsys):
    assert widespace.main([str(tmp_path / "none.gds")]) == 2


def test_missing_rule_fails(tmp_path, capsys):
    table = tmp_path / "rules.json"
    table.write_text(json.dumps({"drc_rules": {"M1_e": 0.22}}))
    path = drawn(tmp_path / "f.gds", [RAIL])
    assert widespace.main([path, "--rules", str(table)]) == 2
    out, err = capsys.readouterr()
    assert "M1_e" in err
    assert out == ""


def test_missing_rule_table_fails(tmp_path):
    path = drawn(tmp_path / "g.gds", [RAIL])
    assert widespace.main([path, "--rules", str(tmp_path / "none.json")]) == 2
