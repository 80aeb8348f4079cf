# ==============================================================================
# test_cli.py : bad input stops the command and writes nothing
# ==============================================================================

import subprocess
import sys

import pytest

from rakcell import cells, cli, kit
from rakcell.units import RangeError


def _run(arguments, env):
    return subprocess.run([sys.executable, "-m", "rakcell.cli"] + arguments,
                          capture_output=True, text=True, env=env, cwd=cells.root())


@pytest.fixture
def environment(monkeypatch):
    import os
    return dict(os.environ, PYTHONPATH=str(cells.root() / "src"))


def test_unknown_cell(environment, tmp_path):
    result = _run(["build", "nosuchcell", "--out", str(tmp_path / "out")], environment)
    assert result.returncode == 2
    assert "unknown cell 'nosuchcell'" in result.stderr and "pair_nmos" in result.stderr
    assert not (tmp_path / "out").exists()


def test_kit_unset(environment, tmp_path):
    environment.pop("PDK_ROOT", None)
    result = _run(["build", "pair_nmos", "--out", str(tmp_path / "out")], environment)
    assert result.returncode == 2
    assert "PDK_ROOT is not set" in result.stderr
    assert not (tmp_path / "out").exists()


def test_wrong_kit(environment, tmp_path):
    environment["PDK_ROOT"] = str(tmp_path / "nokit")
    result = _run(["build", "pair_nmos", "--out", str(tmp_path / "out")], environment)
    assert result.returncode == 2
    assert "nokit" in result.stderr and "no ihp-sg13g2 kit" in result.stderr
    assert not (tmp_path / "out").exists()


def test_kit_root_messages(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitMissing, match="not set"):
        kit.kit_root()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitMissing, match="nokit"):
        kit.kit_root()


def _project(tmp_path, text):
    (tmp_path / "designs").mkdir()
    (tmp_path / "designs" / "bad.toml").write_text(text)
    return tmp_path


def test_odd_fingers_in_design_stop_the_build(tmp_path):
    top = _project(tmp_path, 'primitive = "CrossCoupledPair"\n[parameters]\nfingers_per_side = 15\n')
    with pytest.raises(RangeError, match="odd"):
        cli.build(["bad"], top, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_out_of_range_design_stops_the_build(tmp_path):
    top = _project(tmp_path, 'primitive = "GuardRing"\n[parameters]\nwidth = 0.29\n')
    with pytest.raises(RangeError, match="width = 0.29 um"):
        cli.build(["bad"], top, tmp_path / "out")
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("text, cause", [
    ('primitive = "Spiral"\n', "primitive 'Spiral'"),
    ('primitive = "GuardRing"\n[parameters]\nwidht = 0.6\n', "widht"),
    ('primitive = "GuardRing\n', "bad.toml"),
])
def test_garbled_design_fails(tmp_path, text, cause):
    top = _project(tmp_path, text)
    with pytest.raises(cells.DesignError, match=cause):
        cells.load("bad", top)


def test_build_one_cell(tmp_path):
    cli.build(["ring_substrate"], cells.root(), tmp_path)
    for view in ("spice/ring_substrate.spice", "gds/ring_substrate.gds", "lef/ring_substrate.lef"):
        assert (tmp_path / view).stat().st_size > 0
