# ---------------------------------------------------------------------------
# wells.py: well junction diodes measured from a stage GDS
# ---------------------------------------------------------------------------

import argparse
import math
import re
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from hodder_lift import kits
from hodder_lift.characterise import ngspice

Diode = namedtuple("Diode", "name model area perimeter")

ENDS = re.compile(r"^[ \t]*\.ends\b.*$", re.IGNORECASE | re.MULTILINE)

# GDS HEADER record: length 6, type 0x00, data type 0x02
GDS_HEADER = b"\x00\x06\x00\x02"


# A well error stops a bench as any other simulation error does
class WellError(ngspice.SimulationError, ValueError):
    pass


# ---------------------------------------------------------------------------
# Kit models
# ---------------------------------------------------------------------------

# Substrate junction of each well layer, per kit. The combined SKY130 library
# titles pd2nw 'Nwell to isolated Pwell', but its junction parameters (mj 0.4509,
# cjsw 5.822e-10, mjsw 0.2433) are those of the kit's own ps2nw substrate model.
# SG13G2 models the n-well with its buried n-layer as one outer junction
# (ddnwpsub, drawn on the isolbox outline); its p-well to n-well junction
# (dpwdnw) is left out because both sides sit on the body.
JUNCTIONS = {
    "sky130A": {
        "dnwell": "sky130_fd_pr__model__parasitic__diode_ps2dn",
        "nwell":  "sky130_fd_pr__model__parasitic__diode_pd2nw",
    },
    "ihp-sg13g2": {
        "isolation": "ddnwpsub",
    },
}

# Instance parameters of each model: area keyword and scale from um2, perimeter
# keyword and scale from um, whether the cathode is the first pin, and the
# diodes inside. The SKY130 subcircuits hold cj and cjsw in F/um2 and F/um, so
# they take um2 and um without a scale option; ddnwpsub takes m2 and m and
# rescales them itself, and with xd left at 0 its edge diode is douteredge0.
# ngspice drops an unknown keyword on a subcircuit call
# without a word and the kit's default stands, so a keyword here is only
# trusted once the charge run agrees.
Model = namedtuple("Model", "area_key area_scale perimeter_key perimeter_scale cathode_first inner")

PARAMETERS = {
    "sky130_fd_pr__model__parasitic__diode_ps2dn":
        Model("area", 1.0, "perim", 1.0, False, ("dsky130_fd_pr__model__parasitic__diode_ps2dn",)),
    "sky130_fd_pr__model__parasitic__diode_pd2nw":
        Model("area", 1.0, "perim", 1.0, False, ("dsky130_fd_pr__model__parasitic__diode_pd2nw",)),
    "ddnwpsub":
        Model("ab", 1e-12, "pb", 1e-6, True, ("douter", "douteredge0", "doutcapcorner", "doutcaparea")),
}


def junctions(kit):
    try:
        return JUNCTIONS[kit.NAME]
    except KeyError:
        raise WellError(f"no well junction models for the kit {kit.NAME}") from None


def model(name):
    try:
        return PARAMETERS[name]
    except KeyError:
        raise WellError(f"no instance parameters known for {name}") from None


def layer(kit, name):
    try:
        return kit.LAYERS[name]
    except KeyError:
        raise WellError(f"kit {kit.NAME} has no layer '{name}'") from None


# ---------------------------------------------------------------------------
# GDS
# ---------------------------------------------------------------------------

def read(gds_path):
    """Layout and single top cell of one GDS file."""
    path = Path(gds_path)
    if not path.is_file():
        raise WellError(f"{path}: no such file")
    try:
        with path.open("rb") as stream:
            start = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise WellError(f"{path}: cannot read ({error.strerror})") from None
    if start != GDS_HEADER:
        raise WellError(f"{path}: not a GDS file (no GDS header record)")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        reason = str(error).split(", in file:")[0]
        raise WellError(f"{path}: cannot read as GDS: {reason}") from None

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise WellError(f"{path}: expected one top cell, found {len(tops)} ({names})")
    return layout, tops[0]


def region(layout, cell, kit, name):
    """Merged shapes of one kit layer over the whole hierarchy."""
    number, datatype = layer(kit, name)
    index            = layout.find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ---------------------------------------------------------------------------
# Measure
# ---------------------------------------------------------------------------

def ntaps(kit, shapes):
    """n+ taps in the n-well; SG13G2 has no n implant, so its n+ is Activ outside pSD."""
    if "nsdm" in kit.LAYERS:
        return shapes["tap"] & shapes["nsdm"] & shapes["nwell"]
    return (shapes["tap"] - shapes["psdm"]) & shapes["nwell"]


def measure(gds_path, kit):
    """Substrate junction diodes of the body well of the GDS's top cell."""
    models        = junctions(kit)
    layout, cell  = read(gds_path)
    dbu           = layout.dbu
    names         = ("dnwell", "nwell", "tap", "nsdm" if "nsdm" in kit.LAYERS else "psdm")
    shapes        = {name: region(layout, cell, kit, name) for name in names}
    dnwell, nwell = shapes["dnwell"], shapes["nwell"]

    # well presence
    if dnwell.is_empty():
        raise WellError(f"{gds_path}: cell {cell.name} has no deep n-well ({kit.NAME} layer {layer(kit, 'dnwell')})")
    if nwell.is_empty():
        raise WellError(f"{gds_path}: cell {cell.name} has no n-well ({kit.NAME} layer {layer(kit, 'nwell')})")

    # one body well, tied by an n-tap
    well  = (dnwell + nwell).merged()
    count = well.count()
    if count != 1:
        raise WellError(f"{gds_path}: cell {cell.name} has {count} separate n-well regions, expected one body well")
    if ntaps(kit, shapes).is_empty():
        raise WellError(f"{gds_path}: cell {cell.name} has no n-tap in its n-well, "
                        "so the well is not tied to the body")

    # n-well outside the deep n-well, and the well edges that n-well forms
    nwell_area      = (nwell - dnwell).area()
    nwell_perimeter = (well.edges() & nwell.edges()).length()
    if nwell_area == 0 or nwell_perimeter == 0:
        raise WellError(f"{gds_path}: cell {cell.name} has no n-well past the deep n-well edge")

    if "isolation" in models:
        outline = well.hulls()
        return [Diode("isolation", models["isolation"], round(outline.area() * dbu * dbu, 6),
                      round(outline.perimeter() * dbu, 6))]

    # The deep n-well's edge sits under the n-well ring, but its sidewall below
    # the n-well still meets substrate, so its whole perimeter is counted beside
    # the n-well's outer edge: more capacitance rather than less.
    dnwell_area      = dnwell.area()
    dnwell_perimeter = dnwell.perimeter()
    return [
        Diode("dnwell", models["dnwell"], round(dnwell_area * dbu * dbu, 6), round(dnwell_perimeter * dbu, 6)),
        Diode("nwell",  models["nwell"],  round(nwell_area * dbu * dbu, 6),  round(nwell_perimeter * dbu, 6)),
    ]


# ---------------------------------------------------------------------------
# Cards
# ---------------------------------------------------------------------------

def cards(diodes, anode="VSS", cathode="body"):
    """Subcircuit calls of the kit's diode models, one line each."""
    if not diodes:
        raise WellError("no well diodes to write")

    lines = []
    for diode in diodes:
        if diode.model not in PARAMETERS:
            raise WellError(f"diode {diode.name}: no instance parameters known for {diode.model}")
        for label, value in (("area", diode.area), ("perimeter", diode.perimeter)):
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise WellError(f"diode {diode.name}: {label} {value!r} is not a positive number")

        entry = PARAMETERS[diode.model]
        pins  = f"{cathode} {anode}" if entry.cathode_first else f"{anode} {cathode}"
        lines.append(f"X{diode.name} {pins} {diode.model} "
                     f"{entry.area_key}={diode.area * entry.area_scale:.10g} "
                     f"{entry.perimeter_key}={diode.perimeter * entry.perimeter_scale:.10g}")
    return "\n".join(lines) + "\n"


def placed(text, lines, source="the netlist"):
    """Netlist with lines placed before its one .ends."""
    ends = list(ENDS.finditer(text))
    if len(ends) != 1:
        raise WellError(f"{source}: expected one .ends, found {len(ends)}")
    cut = ends[0].start()
    return text[:cut] + lines + text[cut:]


def added(text, gds_path, kit, source="the netlist"):
    """Stage netlist with the well diodes of its GDS placed before its one .ends."""
    return placed(text, cards(measure(gds_path, kit)), source)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.characterise.wells",
                                     description="well junction diodes of built stage GDS files")
    parser.add_argument("files", nargs="+", type=Path, metavar="FILE", help="GDS file with one top cell")
    parser.add_argument("--kit", default="sky130A", help="process kit (default sky130A)")
    options = parser.parse_args(argv)

    try:
        kit = kits.load(options.kit)
    except kits.KitError as error:
        print(f"wells: error: {error}", file=sys.stderr)
        return 1

    status = 0
    for path in options.files:
        try:
            diodes = measure(path, kit)
        except WellError as error:
            print(f"wells: error: {error}", file=sys.stderr)
            status = 1
            continue
        for diode in diodes:
            print(f"{path}: {diode.name} {diode.model} "
                  f"area={diode.area:.3f} um2 perimeter={diode.perimeter:.3f} um")
    return status


if __name__ == "__main__":
    sys.exit(main())
