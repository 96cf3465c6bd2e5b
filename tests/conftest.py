# ---------------------------------------------------------------------------
# conftest.py: shared paths and command runner
# ---------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def run_cli():
    def run(*arguments):
        return subprocess.run([sys.executable, "-m", "hodder_lift", *map(str, arguments)],
                              cwd=ROOT, capture_output=True, text=True, timeout=600)
    return run
