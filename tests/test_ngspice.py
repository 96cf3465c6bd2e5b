# ---------------------------------------------------------------------------
# test_ngspice.py: corner headers and batch run failures
# ---------------------------------------------------------------------------

import os
import types

import pytest

from conftest import CASES
from hodder_lift import kits
from hodder_lift.characterise import ngspice

KIT    = types.SimpleNamespace(NAME="kit", MODEL_LIBRARY="models/sky.lib.spice")
CORNER = ngspice.Corner("test", "ss", -40.0, 1.62, (("cap_nom", "cap_low"),))
MODELS = ("parameters_cap_nom.spice", "parameters_cap_low.spice", "models.spice", "mismatch.spice")


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A stand-in kit under a stand-in PDK_ROOT."""
    folder = tmp_path / "pdk" / KIT.NAME / "models"
    folder.mkdir(parents=True)
    (folder / "sky.lib.spice").write_text((CASES / "ngspice_library.spice").read_text())
    for name in MODELS:
        (folder / name).write_text("* model\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    return folder


def fake_ngspice(folder, monkeypatch, body, shell="/bin/sh"):
    """A stand-in ngspice script first on PATH."""
    script = folder / "ngspice"
    script.write_text(f"#!{shell}\n" + body)
    script.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# ---------------------------------------------------------------------------
# Header
# ---------------------------------------------------------------------------

def test_header_reads_section(root):
    assert ngspice.header(KIT, CORNER).splitlines() == [
        ".param corner_factor=1",
        '.include "$PDK_ROOT/kit/models/parameters_cap_low.spice"',
        '.include "$PDK_ROOT/kit/models/models.spice"',
        ".temp -40"]


@pytest.mark.parametrize("name", ngspice.CORNERS)
def test_kit_corners_swap(name):
    corner = ngspice.CORNERS[name]
    text   = ngspice.header(kits.load("sky130A"), corner)
    assert f'.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{corner.section}.spice"' in text
    for old, new in corner.swaps:
        assert old not in text and new in text


@pytest.mark.parametrize("value", [None, ""])
def test_header_without_root_fails(root, monkeypatch, value):
    if value is None:
        monkeypatch.delenv("PDK_ROOT")
    else:
        monkeypatch.setenv("PDK_ROOT", value)
    with pytest.raises(ngspice.SimulationError, match="PDK_ROOT is not set"):
        ngspice.header(KIT, CORNER)


@pytest.mark.parametrize("fault", ["missing", "folder"])
def test_unreadable_library_fails(root, fault):
    library = root / "sky.lib.spice"
    library.unlink()
    if fault == "folder":
        library.mkdir()
    with pytest.raises(ngspice.SimulationError, match="cannot read the model library"):
        ngspice.header(KIT, CORNER)


@pytest.mark.parametrize("old, new", [
    (".lib ss\n",  ".lib ff\n"),
    (".endl ss\n", ".endl\n"),
    (".lib ss\n",  ".lib ss_ff\n"),
])
def test_missing_section_fails(root, old, new):
    library = root / "sky.lib.spice"
    library.write_text(library.read_text().replace(old, new))
    with pytest.raises(ngspice.SimulationError, match="no section ss"):
        ngspice.header(KIT, CORNER)


@pytest.mark.parametrize("line", [
    "R1 a b 1k",
    ".lib other.lib tt",
    ".include",
    '.include "models.spice" extra',
])
def test_unread_line_fails(root, line):
    library = root / "sky.lib.spice"
    library.write_text(library.read_text().replace(".endl ss\n", f"{line}\n.endl ss\n"))
    with pytest.raises(ngspice.SimulationError, match="cannot read the line"):
        ngspice.header(KIT, CORNER)


@pytest.mark.parametrize("name", ["models.spice", "parameters_cap_low.spice"])
def test_missing_model_file_fails(root, name):
    (root / name).unlink()
    with pytest.raises(ngspice.SimulationError, match=f"{name}: model file not found"):
        ngspice.header(KIT, CORNER)


def test_unused_swap_fails(root):
    corner = ngspice.Corner("test", "ss", -40.0, 1.62, (("cap_nom", "cap_low"), ("res_nom", "res_high")))
    with pytest.raises(ngspice.SimulationError, match="section ss includes no res_nom"):
        ngspice.header(KIT, corner)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def test_run_passes_files(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "grep -q 'num_threads=1' .spiceinit || exit 3\ncat deck.cir extra.txt\n")
    values = ngspice.run("* deck\nfirst = 1.5\n", ("first", "second"), files={"extra.txt": "second = -2e-3\n"})
    assert values == {"first": 1.5, "second": -2e-3}


# The script sleeps through exec so that the kill at the time-out reaches it.
@pytest.mark.parametrize("lower", ["module", "argument"])
def test_time_out_fails(tmp_path, monkeypatch, lower):
    fake_ngspice(tmp_path, monkeypatch, "exec sleep 20\n")
    limit = {}
    if lower == "module":
        monkeypatch.setattr(ngspice, "TIMEOUT", 1)
    else:
        limit = {"timeout": 1}
    with pytest.raises(ngspice.SimulationError, match="did not finish within 1 s"):
        ngspice.run("* deck\n", ("first",), **limit)


def test_run_within_time_passes(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'first = 1'\n")
    monkeypatch.setattr(ngspice, "TIMEOUT", 5)
    assert ngspice.run("* deck\n", ("first",)) == {"first": 1.0}


def test_unstartable_ngspice_fails(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'first = 1'\n", shell=tmp_path / "missing" / "sh")
    with pytest.raises(ngspice.SimulationError, match="cannot start ngspice"):
        ngspice.run("* deck\n", ("first",))
