# ==============================================================================
# test_starter.py : KLayout runs with private temporary folders
# ==============================================================================

import concurrent.futures
import os
import pathlib
import tempfile

import klayout.db as db
import pytest

from rakcell import cells, cli, starter

ROUNDS   = 3
AT_ONCE  = 4
CELL     = "pair_nmos"      # loads the kit's PCells


def _xor_empty(first, second):
    """True where the two GDS files hold the same shapes on every layer."""
    layouts = []
    for path in (first, second):
        layout = db.Layout()
        layout.read(str(path))
        layouts.append(layout)
    a, b = layouts
    keys = {(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()}
    for number, datatype in sorted(keys):
        regions = []
        for layout in layouts:
            index = layout.find_layer(number, datatype)
            top = layout.top_cell()
            regions.append(db.Region() if index is None else db.Region(top.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return a.top_cell().name == b.top_cell().name


# ------------------------------------------------------------------------------
# Concurrent builds
# ------------------------------------------------------------------------------

def test_four_builds_at_once_agree(tmp_path):
    top = cells.root()
    outputs = []
    for round_number in range(ROUNDS):
        paths = [tmp_path / f"round{round_number}" / f"{CELL}_{k}.gds" for k in range(AT_ONCE)]
        for path in paths:
            path.parent.mkdir(parents=True, exist_ok=True)
        with concurrent.futures.ThreadPoolExecutor(AT_ONCE) as pool:
            jobs = [pool.submit(cli._gds, CELL, top, path, tmp_path) for path in paths]
            for job in jobs:
                job.result()
        outputs += paths

    reference = outputs[0]
    for path in outputs[1:]:
        assert _xor_empty(reference, path), f"{path} differs from {reference}"
    assert list((tmp_path / starter.TEMP_FOLDER).iterdir()) == []


def test_xor_sees_a_moved_shape(tmp_path):
    paths = []
    for shift in (0, 5):
        layout = db.Layout()
        cell = layout.create_cell("TOP")
        cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000 + shift, 1000))
        path = tmp_path / f"shift{shift}.gds"
        layout.write(str(path))
        paths.append(path)
    assert _xor_empty(paths[0], paths[0])
    assert not _xor_empty(paths[0], paths[1])
    assert not _xor_empty(paths[1], paths[0])


# ------------------------------------------------------------------------------
# The private folder
# ------------------------------------------------------------------------------

def test_klayout_sees_its_own_folder(tmp_path):
    script = tmp_path / "where.py"
    script.write_text("import os, tempfile\nprint('TMPDIR=' + os.environ['TMPDIR'])\n"
                      "print('GETTEMP=' + tempfile.gettempdir())\n")
    result = starter.run_klayout(script, {}, tmp_path / "build")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split("=", 1) for line in result.stdout.splitlines() if "=" in line)
    folder = pathlib.Path(lines["TMPDIR"])
    assert lines["GETTEMP"] == lines["TMPDIR"]
    assert folder.parent == tmp_path / "build" / starter.TEMP_FOLDER
    assert not folder.exists()


def test_in_process_restores_tmpdir(tmp_path, monkeypatch):
    monkeypatch.setenv("TMPDIR", str(tmp_path))
    before = tempfile.tempdir
    with starter.in_process(tmp_path / "build") as folder:
        assert os.environ["TMPDIR"] == folder
        assert tempfile.gettempdir() == folder
    assert os.environ["TMPDIR"] == str(tmp_path)
    assert tempfile.tempdir == before
    assert not pathlib.Path(folder).exists()


def test_missing_klayout_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RuntimeError, match="klayout is not on PATH"):
        starter.run_klayout(tmp_path / "none.py", {}, tmp_path)


def test_failing_script_reports_exit(tmp_path):
    script = tmp_path / "broken.py"
    script.write_text("raise SystemExit(3)\n")
    result = starter.run_klayout(script, {}, tmp_path)
    assert result.returncode != 0
