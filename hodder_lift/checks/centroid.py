# ---------------------------------------------------------------------------
# centroid.py: common centroid and row balance of matched pairs
# ---------------------------------------------------------------------------

import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

from hodder_lift import kits
from hodder_lift.checks import inputs
from hodder_lift.checks.inputs import CheckError

PREFIX = "cc_pair"

# gate label of each device
LABELS = {"A": "G1", "B": "G2"}

Gate   = namedtuple("Gate", "device area x y bottom top")
Result = namedtuple("Result", "path cell dbu gates offences")


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

class Stack:
    """Conductor and cut layers of a kit, from its layer map and via table."""

    def __init__(self, kit):
        name   = getattr(kit, "NAME", "the kit")
        layers = getattr(kit, "LAYERS", {})
        cuts   = getattr(kit, "CUTS", None)
        labels = getattr(kit, "LABELS", None)
        grid   = getattr(kit, "GRID", None)
        if not cuts or not labels or not grid:
            raise CheckError(f"kit {name}: CUTS, LABELS or GRID is missing")

        # every cut joins its lower layer (diffusion and poly when it has none) to its upper one
        self.joins = []
        for layer, _, _, lower, _, upper, _ in cuts.values():
            self.joins.append((layer, lower, upper))
        names = {"poly", "diff", "tap"} | set(labels)
        names |= {layer for join in self.joins for layer in join if layer}
        self.layers = inputs.layer_map(kit, sorted(names))
        self.labels = labels
        self.grid   = grid


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

def moments(polygon):
    """Area and first moments (dbu) of a polygon, holes taken off."""
    area = moment_x = moment_y = 0.0
    for part in polygon.decompose_trapezoids():
        points = list(part.each_point())
        signed = first_x = first_y = 0.0
        for (x1, y1), (x2, y2) in zip(((p.x, p.y) for p in points), ((p.x, p.y) for p in points[1:] + points[:1])):
            cross = x1 * y2 - x2 * y1
            signed  += cross
            first_x += (x1 + x2) * cross
            first_y += (y1 + y2) * cross
        if signed < 0:
            signed, first_x, first_y = -signed, -first_x, -first_y
        area     += signed / 2
        moment_x += first_x / 6
        moment_y += first_y / 6
    return area, moment_x, moment_y


def inside_point(polygon):
    """A point inside a polygon: the centre of one of its convex parts."""
    part = db.Polygon(polygon.decompose_convex()[0])
    area, x, y = moments(part)
    return db.Point(round(x / area), round(y / area))


# ---------------------------------------------------------------------------
# Connectivity of one cell
# ---------------------------------------------------------------------------

class Nets:
    """Flat conductors of one cell, joined through every cut of the kit."""

    def __init__(self, layout, cell, stack):
        def region(name):
            return inputs.flat(layout, cell, stack.layers[name]).merged()

        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.regions   = {}
        diffusion = region("diff") + region("tap")
        poly      = region("poly")
        self.gates = (poly & region("diff")).merged()
        self.sd    = (diffusion - poly).merged()
        self.add("poly", poly)
        self.add("sd", self.sd)
        for cut, lower, upper in stack.joins:
            self.add(cut, region(cut))
            for name in (lower, upper) if lower else ("poly", "sd", upper):
                if name not in self.regions:
                    self.add(name, region(name))
                self.extractor.connect(self.regions[name], self.regions[cut])
        for name in stack.labels:
            if name not in self.regions:
                self.add(name, region(name))
        self.extractor.extract_netlist()

    def add(self, name, region):
        self.regions[name] = region
        self.extractor.register(region, name)
        self.extractor.connect(region)

    def at(self, name, point):
        net = self.extractor.probe_net(self.regions[name], point)
        return None if net is None else net.cluster_id


def labels(layout, cell, stack, nets):
    """Net of each gate label in the cell itself."""
    found = {}
    for metal, number in stack.labels.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in cell.shapes(index).each():
            if shape.is_text() and shape.text.string in LABELS.values():
                point = shape.text.trans.disp
                found.setdefault(shape.text.string, []).append((metal, point, nets.at(metal, point)))

    result = {}
    for text in LABELS.values():
        if text not in found:
            raise CheckError(f"no {text} label on metal")
        for metal, point, net in found[text]:
            if net is None:
                raise CheckError(f"the {text} label at ({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f}) um "
                                 f"lies on no {metal}")
        distinct = {net for _, _, net in found[text]}
        if len(distinct) > 1:
            raise CheckError(f"the {text} labels lie on {len(distinct)} different nets")
        result[text] = distinct.pop()
    if result["G1"] == result["G2"]:
        raise CheckError("G1 and G2 are one net")
    return result


# ---------------------------------------------------------------------------
# Check of one cell
# ---------------------------------------------------------------------------

def classify(nets, gate_nets, polygon):
    """A, B, dummy (gate, source and drain on one net) or None for a gate tied to neither label."""
    net = nets.at("poly", inside_point(polygon))
    for device, text in LABELS.items():
        if net == gate_nets[text]:
            return device
    sides = [nets.at("sd", inside_point(piece)) for piece in nets.sd.interacting(db.Region(polygon)).each()]
    if net is not None and len(sides) >= 2 and all(side == net for side in sides):
        return "dummy"
    return None


def rows(gates):
    """Gates of A and B grouped in rows whose gate spans overlap in y, bottom row first."""
    found = []
    for gate in sorted(gates, key=lambda gate: gate.bottom):
        if found and gate.bottom < found[-1][0]:
            top, members = found[-1]
            found[-1] = (max(top, gate.top), members + [gate])
        else:
            found.append((gate.top, [gate]))
    return [members for _, members in found]


def centroid(gates):
    area = sum(gate.area for gate in gates)
    return (sum(gate.area * gate.x for gate in gates) / area, sum(gate.area * gate.y for gate in gates) / area)


def check_cell(path, layout, cell, stack):
    dbu   = layout.dbu
    nets  = Nets(layout, cell, stack)
    where = f"{path}: {cell.name}"
    if nets.gates.is_empty():
        raise CheckError(f"{where}: no gate (poly over diffusion)")
    try:
        gate_nets = labels(layout, cell, stack, nets)
    except CheckError as error:
        raise CheckError(f"{where}: {error}") from None

    gates, offences = [], []
    for polygon in nets.gates.each():
        device = classify(nets, gate_nets, polygon)
        area, moment_x, moment_y = moments(polygon)
        box = polygon.bbox()
        gates.append(Gate(device, area, moment_x / area, moment_y / area, box.bottom, box.top))
        if device is None:
            offences.append(f"gate at ({box.center().x * dbu:.3f}, {box.center().y * dbu:.3f}) um ties to "
                            f"neither G1 nor G2 and is no dummy with gate, source and drain on one net")

    matched = {device: [gate for gate in gates if gate.device == device] for device in LABELS}
    for device, text in LABELS.items():
        if not matched[device]:
            offences.append(f"no gate of {device} ties to {text}")
    if offences:
        return Result(path, cell.name, dbu, gates, offences)

    # (a) centroids within one grid step on both axes
    step = stack.grid / dbu
    centres = {device: centroid(matched[device]) for device in LABELS}
    apart = [abs(centres["A"][axis] - centres["B"][axis]) for axis in (0, 1)]
    if max(apart) > step + 1e-9:
        frame = db.Box()
        for polygon in nets.gates.each():
            frame += polygon.bbox()
        middle = frame.center()
        off = {device: max(abs(x - middle.x), abs(y - middle.y)) for device, (x, y) in centres.items()}
        worst = [device for device in LABELS if off[device] == max(off.values())]
        named = " and ".join(f"{device} ({LABELS[device]})" for device in worst)
        offences.append(f"centroids of A and B are {apart[0] * dbu * 1000:.2f} nm apart in x and "
                        f"{apart[1] * dbu * 1000:.2f} nm in y, over the {step * dbu * 1000:.0f} nm grid step; "
                        f"off centre: {named}, {max(off.values()) * dbu * 1000:.2f} nm from the middle of the gates")

    # (b) as many fingers of A as of B in every row
    for members in rows(matched["A"] + matched["B"]):
        count = {device: sum(gate.device == device for gate in members) for device in LABELS}
        if count["A"] != count["B"]:
            bottom = min(gate.bottom for gate in members) * dbu
            offences.append(f"row from y {bottom:.3f} um holds {count['A']} fingers of A and {count['B']} of B")
    return Result(path, cell.name, dbu, gates, offences)


# ---------------------------------------------------------------------------
# Check of files
# ---------------------------------------------------------------------------

def files(paths):
    if not paths:
        raise CheckError("no file given")
    found = []
    for path in map(Path, paths):
        if not path.exists():
            raise CheckError(f"{path}: no such file")
        if not path.is_file():
            raise CheckError(f"{path}: not a file; name each GDS file")
        found.append(path)
    return found


def check(paths, kit):
    """Result of every pair cell in the files; a file with none is an error."""
    stack = Stack(kit)
    results = []
    for path in files(paths):
        layout, _ = inputs.read(path)
        pairs = sorted((cell for cell in layout.each_cell() if cell.name.startswith(PREFIX)),
                       key=lambda cell: cell.name)
        if not pairs:
            raise CheckError(f"{path}: no cell whose name starts with {PREFIX}")
        results.extend(check_cell(path, layout, cell, stack) for cell in pairs)
    return results


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def summary(result):
    dbu = result.dbu
    parts = []
    for device, text in LABELS.items():
        gates = [gate for gate in result.gates if gate.device == device]
        if gates:
            x, y = centroid(gates)
            parts.append(f"{device} ({text}) {len(gates)} fingers at ({x * dbu:.4f}, {y * dbu:.4f}) um")
        else:
            parts.append(f"{device} ({text}) no finger")
    counted = [gate for gate in result.gates if gate.device in LABELS]
    split = ", ".join(f"{sum(g.device == 'A' for g in row)} A {sum(g.device == 'B' for g in row)} B"
                      for row in rows(counted))
    dummies = sum(gate.device == "dummy" for gate in result.gates)
    verdict = f"fail ({len(result.offences)} offences)" if result.offences else "pass"
    return f"{result.path}: {result.cell}: {'; '.join(parts)}; rows {split}; {dummies} dummies; {verdict}"


def report(results):
    lines = []
    for result in results:
        lines.append(summary(result))
        lines.extend(f"{result.path}: {result.cell}: {offence}" for offence in result.offences)
    count = sum(len(result.offences) for result in results)
    if count:
        lines.append(f"FAIL, {count} offences in {len(results)} pairs")
        return lines, 1
    lines.append(f"PASS, {len(results)} pairs")
    return lines, 0


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    options = inputs.arguments("centroid", "check the common centroid of every cc_pair cell", None, argv)

    try:
        results = check(options.paths, kits.load(options.kit))
    except (kits.KitError, CheckError) as error:
        print(f"centroid: error: {error}", file=sys.stderr)
        return 1

    lines, code = report(results)
    for text in lines:
        print(f"centroid: {text}")
    return code


if __name__ == "__main__":
    sys.exit(main())
