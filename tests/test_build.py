# ---------------------------------------------------------------------------
# test_build.py: real sky130A cell outputs
# ---------------------------------------------------------------------------

import re

import klayout.db

from hodder_lift import cells
from hodder_lift.checks import filesize


def test_sky130_build(run_cli, tmp_path):
    out = tmp_path / "sky130A"
    result = run_cli("build", "--kit", "sky130A", "--out", out)
    assert result.returncode == 0, result.stderr

    # size limit
    assert filesize.oversized([out]) == []

    for name in cells.NAMES:
        # netlist
        text = (out / f"{name}.spice").read_text()
        assert re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE) == [name]

        # layout
        layout = klayout.db.Layout()
        layout.read(str(out / f"{name}.gds"))
        assert [cell.name for cell in layout.top_cells()] == [name]
