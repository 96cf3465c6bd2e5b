# ---------------------------------------------------------------------------
# generate.py: every cell view built in memory
# ---------------------------------------------------------------------------

import json
import os
import re
from pathlib import Path

import klayout.db

from hodder_lift import cells, design, kits, sizing
from hodder_lift.layout import pcells
from hodder_lift.layout.draw import gds_bytes

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BuildError(Exception):
    pass


# ---------------------------------------------------------------------------
# Views of one cell
# ---------------------------------------------------------------------------

def netlist(name, generator, block, kit):
    try:
        text = generator.netlist(block, kit)
    except Exception as error:
        raise BuildError(f"cell {name}: netlist generator failed: {type(error).__name__}: {error}") from error
    if not isinstance(text, str):
        raise BuildError(f"cell {name}: netlist generator returned {type(text).__name__}, not a text")

    subcircuits = SUBCKT.findall(text)
    if subcircuits != [name]:
        raise BuildError(f"cell {name}: netlist must hold exactly one .subckt {name}, found {subcircuits}")
    return text.encode()


def layout(name, generator, block, kit):
    try:
        drawn = generator.layout(block, kit)
    except Exception as error:
        raise BuildError(f"cell {name}: layout generator failed: {type(error).__name__}: {error}") from error
    if not isinstance(drawn, klayout.db.Layout):
        raise BuildError(f"cell {name}: layout generator returned {type(drawn).__name__}, not a Layout")

    top_cells = [cell.name for cell in drawn.top_cells()]
    if top_cells != [name]:
        raise BuildError(f"cell {name}: layout must have exactly one top cell {name}, found {top_cells}")
    try:
        return gds_bytes(drawn)
    except Exception as error:
        raise BuildError(f"cell {name}: GDS writer failed: {type(error).__name__}: {error}") from error


def tiles(block):
    """Whole MiM tiles of a branch capacitor and of the reservoir."""
    try:
        unit = sizing.tile_capacitance(block)
    except ValueError as error:
        raise BuildError(f"pump_capacitance, slices and reservoir: {error}") from error
    except Exception as error:
        raise BuildError(f"MiM tile sizing failed: {type(error).__name__}: {error}") from error

    counts = {}
    for part, capacitance in (("branch capacitor", sizing.branch_capacitance(block)),
                              ("reservoir", block.reservoir)):
        counts[part] = round(capacitance / unit)
        if counts[part] < 1:
            raise BuildError(f"{part}: {capacitance * 1e15:.4g} fF rounds to no {unit * 1e15:.4g} fF MiM tile")
    return counts


# ---------------------------------------------------------------------------
# Every cell
# ---------------------------------------------------------------------------

def outputs(kit_name, design_path=None, overrides=()):
    """File name and contents of every output, built before anything is written."""
    try:
        block = design.load(kit_name, design_path, overrides)
    except (kits.KitError, design.DesignError):
        raise
    except Exception as error:
        raise BuildError(f"design reader failed: {type(error).__name__}: {error}") from error

    try:
        kit = kits.load(kit_name)
    except Exception as error:
        raise BuildError(f"kit {kit_name}: cannot import the kit: {type(error).__name__}: {error}") from error
    tiles(block)

    # A kit whose devices are PCells is built inside KLayout, by the same code
    if getattr(kit, "PCELL_LIBRARY", None) and not pcells.loaded(kit):
        try:
            return pcells.generate(kit, design_path, overrides)
        except pcells.PCellError as error:
            raise BuildError(f"kit {kit_name}: {error}") from error

    built = {}
    for name in cells.NAMES:
        try:
            generator = cells.module(name)
        except Exception as error:
            raise BuildError(f"cell {name}: cannot import the generator: {type(error).__name__}: {error}") from error
        built[f"{name}.spice"] = netlist(name, generator, block, kit)
        built[f"{name}.gds"] = layout(name, generator, block, kit)
    return built


# ---------------------------------------------------------------------------
# KLayout host
# ---------------------------------------------------------------------------

def host(request_path):
    """Body of the KLayout host script: build, then write the outputs and a manifest."""
    request = json.loads(Path(request_path).read_text())
    out = Path(request["out"])
    out.mkdir(parents=True)

    # Without the library, outputs would start another host
    kit = kits.load(request["kit"])
    if not pcells.loaded(kit):
        (out / "error.txt").write_text(f"the PCell library {kit.PCELL_LIBRARY} did not load from "
                                       f"KLAYOUT_PATH={os.environ.get('KLAYOUT_PATH')}\n")
        return
    try:
        built = outputs(request["kit"], request["design"], request["overrides"])
    except Exception as error:
        (out / "error.txt").write_text(f"{error}\n")
        return
    for name, contents in built.items():
        (out / name).write_bytes(contents)
    (out / "manifest.json").write_text(json.dumps(sorted(built)))
