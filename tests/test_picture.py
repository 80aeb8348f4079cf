# ==============================================================================
# test_picture.py : layout picture script (benches/layout_picture.py)
# ==============================================================================

import hashlib
import importlib.util
import pathlib

ROOT  = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "leads"


def _load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


PICTURE = _load("layout_picture", ROOT / "benches" / "layout_picture.py")
CASE    = _load("leads_cases", CASES / "leads.py")


def _arguments(tmp_path, gds, *more):
    return [str(gds), "--out", str(tmp_path / "picture.png"), "--doc", str(tmp_path / "sheet.md"), *more]


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------

def test_missing_gds_fails(tmp_path, capsys):
    assert PICTURE.main(_arguments(tmp_path, tmp_path / "absent.gds")) == 2
    assert "absent.gds does not exist" in capsys.readouterr().err
    assert not (tmp_path / "picture.png").exists()
    assert not (tmp_path / "sheet.md").exists()


def test_missing_cell_fails(tmp_path, capsys):
    gds = CASE.straight(tmp_path / "case.gds", {"LA": 10.0})
    assert PICTURE.main(_arguments(tmp_path, gds, "--cell", "absent")) == 2
    assert "has no cell 'absent'" in capsys.readouterr().err
    assert not (tmp_path / "picture.png").exists()
    assert not (tmp_path / "sheet.md").exists()


def test_garbled_gds_fails(tmp_path, capsys):
    gds = tmp_path / "garbled.gds"
    gds.write_text("not a GDS file\n")
    assert PICTURE.main(_arguments(tmp_path, gds)) == 2
    assert "cannot read GDS file" in capsys.readouterr().err
    assert not (tmp_path / "sheet.md").exists()


# ------------------------------------------------------------------------------
# Picture and section
# ------------------------------------------------------------------------------

def test_picture_and_run_written(tmp_path):
    gds = CASE.straight(tmp_path / "case.gds", {"LA": 10.0, "LB": 20.0})
    assert PICTURE.main(_arguments(tmp_path, gds, "--pixels", "200")) == 0

    assert (tmp_path / "picture.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    sheet  = (tmp_path / "sheet.md").read_text()
    digest = hashlib.sha256(gds.read_bytes()).hexdigest()
    assert sheet.startswith("# VCO layout datasheet\n")
    assert f"`{digest}`" in sheet
    assert "| layout_picture " in sheet and " UTC at commit " in sheet
    assert "](picture.png)" in sheet

    # a second run replaces the section
    (tmp_path / "sheet.md").write_text(sheet + "\n## 2 Kept\n")
    assert PICTURE.main(_arguments(tmp_path, gds, "--pixels", "200")) == 0
    again = (tmp_path / "sheet.md").read_text()
    assert again.count(PICTURE.BEGIN) == 1
    assert again.endswith("## 2 Kept\n")
