# ---------------------------------------------------------------------------
# test_cli.py: build command errors and output rules
# ---------------------------------------------------------------------------

import types

import klayout.db
import pytest

from conftest import CASES
from hodder_lift import cells, cli

# ---------------------------------------------------------------------------
# Stand-in generators
# ---------------------------------------------------------------------------

def fake_generator(name, failing=None):
    def netlist(block, kit):
        if name == failing:
            raise RuntimeError("stand-in failure")
        return f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"

    def layout(block, kit):
        drawn = klayout.db.Layout()
        drawn.create_cell(name)
        return drawn

    return types.SimpleNamespace(netlist=netlist, layout=layout)


@pytest.fixture
def fake_cells(monkeypatch):
    def install(failing=None):
        monkeypatch.setattr(cells, "module", lambda name: fake_generator(name, failing))
    return install

# ---------------------------------------------------------------------------
# Rejected input
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("kit", ["nokit", "sky130a"])
def test_bad_kit_writes_nothing(run_cli, tmp_path, kit):
    out = tmp_path / "out"
    result = run_cli("build", "--kit", kit, "--out", out)
    assert result.returncode != 0
    assert "sky130A" in result.stderr and "ihp-sg13g2" in result.stderr
    assert not out.exists()


def test_bad_design_writes_nothing(run_cli, tmp_path):
    out = tmp_path / "out"
    result = run_cli("build", "--kit", "sky130A", "--out", out, "--design", CASES / "unitless.toml")
    assert result.returncode != 0
    assert "supply" in result.stderr
    assert not out.exists()


def test_bad_override_writes_nothing(run_cli, tmp_path):
    out = tmp_path / "out"
    result = run_cli("build", "--kit", "sky130A", "--out", out, "--set", "stages=0")
    assert result.returncode != 0
    assert "stages" in result.stderr
    assert not out.exists()

# ---------------------------------------------------------------------------
# Output rules
# ---------------------------------------------------------------------------

def test_generator_failure_writes_nothing(fake_cells, tmp_path, capsys):
    fake_cells(failing=cells.NAMES[-1])
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "sky130A", "--out", str(out)]) != 0
    assert cells.NAMES[-1] in capsys.readouterr().err
    assert not out.exists()


def test_undrawn_kit_writes_netlists_only(fake_cells, tmp_path, capsys):
    fake_cells()
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) == 0
    assert "note: layouts are not drawn yet on ihp-sg13g2" in capsys.readouterr().err
    assert sorted(path.name for path in out.iterdir()) == sorted(f"{name}.spice" for name in cells.NAMES)
