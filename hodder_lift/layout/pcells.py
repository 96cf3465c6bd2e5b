# ---------------------------------------------------------------------------
# pcells.py: kit PCells as static cells, and the KLayout host
# ---------------------------------------------------------------------------

import json
import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import klayout.db as db

PACKAGE_ROOT = Path(__file__).resolve().parent.parent.parent
HOST_SCRIPT  = Path(__file__).resolve().parent.parent / "pcell_host.py"
HOST_TIMEOUT = 300


class PCellError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Inside KLayout
# ---------------------------------------------------------------------------

def loaded(kit):
    """True when this process can run the kit's PCell library."""
    return db.Library.library_by_name(kit.PCELL_LIBRARY, kit.PCELL_TECHNOLOGY) is not None


def static(drawing, name, pcell, parameters):
    """One PCell variant, converted to a static cell of the given name."""
    kit    = drawing.kit
    layout = drawing.layout
    if not loaded(kit):
        raise PCellError(f"the PCell library {kit.PCELL_LIBRARY} is not loaded in this process")
    if layout.has_cell(name):
        raise ValueError(f"cell {name} drawn twice")

    variant = layout.create_cell(pcell, kit.PCELL_LIBRARY, parameters)
    if variant is None:
        raise PCellError(f"{kit.PCELL_LIBRARY} has no PCell {pcell}")
    index = layout.convert_cell_to_static(variant.cell_index())
    layout.delete_cell(variant.cell_index())
    cell = layout.cell(index)
    cell.name = name
    if cell.bbox().empty():
        raise PCellError(f"{pcell} with {parameters} drew nothing")
    return cell


def shapes(cell, number):
    """Boxes of one (layer, datatype) drawn in cell itself."""
    layout = cell.layout()
    found  = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if (info.layer, info.datatype) == tuple(number):
            found.extend(shape.bbox() for shape in cell.shapes(index).each() if not shape.is_text())
    return found


# ---------------------------------------------------------------------------
# Host process
# ---------------------------------------------------------------------------

def klayout_path(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise PCellError(f"PDK_ROOT is not set, so the {kit.NAME} PCells cannot be found")
    path = Path(root) / kit.NAME / kit.PCELL_KLAYOUT_PATH
    if not path.is_dir():
        raise PCellError(f"{path}: the kit's KLayout folder is missing")
    return path


def host_environment(kit, folder):
    """Environment of a KLayout host that runs in folder."""
    environment = dict(os.environ)
    environment["KLAYOUT_PATH"] = str(klayout_path(kit))

    # The SG13G2 PCell library writes each preprocessed module to the
    # temporary folder under a fixed name and deletes it after the import,
    # so hosts that share one folder race and lose the library
    private = Path(folder) / "tmp"
    private.mkdir(exist_ok=True)
    environment["TMPDIR"] = str(private)
    return environment


def generate(kit, design_path, overrides):
    """Every output of the build, made by the same generators inside KLayout."""
    program = shutil.which("klayout")
    if program is None:
        raise PCellError(f"klayout is not on PATH, and the {kit.NAME} layouts need its PCells")

    with tempfile.TemporaryDirectory(prefix="hodder_pcells_") as folder:
        folder = Path(folder)
        environment = host_environment(kit, folder)
        request = {"kit": kit.NAME, "design": str(design_path) if design_path else None,
                   "overrides": list(overrides), "out": str(folder / "out")}
        (folder / "request.json").write_text(json.dumps(request))
        try:
            result = subprocess.run([program, "-zz", "-r", str(HOST_SCRIPT), "-rd", f"root={PACKAGE_ROOT}",
                                     "-rd", f"request={folder / 'request.json'}"],
                                    env=environment, capture_output=True, text=True, timeout=HOST_TIMEOUT)
        except subprocess.TimeoutExpired:
            raise PCellError(f"klayout did not finish the {kit.NAME} layouts in {HOST_TIMEOUT} s") from None

        tail  = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        error = folder / "out" / "error.txt"
        if error.is_file():
            message = error.read_text().strip()
            raise PCellError(f"{message}\n{tail}" if tail else message)
        manifest = folder / "out" / "manifest.json"
        if result.returncode != 0 or not manifest.is_file():
            raise PCellError(f"klayout ended with exit {result.returncode} and no outputs:\n{tail}")

        outputs = {}
        for name in json.loads(manifest.read_text()):
            outputs[name] = (folder / "out" / name).read_bytes()
        return outputs
