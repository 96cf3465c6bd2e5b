# ---------------------------------------------------------------------------
# conftest.py: shared paths, command runner and built cells
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KIT     = "sky130A"
SIGNOFF = "signoff/hvgen_sky130.toml"
CELLS   = ("pump_stage_n", "pump_stage_p", "pump_cap")


def command(*arguments):
    result = subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True, timeout=300)
    assert result.returncode == 0, f"{' '.join(map(str, arguments))} failed:\n{result.stdout}{result.stderr}"


@pytest.fixture
def run_cli():
    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "hodder_lift", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    return run


# ---------------------------------------------------------------------------
# Built and extracted cells
# ---------------------------------------------------------------------------

# Later runs rewrite build/, so the tests read copies of one fresh build and
# of its extraction.
def build_copy(kit, factory):
    command(sys.executable, "-m", "hodder_lift", "build", "--kit", kit, "--out", f"build/{kit}")
    folder = factory.mktemp(f"built_{kit}")
    for path in sorted((ROOT / "build" / kit).iterdir()):
        shutil.copyfile(path, folder / path.name)
    return folder


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build_copy(KIT, tmp_path_factory)


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    return build_copy("ihp-sg13g2", tmp_path_factory)


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    start = time.time()
    command("signoff", "extract", SIGNOFF, *CELLS)

    # A netlist left over from an earlier run is not a result.
    folder = tmp_path_factory.mktemp("extracted")
    for name in CELLS:
        path = ROOT / "build" / "extracted" / f"{name}.spice"
        assert path.is_file(), f"{path} was not written"
        assert path.stat().st_mtime >= start - 1, f"{path} is older than this run"
        shutil.copyfile(path, folder / path.name)
        shutil.copyfile(built / f"{name}.gds", folder / f"{name}.gds")
    return folder
