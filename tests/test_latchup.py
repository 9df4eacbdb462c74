# ------------------------------------------------------------------------------
# test_latchup.py      LU.b on every part of N+ Activ, on small drawn cases
# ------------------------------------------------------------------------------
import os
import subprocess
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
LAYERS = {"Activ": (1, 0), "pSD": (14, 0), "NWell": (31, 0), "GatPoly": (5, 0)}


def draw(path, shapes):
    """A GDS whose top cell is named as the file, holding (layer, x1, y1, x2, y2) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(path.stem)
    for layer, *box in shapes:
        cell.shapes(layout.layer(*LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def check(*paths):
    return subprocess.run([PYTHON_EXE, str(ROOT / "layout" / "latchup.py"), *map(str, paths)],
                          capture_output=True, text=True, timeout=120)


# a 60 um nMOS gate, 0.3 um wide, and a 1 um tie 0.5 um beyond its left end
LONG_GATE = [("Activ", 0, 0, 60, 0.3), ("GatPoly", 0.3, -0.2, 59.7, 0.5)]
END_TIE = [("Activ", -1.5, -0.35, -0.5, 0.65), ("pSD", -1.53, -0.38, -0.47, 0.68)]


def test_far_end_of_a_long_gate_is_reported(tmp_path):
    result = check(draw(tmp_path / "end_tie.gds", LONG_GATE + END_TIE))
    assert result.returncode == 1
    assert "FAIL end_tie: 1 parts of N+ Activ beyond 20 um" in result.stdout


def test_tie_strip_along_the_gate_passes(tmp_path):
    strip = [("Activ", 0, -1.6, 60, -1.0), ("pSD", -0.03, -1.63, 60.03, -0.97)]
    result = check(draw(tmp_path / "strip.gds", LONG_GATE + strip))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass strip: every part of 18 um^2 of N+ Activ within 20 um of its 1 substrate ties" in result.stdout


def test_part_just_beyond_the_reach_is_reported(tmp_path):
    # the tie's edge is at x = -0.5; the active ends 20.1 and then 19.9 um from it
    near = [("Activ", 0, 0, 19.6, 0.3)] + END_TIE
    assert check(draw(tmp_path / "near.gds", near)).returncode == 1
    inside = [("Activ", 0, 0, 19.4, 0.3)] + END_TIE
    assert check(draw(tmp_path / "inside.gds", inside)).returncode == 0


def test_n_activ_in_nwell_is_a_well_tie_and_not_judged(tmp_path):
    well = LONG_GATE + [("NWell", -1, -1, 61, 1.3)] + [("Activ", 0, 3, 1, 4), ("pSD", -0.03, 2.97, 1.03, 4.03)]
    result = check(draw(tmp_path / "well.gds", well))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "pass well: no N+ Activ in PWell" in result.stdout


def test_missing_file_cell_or_activ_is_an_error(tmp_path):
    assert check(tmp_path / "absent.gds").returncode == 2
    wrong = draw(tmp_path / "wrong.gds", LONG_GATE)
    (tmp_path / "renamed.gds").write_bytes(wrong.read_bytes())
    result = check(tmp_path / "renamed.gds")
    assert result.returncode == 2 and "no cell named renamed" in result.stderr
    empty = draw(tmp_path / "empty.gds", [("NWell", 0, 0, 5, 5)])
    result = check(empty)
    assert result.returncode == 2 and "no Activ" in result.stderr


def test_an_error_outweighs_a_pass(tmp_path):
    good = draw(tmp_path / "good.gds", [("Activ", 0, 0, 5, 0.3)] + END_TIE)
    assert check(good, tmp_path / "absent.gds").returncode == 2
