# ---------------------------------------------------------------------------
# test_ngspice.py: corner headers and batch run failures
# ---------------------------------------------------------------------------

import os
import resource
import tomllib
import types

import pytest

from conftest import CASES, ROOT
from hodder_lift import kits
from hodder_lift.characterise import ngspice

KIT    = types.SimpleNamespace(NAME="kit")
CORNER = ngspice.Corner("test", -40.0, 1.62, (("models/sky.lib.spice", "ss"),), (("cap_nom", "cap_low"),))
MODELS = ("parameters_cap_nom.spice", "parameters_cap_low.spice", "models.spice", "mismatch.spice",
          "diodes.spice")

SG13G2 = kits.load("ihp-sg13g2")

# bench corner names against the names of the locked corners
LOCKED = {"typical": "tt", "slow_cold": "slow_cold", "fast_hot": "fast_hot"}

# CPU seconds allowed for one SG13G2 operating point, models loaded
LOAD_SECONDS = 2.0


@pytest.fixture
def root(tmp_path, monkeypatch):
    """A stand-in kit under a stand-in PDK_ROOT."""
    folder = tmp_path / "pdk" / KIT.NAME / "models"
    folder.mkdir(parents=True)
    (folder / "sky.lib.spice").write_text((CASES / "ngspice_library.spice").read_text())
    (folder / "dio.lib").write_text(".lib dio_ss\n.param diode_factor=2\n.include diodes.spice\n.endl dio_ss\n")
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


def test_header_joins_sections(root):
    corner = ngspice.Corner("test", 27.0, 1.2, (("models/sky.lib.spice", "ss"), ("models/dio.lib", "dio_ss")), ())
    assert ngspice.header(KIT, corner).splitlines() == [
        ".param corner_factor=1",
        '.include "$PDK_ROOT/kit/models/parameters_cap_nom.spice"',
        '.include "$PDK_ROOT/kit/models/models.spice"',
        ".param diode_factor=2",
        '.include "$PDK_ROOT/kit/models/diodes.spice"',
        ".temp 27"]


@pytest.mark.parametrize("name", ["typical", "slow_cold", "fast_hot"])
def test_kit_corners_swap(name):
    kit    = kits.load("sky130A")
    corner = ngspice.corner(kit, name)
    [(_, section)] = corner.sections
    text   = ngspice.header(kit, corner)
    assert f'.include "$PDK_ROOT/sky130A/libs.tech/combined/continuous/parameters_fet_{section}.spice"' in text
    for old, new in corner.swaps:
        assert old not in text and new in text


def test_default_corners_are_sky130():
    assert ngspice.CORNERS == ngspice.corners(kits.load("sky130A"))


def locked_corners(path):
    with open(ROOT / path, "rb") as stream:
        return {corner["name"]: corner for corner in tomllib.load(stream)["corner"]}


# Each kit's bench corner against its locked limits file: supply, temperature
# and every model section named there.
@pytest.mark.parametrize("kit_name, path", [
    ("sky130A",    "signoff/hvgen_sky130.limits.toml"),
    ("ihp-sg13g2", "signoff/hvgen_sg13g2.limits.toml"),
])
@pytest.mark.parametrize("name", ["typical", "slow_cold", "fast_hot"])
def test_corners_match_the_lock(kit_name, path, name):
    locked = locked_corners(path)[LOCKED[name]]
    corner = ngspice.corner(kits.load(kit_name), name)
    assert corner.supply == pytest.approx(locked["vdd"])
    assert corner.temperature == pytest.approx(locked["temp"])
    sections = " ".join(section for _, section in corner.sections)
    assert locked["process"] in sections
    if kit_name == "ihp-sg13g2":
        passives = {"res": "typ", "cap": "typ", "hbt": "typ"} | {key: locked[key] for key in ("res", "cap", "hbt")
                                                                 if key in locked}
        wanted = {f"mos_{locked['process']}", f"dio_{locked['process']}"} | {f"{key}_{value}" for key, value in passives.items()}
        assert set(sections.split()) == wanted


@pytest.mark.parametrize("name", ["typical", "slow_cold", "fast_hot"])
def test_sg13g2_header_reads(name):
    text = ngspice.header(SG13G2, ngspice.corner(SG13G2, name))
    assert '.include "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moshv_mod.lib"' in text
    assert '.include "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"' in text
    assert text.count(".param cap_carea") == 1


@pytest.mark.parametrize("kit_name, name", [("sky130A", "tt"), ("ihp-sg13g2", "slow"), ("ihp-sg13g2", "")])
def test_unknown_corner_fails(kit_name, name):
    with pytest.raises(ngspice.SimulationError, match=f"corner {name!r} is unknown to the kit {kit_name}"):
        ngspice.corner(kits.load(kit_name), name)


def test_kit_without_corners_fails():
    with pytest.raises(ngspice.SimulationError, match="no simulation corners for the kit kit"):
        ngspice.corner(KIT, "typical")


@pytest.mark.parametrize("name", ["nokit", "sky130", ""])
def test_unknown_kit_fails(name):
    with pytest.raises(kits.KitError, match=f"unknown kit '{name}'.*sky130A and ihp-sg13g2"):
        kits.load(name)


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
    corner = ngspice.Corner("test", -40.0, 1.62, (("models/sky.lib.spice", "ss"),),
                            (("cap_nom", "cap_low"), ("res_nom", "res_high")))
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


# ---------------------------------------------------------------------------
# Compiled models
# ---------------------------------------------------------------------------

def test_spiceinit_keeps_one_thread_and_seed():
    for kit in (None, kits.load("sky130A"), SG13G2):
        text = ngspice.spiceinit(kit)
        assert "set num_threads=1" in text and "set rndseed=1" in text
    assert "osdi" not in ngspice.spiceinit(kits.load("sky130A"))


def test_spiceinit_loads_the_kit_models():
    lines = [line for line in ngspice.spiceinit(SG13G2).splitlines() if line.startswith("osdi")]
    assert [line.split("/")[-1].rstrip("'") for line in lines] == [
        "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]


def test_missing_compiled_model_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="psp103.osdi: compiled model not found"):
        ngspice.spiceinit(SG13G2)


def operating_point(corner_name, kit):
    """Drain current (A) of one sg13_hv_nmos at VGS = VDS = 1 V."""
    deck = "\n".join([
        "* sg13_hv_nmos operating point",
        ngspice.header(SG13G2, ngspice.corner(SG13G2, corner_name)),
        "X1 d g 0 0 sg13_hv_nmos w=1u l=0.45u",
        "VD d 0 1",
        "VG g 0 1",
        ".control",
        "op",
        "let drain = @n.x1.nsg13_hv_nmos[ids]",
        'echo "drain = $&drain"',
        "quit",
        ".endc",
        ".end",
        ""])
    return ngspice.run(deck, ("drain",), kit=kit)["drain"]


# The load is timed once here: an operating point with the models loaded
# takes well under LOAD_SECONDS of CPU.
def test_osdi_loaded_for_a_run():
    before  = resource.getrusage(resource.RUSAGE_CHILDREN)
    current = {name: operating_point(name, SG13G2) for name in ("slow_cold", "typical", "fast_hot")}
    after   = resource.getrusage(resource.RUSAGE_CHILDREN)
    assert 0 < current["slow_cold"] < current["typical"] < current["fast_hot"]
    seconds = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    assert seconds < 3 * LOAD_SECONDS


def test_run_without_compiled_models_fails():
    with pytest.raises(ngspice.SimulationError):
        operating_point("typical", None)
