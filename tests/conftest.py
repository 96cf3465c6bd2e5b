# ---------------------------------------------------------------------------
# conftest.py: shared paths, command runner and built cells
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

KIT            = "sky130A"
SIGNOFF        = "signoff/hvgen_sky130.toml"
SIGNOFF_SG13G2 = "signoff/hvgen_sg13g2.toml"
CELLS          = ("pump_stage_n", "pump_stage_p", "pump_cap")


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

# Each session builds and extracts into folders of its own, so that runs side
# by side never read each other's cells and nothing is written under build/.
def build_copy(kit, factory):
    folder = factory.mktemp(f"built_{kit}")
    command(sys.executable, "-m", "hodder_lift", "build", "--kit", kit, "--out", folder)
    return folder


def extract_copy(signoff, built, factory):
    folder = factory.mktemp(f"extracted_{built.name}")
    logs   = factory.mktemp(f"signoff_{built.name}")
    command("signoff", "extract", signoff, "-D", f"build={built}", "--out", logs, "--to", folder, *CELLS)
    for name in CELLS:
        path = folder / f"{name}.spice"
        assert path.is_file(), f"{path} was not written"
        shutil.copyfile(built / f"{name}.gds", folder / f"{name}.gds")
    return folder


@pytest.fixture(scope="session")
def built(tmp_path_factory):
    return build_copy(KIT, tmp_path_factory)


@pytest.fixture(scope="session")
def built_sg13g2(tmp_path_factory):
    return build_copy("ihp-sg13g2", tmp_path_factory)


@pytest.fixture(scope="session")
def extracted(built, tmp_path_factory):
    return extract_copy(SIGNOFF, built, tmp_path_factory)


@pytest.fixture(scope="session")
def extracted_sg13g2(built_sg13g2, tmp_path_factory):
    return extract_copy(SIGNOFF_SG13G2, built_sg13g2, tmp_path_factory)
