# ---------------------------------------------------------------------------
# test_cli.py: build command errors and output rules
# ---------------------------------------------------------------------------

import dataclasses
import os
import re
import types

import klayout.db
import pytest

from conftest import CASES
from hodder_lift import cells, cli, design, generate, kits, outputs, sizing
from hodder_lift.layout import pcells

EARLIER = b"* pump_cap from an earlier run\n"

# ---------------------------------------------------------------------------
# Stand-in generators
# ---------------------------------------------------------------------------

def fake_generator(name, failing=None, step="netlist"):
    def netlist(block, kit):
        if (name, step) == (failing, "netlist"):
            raise RuntimeError("stand-in failure")
        return f".subckt {name} a b\nR1 a b 1k\n.ends {name}\n"

    def layout(block, kit):
        if (name, step) == (failing, "layout"):
            raise RuntimeError("stand-in failure")
        drawn = klayout.db.Layout()
        drawn.create_cell(name)
        return drawn

    return types.SimpleNamespace(netlist=netlist, layout=layout)


@pytest.fixture
def fake_cells(monkeypatch):
    def install(failing=None, step="netlist"):
        monkeypatch.setattr(cells, "module", lambda name: fake_generator(name, failing, step))
    return install

# ---------------------------------------------------------------------------
# Output folder state
# ---------------------------------------------------------------------------

def contents(folder):
    """Every path under folder with its bytes and time stamp, or None for a folder."""
    def state(path):
        return (path.read_bytes(), path.stat().st_mtime_ns) if path.is_file() else None

    return {str(path.relative_to(folder)): state(path) for path in sorted(folder.rglob("*"))}


@pytest.fixture
def out(tmp_path):
    """Output folder holding one cell file from an earlier run."""
    folder = tmp_path / "out"
    folder.mkdir()
    (folder / "pump_cap.spice").write_bytes(EARLIER)
    return folder


def rejected(code, stdout, stderr, cause):
    assert code != 0
    assert "Traceback" not in stderr
    lines = stderr.splitlines()
    assert len(lines) == 1, stderr
    assert lines[0].startswith("error: ")
    assert re.search(cause, lines[0]), lines[0]
    assert stdout == ""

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


@pytest.mark.parametrize("arguments, cause", [
    (("--design", CASES / "latin1.toml"),
     r"latin1\.toml: not UTF-8 text, byte 0xb1 on line 11"),
    (("--set", "pump_capacitance=1 uF"),
     r"pump_capacitance: '1 uF' is outside the range 0\.1 pF to 100 pF"),
    (("--set", "supply=1e300 V"),
     r"supply: '1e300 V' is outside the range 1\.0 V to 2\.0 V"),
    (("--set", "stages=99999999999999999999999"),
     r"stages: '99999999999999999999999' is outside the range 1 to 16"),
    (("--set", "clock_frequency=1e-300 Hz"),
     r"clock_frequency: '1e-300 Hz' is outside the range 1 MHz to 100 MHz"),
    (("--set", "trim_width=100000000000000000000"),
     r"trim_width: '100000000000000000000' is outside the range 1 to 8"),
    (("--set", "reservoir=0.1 pF"),
     r"reservoir: '0\.1 pF' is outside the range 1 pF to 1 nF"),
])
def test_bad_input_writes_nothing(run_cli, out, arguments, cause):
    before = contents(out)
    result = run_cli("build", "--kit", "sky130A", "--out", out, *arguments)
    rejected(result.returncode, result.stdout, result.stderr, cause)
    assert contents(out) == before


def test_tile_mismatch_writes_nothing(run_cli, out):
    before = contents(out)
    result = run_cli("build", "--kit", "ihp-sg13g2", "--out", out, "--set", "slices=8",
                     "--set", "pump_capacitance=4.2 pF", "--set", "reservoir=40 pF")
    rejected(result.returncode, result.stdout, result.stderr,
             r"pump_capacitance, slices and reservoir: no MiM tile divides 0\.263 pF and 40\.000 pF")
    assert contents(out) == before


def test_folder_in_place_of_cell_file(run_cli, out):
    (out / "pump_stage_n.gds").mkdir()
    before = contents(out)
    result = run_cli("build", "--kit", "sky130A", "--out", out)
    rejected(result.returncode, result.stdout, result.stderr,
             r"pump_stage_n\.gds: not a regular file, cannot write the cell file there")
    assert contents(out) == before


def test_symlinked_cell_file_is_refused(run_cli, out, tmp_path):
    elsewhere = tmp_path / "elsewhere.gds"
    elsewhere.write_bytes(EARLIER)
    (out / "pump_stage_p.gds").symlink_to(elsewhere)
    before = contents(out)
    result = run_cli("build", "--kit", "sky130A", "--out", out)
    rejected(result.returncode, result.stdout, result.stderr,
             r"pump_stage_p\.gds: a symbolic link, the build does not write through it")
    assert contents(out) == before
    assert elsewhere.read_bytes() == EARLIER


def test_link_to_an_unwritable_target_writes_nothing(run_cli, out):
    # The link is refused before the first write, so no cell file is replaced
    (out / "pump_stage_p.spice").symlink_to("/proc/version")
    before = contents(out)
    result = run_cli("build", "--kit", "sky130A", "--out", out)
    rejected(result.returncode, result.stdout, result.stderr, r"pump_stage_p\.spice: a symbolic link")
    assert contents(out) == before


def test_failed_write_leaves_the_folder_as_it_was(monkeypatch, out, capsys):
    real = outputs.tempfile.mkstemp
    calls = []

    def fail_third(*arguments, **options):
        calls.append(1)
        if len(calls) == 3:
            raise OSError(28, "No space left on device")
        return real(*arguments, **options)

    monkeypatch.setattr(outputs.tempfile, "mkstemp", fail_third)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err, r"cannot write to .*No space left on device")
    assert contents(out) == before


def test_written_files_take_the_usual_mode(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "sky130A", "--out", str(out)]) == 0
    mask = os.umask(0)
    os.umask(mask)
    assert {path.stat().st_mode & 0o777 for path in out.iterdir()} == {0o666 & ~mask}
    assert not [path for path in out.iterdir() if path.name.startswith(".")]


def test_output_folder_is_a_file(run_cli, tmp_path):
    out = tmp_path / "out"
    out.write_bytes(EARLIER)
    result = run_cli("build", "--kit", "sky130A", "--out", out)
    rejected(result.returncode, result.stdout, result.stderr, r"out: the output folder exists and is not a folder")
    assert out.read_bytes() == EARLIER


def test_output_parent_is_a_file(run_cli, tmp_path):
    parent = tmp_path / "parent"
    parent.write_bytes(EARLIER)
    result = run_cli("build", "--kit", "sky130A", "--out", parent / "out")
    rejected(result.returncode, result.stdout, result.stderr,
             r"cannot make the output folder, .*parent is not a folder")
    assert parent.read_bytes() == EARLIER

# ---------------------------------------------------------------------------
# MiM tile counts
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("part", ["reservoir", "branch capacitor"])
@pytest.mark.parametrize("share, passes", [(0.499, False), (0.501, True)])
def test_tile_rounding(monkeypatch, part, share, passes):
    tile  = sizing.TILE_LARGEST_F
    block = design.load("sky130A")
    if part == "reservoir":
        block = dataclasses.replace(block, reservoir=share * tile)
    else:
        block = dataclasses.replace(block, pump_capacitance=share * tile * 2 * block.slices)
    monkeypatch.setattr(sizing, "tile_capacitance", lambda _: tile)

    if passes:
        assert generate.tiles(block)[part] == 1
    else:
        with pytest.raises(generate.BuildError, match=rf"{part}: 124\.8 fF rounds to no 250 fF MiM tile"):
            generate.tiles(block)

# ---------------------------------------------------------------------------
# Range ends build
# ---------------------------------------------------------------------------

# The design range of a device width starts at 0.3 um, under the least
# SKY130 high-voltage gate width of 0.42 um, which the build refuses.
WIDTHS = ("body_width_n", "body_width_p", "aux_width_n", "aux_width_p")


@pytest.mark.parametrize("key, end", [(key, end) for key, ends in design.RANGES.items() for end in ends
                                      if not (key in WIDTHS and end == ends[0])])
def test_range_end_builds(key, end):
    outputs = generate.outputs("sky130A", overrides=[f"{key}={end}"])
    assert sorted(outputs) == sorted(f"{name}.{kind}" for name in cells.NAMES for kind in ("spice", "gds"))


@pytest.mark.parametrize("key", WIDTHS)
def test_width_at_the_kit_least_builds(key):
    generate.outputs("sky130A", overrides=[f"{key}=0.42 um"])


@pytest.mark.parametrize("key", WIDTHS)
def test_width_under_the_kit_least_fails(key):
    with pytest.raises(generate.BuildError, match=rf"{key}: 0\.41 um is under the kit's least gate width of 0\.42 um"):
        generate.outputs("sky130A", overrides=[f"{key}=0.41 um"])

# The width is compared as given, so a width that would round up to the
# least gate width on the device grid is refused all the same
@pytest.mark.parametrize("key, width", [("body_width_n", "0.419"), ("body_width_n", "0.4151"),
                                        ("aux_width_p", "0.416"), ("aux_width_n", "0.41999")])
def test_width_just_under_the_kit_least_fails(key, width):
    with pytest.raises(generate.BuildError, match=rf"{key}: {re.escape(width)} um is under the kit's least"):
        generate.outputs("sky130A", overrides=[f"{key}={width} um"])


def test_off_grid_width_rounds_up_on_sky130():
    outputs = generate.outputs("sky130A", overrides=["body_width_n=0.4201 um"])
    assert "XNB HIGH LOW BODY BODY sky130_fd_pr__nfet_g5v0d10v5 W=0.425 " in outputs["pump_stage_n.spice"].decode()


def test_off_grid_width_fails_on_sg13g2(run_cli, out):
    before = contents(out)
    result = run_cli("build", "--kit", "ihp-sg13g2", "--out", out, "--set", "aux_width_n=0.305 um")
    rejected(result.returncode, result.stdout, result.stderr,
             r"aux_width_n: 0\.305 um is off the kit's 10 nm device grid")
    assert contents(out) == before


def test_least_width_on_grid_builds_on_sg13g2(run_cli, tmp_path):
    out = tmp_path / "out"
    result = run_cli("build", "--kit", "ihp-sg13g2", "--out", out, "--set", "aux_width_n=0.30 um")
    assert result.returncode == 0, result.stderr
    assert "w=0.300u" in (out / "pump_stage_n.spice").read_text()

# ---------------------------------------------------------------------------
# Generator faults
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("name", cells.NAMES)
@pytest.mark.parametrize("step", ["netlist", "layout"])
def test_generator_fault_writes_nothing(fake_cells, out, capsys, name, step):
    fake_cells(failing=name, step=step)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err,
             rf"cell {name}: {step} generator failed: RuntimeError: stand-in failure")
    assert contents(out) == before


def test_gds_writer_fault_writes_nothing(fake_cells, monkeypatch, out, capsys):
    fake_cells()

    def refuse(layout):
        raise RuntimeError("Cannot write array references with more than 32767 columns or rows")

    monkeypatch.setattr(generate, "gds_bytes", refuse)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err,
             r"cell pump_stage_n: GDS writer failed: RuntimeError: Cannot write array references")
    assert contents(out) == before


def test_tile_sizing_fault_writes_nothing(monkeypatch, out, capsys):
    monkeypatch.setattr(sizing, "tile_capacitance", lambda block: block.missing)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err, r"MiM tile sizing failed: AttributeError: .*missing")
    assert contents(out) == before


def no_module(name):
    raise ImportError(f"no module {name}")


@pytest.mark.parametrize("package, loader, cause", [
    (kits,  "load",   r"kit sky130A: cannot import the kit: ImportError: no module sky130A"),
    (cells, "module", r"cell pump_stage_n: cannot import the generator: ImportError: no module pump_stage_n"),
])
def test_import_fault_writes_nothing(monkeypatch, out, capsys, package, loader, cause):
    monkeypatch.setattr(package, loader, no_module)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err, cause)
    assert contents(out) == before


def test_design_reader_fault_writes_nothing(monkeypatch, out, capsys):
    monkeypatch.setattr(design, "read", lambda path: None)
    before = contents(out)
    code = cli.main(["build", "--kit", "sky130A", "--out", str(out)])
    captured = capsys.readouterr()
    rejected(code, captured.out, captured.err, r"design reader failed: TypeError: ")
    assert contents(out) == before

# ---------------------------------------------------------------------------
# Output rules
# ---------------------------------------------------------------------------

def test_generator_failure_makes_no_folder(fake_cells, tmp_path, capsys):
    fake_cells(failing=cells.NAMES[-1])
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "sky130A", "--out", str(out)]) != 0
    assert cells.NAMES[-1] in capsys.readouterr().err
    assert not out.exists()


# ---------------------------------------------------------------------------
# SG13G2 builds inside KLayout
# ---------------------------------------------------------------------------

def test_sg13g2_writes_every_view(tmp_path):
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) == 0
    assert sorted(path.name for path in out.iterdir()) == sorted(
        f"{name}.{kind}" for name in cells.NAMES for kind in ("spice", "gds"))
    for name in cells.NAMES:
        layout = klayout.db.Layout()
        layout.read(str(out / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]


def no_pdk_root(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)


def no_klayout(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))


def empty_klayout_folder(monkeypatch, tmp_path):
    (tmp_path / "kits" / "ihp-sg13g2" / "libs.tech" / "klayout").mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kits"))


def no_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


@pytest.mark.parametrize("setting, message", [
    (no_pdk_root,          "PDK_ROOT is not set"),
    (no_klayout,           "klayout is not on PATH"),
    (empty_klayout_folder, "the PCell library SG13_dev did not load"),
    (no_kit_folder,        "the kit's KLayout folder is missing"),
])
def test_sg13g2_without_its_pcells_writes_nothing(monkeypatch, tmp_path, capsys, setting, message):
    setting(monkeypatch, tmp_path)
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) != 0
    assert message in capsys.readouterr().err
    assert not out.exists()


def test_sg13g2_host_crash_writes_nothing(monkeypatch, tmp_path, capsys):
    script = tmp_path / "host.py"
    script.write_text("raise RuntimeError('host stopped')\n")
    monkeypatch.setattr(pcells, "HOST_SCRIPT", script)
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) != 0
    error = capsys.readouterr().err
    assert "klayout ended with exit 1 and no outputs" in error and "host stopped" in error
    assert not out.exists()


def test_sg13g2_host_time_out_writes_nothing(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(pcells, "HOST_TIMEOUT", 0.01)
    out = tmp_path / "out"
    assert cli.main(["build", "--kit", "ihp-sg13g2", "--out", str(out)]) != 0
    assert "klayout did not finish the ihp-sg13g2 layouts in 0.01 s" in capsys.readouterr().err
    assert not out.exists()
