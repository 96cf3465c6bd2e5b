# ---------------------------------------------------------------------------
# guard_ring.py: deep wells and tap rings of high-voltage devices
# ---------------------------------------------------------------------------

import re
import sys
from collections import namedtuple

import klayout.db as db

from hodder_lift import kits
from hodder_lift.checks import inputs
from hodder_lift.checks.inputs import CheckError

DEFAULT_KIT = "sky130A"

LAYERS = ("diff", "tap", "poly", "hvi", "nwell", "dnwell", "psdm", "licon", "met1")

# Least enclosure (um) of a device's diffusion by the deep layer
#
# sky130A N 1.46: the kit has no rule for n+ diffusion inside the deep n-well,
#   so the value is derived. nwell.6 keeps the n-well hole 1.03 um inside the
#   deep n-well (sky130A.lydrc, sky130A_mr.drc) and hvdifftap.24 keeps HV n+
#   diffusion 0.43 um from the n-well (sky130A.lydrc), 1.03 + 0.43 = 1.46.
# sky130A P 0.00: dnwell.5 only forbids p+ diffusion to straddle the deep
#   n-well (sky130A.lydrc, and "P+ diff cannot straddle Deep N-well" in
#   sky130A.tech), so the diffusion must lie wholly inside at no distance.
# ihp-sg13g2 N 1.24: nmosi.b, nBuLay enclosure of Iso-PWell-Activ
#   (sg13g2_maximal.drc, nmosi_b in sg13g2_tech_default.json and sg13g2_tech.json).
# ihp-sg13g2 P 0.00: the kit has no rule for P+Activ over nBuLay of its own
#   net (NBL.f covers unrelated P+Activ only), so the containment of SKY130
#   is asked here as well.
#
# SG13G2 decks also generate nBuLay 1.0 um inside every wide NWell (NW_NBL).
# Only drawn nBuLay is read here, so a layout that relies on the generated
# layer fails and has to draw it.
KIT_RULES = {
    #              deep layer        N      P      kit layers beyond LAYERS
    "sky130A":    ("deep n-well",    1.46,  0.00,  ("nsdm",)),
    "ihp-sg13g2": ("buried n-layer", 1.24,  0.00,  ()),
}

Rules   = namedtuple("Rules", "deep enclosure layers models")
Device  = namedtuple("Device", "kind x y cell")
Offence = namedtuple("Offence", "device message")
Result  = namedtuple("Result", "path cell devices offences listed count")

MULTIPLIER = re.compile(r"^m=(\d+)$", re.IGNORECASE)


# ---------------------------------------------------------------------------
# Kit facts
# ---------------------------------------------------------------------------

def kit_rules(kit):
    """Layers, deep layer name and enclosures of the kit."""
    name = getattr(kit, "NAME", "the kit")
    if name not in KIT_RULES:
        raise CheckError(f"kit {name}: no guard-ring rules for this kit")
    deep, n_enclosure, p_enclosure, extra = KIT_RULES[name]
    devices = getattr(kit, "DEVICES", {})
    for key in ("nfet_hv", "pfet_hv"):
        if key not in devices:
            raise CheckError(f"kit {name}: device '{key}' is missing from DEVICES")
    models = {devices["nfet_hv"].lower(): "N", devices["pfet_hv"].lower(): "P"}
    return Rules(deep, {"N": n_enclosure, "P": p_enclosure}, inputs.layer_map(kit, LAYERS + extra), models)


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def netlist_counts(path, cell, models):
    """High-voltage MOSFETs of each type in the cell's own netlist beside the GDS."""
    netlist = path.with_suffix(".spice")
    try:
        text = netlist.read_text()
    except FileNotFoundError:
        raise CheckError(f"{netlist}: no netlist beside the layout, so its devices cannot be counted") from None
    except (OSError, UnicodeDecodeError) as error:
        raise CheckError(f"{netlist}: cannot read the netlist ({error})") from None

    # join continuation lines, then read the cards of the cell's own subcircuit
    lines = []
    for raw in text.splitlines():
        stripped = raw.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)

    counts, inside, found = {"N": 0, "P": 0}, False, False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm":
            kinds = [models[word.lower()] for word in words[1:] if word.lower() in models]
            if len(kinds) > 1:
                raise CheckError(f"{netlist}: cannot read the card '{line}'")
            if kinds:
                multiplier = [MULTIPLIER.match(word) for word in words]
                multiplier = [int(match.group(1)) for match in multiplier if match]
                counts[kinds[0]] += multiplier[0] if multiplier else 1
    if not found:
        raise CheckError(f"{netlist}: no .subckt {cell}")
    return netlist, counts


def count_offence(devices, listed):
    """Message when the layout's HV devices of a type differ from the netlist's."""
    drawn = {kind: sum(device.kind == kind for device in devices) for kind in ("N", "P")}
    netlist, counts = listed
    differ = [f"{drawn[kind]} {kind} against {counts[kind]}" for kind in ("N", "P") if drawn[kind] != counts[kind]]
    if differ:
        return (f"HV devices in the layout differ from {netlist.name} ({', '.join(differ)}); "
                f"a device outside the thick-oxide marker is not counted")
    return None


# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

class Planes:
    """Merged flat regions of one layout and the taps derived from them."""

    def __init__(self, layout, cell, layers):
        def region(name):
            return inputs.flat(layout, cell, layers[name]).merged() if name in layers else db.Region()

        self.cell   = cell
        self.dbu    = layout.dbu
        self.diff   = region("diff")
        self.tap    = region("tap")
        self.poly   = region("poly")
        self.hvi    = region("hvi")
        self.nwell  = region("nwell")
        self.dnwell = region("dnwell")
        self.psdm   = region("psdm")
        self.nsdm   = region("nsdm")
        self.licon  = region("licon")
        self.met1   = region("met1")
        self.poly_index = layout.find_layer(*layers["poly"])

        # Without nsdm (SG13G2) n+ is every tap outside psdm.
        self.ptap = (self.tap & self.psdm).merged()
        self.ntap = ((self.tap & self.nsdm) + (self.tap - self.psdm)).merged()

        self.gates   = (self.poly & self.diff & self.hvi).merged()
        self.devices = self.diff.interacting(self.gates)

        frame = cell.bbox().enlarged(int(round(1 / self.dbu)))
        self.pwell = (db.Region(frame) - self.nwell).merged()

    def kind(self, diffusion):
        """N, P or None, from the n-well and the implants over the diffusion."""
        outside_well = not diffusion.outside(self.nwell).is_empty()
        inside_well  = not diffusion.inside(self.nwell).is_empty()
        n_implant = not diffusion.inside(self.nsdm).is_empty() or not diffusion.outside(self.psdm).is_empty()
        p_implant = not diffusion.inside(self.psdm).is_empty()
        if outside_well and n_implant:
            return "N"
        if inside_well and p_implant:
            return "P"
        return None

    def gate_cell(self, centre):
        """Cell that draws the poly at centre, preferring a subcell to the top."""
        names = set()
        search = db.Box(centre, centre)
        iterator = self.cell.begin_shapes_rec_touching(self.poly_index, search)
        while not iterator.at_end():
            polygon = iterator.shape().polygon
            if polygon is not None and polygon.transformed(iterator.trans()).inside(centre):
                names.add(iterator.cell().name)
            iterator.next()
        below = sorted(names - {self.cell.name})
        return below[0] if below else None

    def device(self, diffusion):
        gates  = self.gates.overlapping(diffusion).each()
        gate   = min(gates, key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))
        centre = gate.bbox().center()
        return Device(self.kind(diffusion), centre.x * self.dbu, centre.y * self.dbu, self.gate_cell(centre))


def protrusion(inner, outer):
    """Least growth (dbu) of outer that holds inner, found by bisection."""
    box = inner.bbox()
    low, high = 0, box.width() + box.height()
    while high - low > 1:
        middle = (low + high) // 2
        if (inner - outer.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high


def holds(ring, inner):
    """True when every polygon of inner lies in a hole of the ring polygon."""
    holes = db.Region(ring).holes()
    return inner.not_inside(holes).is_empty()


# ---------------------------------------------------------------------------
# Assertions
# ---------------------------------------------------------------------------

def enclosure(planes, rules, kind, diffusion, deep):
    limit = rules.enclosure[kind]
    if deep.is_empty():
        return f"not inside a {rules.deep}"

    if not (diffusion - deep).is_empty():
        measured = -protrusion(diffusion, deep) * planes.dbu
    else:
        pairs = deep.enclosing_check(diffusion, int(round(limit / planes.dbu)), False, db.Metrics.Euclidian)
        if pairs.is_empty():
            return None
        measured = min(pair.distance() for pair in pairs.each()) * planes.dbu
    return f"{rules.deep} enclosure {measured:.3f} um < {limit:.3f} um"


def ring(planes, taps, inner, name):
    """Offence of the tap ring name around inner, or None for a good ring."""
    # The message names the loop that comes nearest to a ring.
    nearest = (0, f"no closed {name}")
    for polygon in taps.each():
        if not holds(polygon, inner):
            continue
        contacts = planes.licon & db.Region(polygon)
        if contacts.is_empty():
            nearest = max(nearest, (1, f"{name} has no contact"))
        elif (planes.met1 & contacts).is_empty():
            nearest = max(nearest, (2, f"{name} has no metal 1 on its contacts"))
        else:
            return None
    return nearest[1]


def device_offences(planes, rules, diffusion):
    device = planes.device(diffusion)
    if device.kind is None:
        return device, ["neither an N nor a P device"]

    deep = planes.dnwell.overlapping(diffusion)
    messages = [enclosure(planes, rules, device.kind, diffusion, deep)]

    # body ring in the device's own well
    if device.kind == "N":
        well = planes.pwell.overlapping(diffusion)
        messages.append(ring(planes, (planes.ptap & well).merged(), diffusion, "p-tap body ring"))
    else:
        well = planes.nwell.overlapping(diffusion)
        messages.append(ring(planes, (planes.ntap & well).merged(), diffusion, "n-tap body ring"))

    # n-tap ring in the n-well over the deep layer's edge
    if device.kind == "N":
        isolation = planes.nwell.overlapping(deep)
        messages.append(ring(planes, (planes.ntap & isolation).merged(), diffusion,
                             "n-tap ring around the isolated p-well"))

    # substrate ring around the whole deep region
    substrate = (planes.ptap - planes.nwell - planes.dnwell).merged()
    messages.append(ring(planes, substrate, deep + diffusion, "p-tap substrate ring"))
    return device, [message for message in messages if message]


# ---------------------------------------------------------------------------
# Check
# ---------------------------------------------------------------------------

def check_layout(path, layout, cell, rules):
    planes = Planes(layout, cell, rules.layers)
    if planes.devices.is_empty():
        raise CheckError(f"{path}: {cell.name}: no high-voltage device "
                         f"(no poly over diffusion under the thick-oxide marker)")

    devices, offences = [], []
    for polygon in planes.devices.each():
        device, messages = device_offences(planes, rules, db.Region(polygon))
        devices.append(device)
        offences.extend(Offence(device, message) for message in messages)

    devices.sort(key=lambda device: (device.x, device.y))
    offences.sort(key=lambda offence: (offence.device.x, offence.device.y))
    listed = netlist_counts(path, cell.name, rules.models)
    return Result(path, cell.name, devices, offences, listed[1], count_offence(devices, listed))


def check(paths, kit):
    """Result of every GDS under paths; a file with no HV device is an error."""
    rules = kit_rules(kit)
    results = []
    for path in inputs.gds_files(paths):
        layout, cell = inputs.read(path)
        results.append(check_layout(path, layout, cell, rules))
    return results


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def where(device):
    kind = f"{device.kind} device" if device.kind else "HV device"
    place = f" in {device.cell}" if device.cell else ""
    return f"{kind} at ({device.x:.3f}, {device.y:.3f}) um{place}"


def summary(result):
    counts = {kind: sum(device.kind == kind for device in result.devices) for kind in ("N", "P", None)}
    split = f"{counts['N']} N, {counts['P']} P" + (f", {counts[None]} of no type" if counts[None] else "")
    failures = len(result.offences) + bool(result.count)
    verdict = f"fail ({failures} offences)" if failures else "pass"
    listed = f"{result.listed['N']} N, {result.listed['P']} P"
    return (f"{result.path}: {result.cell}: {len(result.devices)} HV devices ({split}), "
            f"netlist {listed}; {verdict}")


def report(results):
    """Lines of the report and the exit code."""
    lines = []
    for result in results:
        lines.append(summary(result))
        lines.extend(f"{result.path}: {result.cell}: {where(offence.device)}: {offence.message}"
                     for offence in result.offences)
        if result.count:
            lines.append(f"{result.path}: {result.cell}: {result.count}")

    count = sum(len(result.offences) + bool(result.count) for result in results)
    if count:
        lines.append(f"FAIL, {count} offences in {len(results)} files")
        return lines, 1
    lines.append(f"PASS, no offence in {len(results)} files")
    return lines, 0


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    options = inputs.arguments("guard_ring", "check the deep well and tap rings of every HV device", DEFAULT_KIT, argv)

    try:
        results = check(options.paths, kits.load(options.kit))
    except (kits.KitError, CheckError) as error:
        print(f"guard_ring: error: {error}", file=sys.stderr)
        return 2

    lines, code = report(results)
    for text in lines:
        print(f"guard_ring: {text}")
    return code


if __name__ == "__main__":
    sys.exit(main())
