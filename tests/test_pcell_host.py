# ---------------------------------------------------------------------------
# test_pcell_host.py: KLayout hosts of the SG13G2 PCells started side by side
# ---------------------------------------------------------------------------

import shutil
import subprocess

import pytest

from hodder_lift import kits
from hodder_lift.layout import pcells

KIT   = kits.load("ihp-sg13g2")
HOSTS = 6

# Prints whether the kit's PCell library registered in this KLayout process
PROBE = f"""
import klayout.db as db
found = db.Library.library_by_name("{KIT.PCELL_LIBRARY}", "{KIT.PCELL_TECHNOLOGY}") is not None
print("library loaded" if found else "library missing")
"""


def test_environment_gives_each_host_its_own_temporary_folder(tmp_path):
    for name in ("a", "b"):
        (tmp_path / name).mkdir()
    first  = pcells.host_environment(KIT, tmp_path / "a")
    second = pcells.host_environment(KIT, tmp_path / "b")
    assert first["TMPDIR"] == str(tmp_path / "a" / "tmp")
    assert second["TMPDIR"] == str(tmp_path / "b" / "tmp")
    assert (tmp_path / "a" / "tmp").is_dir() and (tmp_path / "b" / "tmp").is_dir()
    assert first["KLAYOUT_PATH"].endswith(KIT.PCELL_KLAYOUT_PATH)


def test_hosts_started_together_all_load_the_library(tmp_path):
    """The kit's library writes fixed names in the temporary folder; with one
    shared folder, four of six hosts started together lost it on two cores."""
    program = shutil.which("klayout")
    assert program is not None, "klayout is not on PATH"
    (tmp_path / "probe.py").write_text(PROBE)

    started = []
    for number in range(HOSTS):
        folder = tmp_path / f"host{number}"
        folder.mkdir()
        started.append(subprocess.Popen([program, "-zz", "-r", str(tmp_path / "probe.py")],
                                        env=pcells.host_environment(KIT, folder),
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True))
    printed = []
    for process in started:
        try:
            output, _ = process.communicate(timeout=300)
        except subprocess.TimeoutExpired:
            for each in started:
                each.kill()
            pytest.fail("a KLayout host did not end in 300 s")
        printed.append(output)

    missing = [output for output in printed if "library loaded" not in output]
    assert not missing, f"{len(missing)} of {HOSTS} hosts lost the library:\n{missing[0]}"
