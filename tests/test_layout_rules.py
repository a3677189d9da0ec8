# ---------------------------------------------------------------------------
# test_layout_rules.py -- capm.10 check and Magic antenna log reader
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

import check_antenna  # noqa: E402
import check_capm  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


# ---------------------------------------------------------------------------
# capm.10
# ---------------------------------------------------------------------------

def write(path, shapes, tops=1):
    """GDS of one plate from (0, 0) to (10, 10) um with the given
    (layer, datatype, box in um) shapes."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("core")
    for index in range(1, tops):
        layout.create_cell(f"loose{index}")
    for layer, datatype, box in [(89, 44, (0, 0, 10, 10))] + shapes:
        cell.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def edges(path):
    _, _, found, _ = check_capm.check(path)
    return {layer: found[layer].count() for layer in found}


def test_shape_inside_a_plate_counts_every_edge(tmp_path):
    found = edges(write(tmp_path / "a.gds", [(65, 20, (2, 2, 4, 3))]))
    assert found["diff"] == 4 and sum(found.values()) == 4


def test_shape_across_the_plate_edge_counts_its_inner_edges(tmp_path):
    found = edges(write(tmp_path / "a.gds", [(66, 20, (8, 4, 12, 5))]))
    assert found["poly"] == 3 and sum(found.values()) == 3


def test_shape_covering_or_clear_of_the_plate_passes(tmp_path):
    found = edges(write(tmp_path / "a.gds", [(64, 20, (-1, -1, 11, 11)),
                                             (68, 20, (10.5, 0, 12, 10))]))
    assert sum(found.values()) == 0


def test_pins_count_and_text_and_cuts_do_not(tmp_path):
    found = edges(write(tmp_path / "a.gds", [(68, 16, (1, 1, 2, 2)), (68, 5, (3, 3, 4, 4)),
                                             (67, 44, (5, 5, 6, 6))]))
    assert found["met1"] == 4 and sum(found.values()) == 4


def test_main_fails_on_an_edge_and_passes_a_clean_file(tmp_path, capsys):
    dirty = write(tmp_path / "dirty.gds", [(67, 20, (2, 2, 3, 3))])
    clean = write(tmp_path / "clean.gds", [(67, 20, (12, 2, 13, 3))])
    assert check_capm.main([str(clean)]) == 0
    assert check_capm.main([str(clean), str(dirty)]) == 1
    assert "capm.10 edges = 4" in capsys.readouterr().out


def test_missing_file_or_two_top_cells_cannot_run(tmp_path):
    assert check_capm.main([str(tmp_path / "none.gds")]) == 2
    assert check_capm.main([str(write(tmp_path / "two.gds", [], tops=2))]) == 2
    assert check_capm.main([]) == 2


# ---------------------------------------------------------------------------
# Antenna log
# ---------------------------------------------------------------------------

def log(name):
    return (CASES / name).read_text()


def test_violations_read_with_ratio_plane_and_place():
    found = check_antenna.parse(log("antenna_violations.log"), "monitor_core")
    assert [item["plane"] for item in found] == ["metal2", "metal3"]
    assert [item["ratio"] for item in found] == [407.678, 1130.79]
    assert found[1]["limit"] == 400
    assert found[1]["gate_um"] == pytest.approx((180.16, 104.42), abs=1e-3)


def test_violations_after_the_end_line_are_read():
    lines = log("antenna_violations.log").splitlines()
    end = lines.index("antennacheck finished.")
    moved = lines[:16] + [lines[end]] + lines[16:end] + lines[end + 1:]
    found = check_antenna.parse("\n".join(moved), "monitor_core")
    assert len(found) == 2


def test_clean_log_has_no_violation():
    assert check_antenna.parse(log("antenna_clean.log"), "monitor_core") == []


@pytest.mark.parametrize("name", ["antenna_unfinished.log", "antenna_garbled.log"])
def test_unfinished_or_garbled_log_fails(name):
    with pytest.raises(check_antenna.CheckError):
        check_antenna.parse(log(name), "monitor_core")


def test_log_of_another_cell_fails():
    with pytest.raises(check_antenna.CheckError):
        check_antenna.parse(log("antenna_clean.log"), "comparator")


def test_missing_gds_cannot_run(tmp_path):
    assert check_antenna.main(["--work", str(tmp_path), str(tmp_path / "none.gds")]) == 2


def test_missing_magic_cannot_run(tmp_path, monkeypatch):
    gds = write(tmp_path / "core.gds", [])
    monkeypatch.setenv("PATH", str(tmp_path))
    assert check_antenna.main(["--work", str(tmp_path / "work"), str(gds)]) == 2
