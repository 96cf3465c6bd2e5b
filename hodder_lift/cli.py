# ---------------------------------------------------------------------------
# cli.py: command line that builds the cell views
# ---------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

import klayout.db

from hodder_lift import cells, design, kits, sizing
from hodder_lift.layout import pcells

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)


class BuildError(Exception):
    pass


# ---------------------------------------------------------------------------
# Generation in memory
# ---------------------------------------------------------------------------

def gds_bytes(layout):
    options = klayout.db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    return layout.write_bytes(options)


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


def generate(kit_name, design_path=None, overrides=()):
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

    outputs = {}
    for name in cells.NAMES:
        try:
            generator = cells.module(name)
        except Exception as error:
            raise BuildError(f"cell {name}: cannot import the generator: {type(error).__name__}: {error}") from error
        outputs[f"{name}.spice"] = netlist(name, generator, block, kit)
        outputs[f"{name}.gds"] = layout(name, generator, block, kit)
    return outputs


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def arguments(argv):
    parser = argparse.ArgumentParser(prog="hodder_lift", description="hodder-lift cell generator")
    commands = parser.add_subparsers(dest="command", required=True)

    build = commands.add_parser("build", help="write every cell's netlist and layout")
    build.add_argument("--kit", required=True, help=f"process kit, one of {', '.join(kits.KITS)}")
    build.add_argument("--out", required=True, type=Path, help="output folder")
    build.add_argument("--design", type=Path, help="design file (default designs/<kit>.toml)")
    build.add_argument("--set", dest="overrides", action="append", default=[], metavar="KEY=VALUE",
                       help="override one design value, for example --set stages=5")
    return parser.parse_args(argv)


def present(path):
    return path.exists() or path.is_symlink()


def writable(out, file_names):
    """Check the output folder and every target in it before the first write."""
    try:
        if not present(out):
            parent = out.parent
            while not present(parent):
                parent = parent.parent
            if not parent.is_dir():
                raise BuildError(f"{out}: cannot make the output folder, {parent} is not a folder")
            if not os.access(parent, os.W_OK | os.X_OK):
                raise BuildError(f"{out}: cannot make the output folder, {parent} is not writable")
            return

        if not out.is_dir():
            raise BuildError(f"{out}: the output folder exists and is not a folder")
        if not os.access(out, os.W_OK | os.X_OK):
            raise BuildError(f"{out}: the output folder is not writable")

        for file_name in file_names:
            target = out / file_name
            if not present(target):
                continue
            if not target.is_file():
                raise BuildError(f"{target}: not a regular file, cannot write the cell file there")
            if not os.access(target, os.W_OK):
                raise BuildError(f"{target}: the file is not writable")
    except OSError as error:
        raise BuildError(f"{out}: cannot check the output folder ({error.strerror or error})") from None


def build(options):
    try:
        kits.check(options.kit)
        outputs = generate(options.kit, options.design, options.overrides)
        writable(options.out, outputs)
    except (kits.KitError, design.DesignError, BuildError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    try:
        options.out.mkdir(parents=True, exist_ok=True)
        for file_name, contents in outputs.items():
            (options.out / file_name).write_bytes(contents)
    except OSError as error:
        print(f"error: cannot write to {options.out}: {error}", file=sys.stderr)
        return 1

    print(f"wrote {len(outputs)} files to {options.out}")
    return 0


def main(argv=None):
    parsed = arguments(argv)
    if parsed.command == "build":
        return build(parsed)
    return 2
