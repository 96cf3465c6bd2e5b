# ---------------------------------------------------------------------------
# divider.py: hand and extracted tap ratios of the ladder
# ---------------------------------------------------------------------------

import dataclasses
import re

from hodder_lift import kits
from hodder_lift.characterise import ngspice

# hand ratio against the extracted one
TOLERANCE = 0.01

# length in um, with a "u" suffix, or in metres without one
# length in um with a "u" suffix, or in metres without one
LENGTH = re.compile(r"\bl\s*=\s*([0-9.eE+-]+)(u?)", re.IGNORECASE)
MULTIPLIER = re.compile(r"\bm\s*=\s*(\d+)", re.IGNORECASE)


class LadderError(ValueError):
    pass


@dataclasses.dataclass
class Ladder:
    """Resistances (ohm) of the ladder's sections, from its own segments."""
    bottom: float
    steps:  list
    top:    float
    counts: dict

    def below(self, code):
        """VSS to the tap of a code; T0 is the highest tap."""
        if not 0 <= code <= len(self.steps):
            raise LadderError(f"code {code} is outside 0 to {len(self.steps)}")
        return self.bottom + sum(self.steps[code:])

    @property
    def total(self):
        return self.bottom + sum(self.steps) + self.top

    def ratio(self, code):
        return self.below(code) / self.total


# ---------------------------------------------------------------------------
# Segments of a netlist
# ---------------------------------------------------------------------------

def model_name(kit):
    """Subcircuit name of the kit's resistor, from its own card."""
    card = kit.res_card("R0", "a", "b", "c", 10.0).split()
    names = [token for token in card[1:] if "=" not in token]
    return names[-1]


def joined(text):
    """Netlist lines with continuations joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def segments(text, kit):
    """(first net, second net, ohm) of every resistor of the kit's model."""
    model = model_name(kit).lower()
    found = []
    for line in joined(text):
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            continue
        plain = [token for token in tokens[1:] if "=" not in token]
        if not plain or plain[-1].lower() != model:
            continue
        if len(plain) < 3:
            raise LadderError(f"resistor line without two terminals: {line.strip()!r}")
        length = LENGTH.search(line)
        if not length:
            raise LadderError(f"resistor line without a length: {line.strip()!r}")
        value = float(length.group(1))
        if not length.group(2) and value < 1e-3:
            value *= 1e6
        copies = int(MULTIPLIER.search(line).group(1)) if MULTIPLIER.search(line) else 1
        ohm = kit.res_value(value)
        for _ in range(copies):
            found.append((plain[0].lower(), plain[1].lower(), ohm))
    if not found:
        raise LadderError(f"no {model} resistor in the netlist")
    return found


def series(segments_left, start, stop_nets):
    """Resistance of the chain from start to the first net of stop_nets, using up its segments."""
    total, net, count = 0.0, start, 0
    while net not in stop_nets:
        touching = [segment for segment in segments_left if net in segment[:2]]
        if len(touching) != 1:
            raise LadderError(f"net {net} joins {len(touching)} segments where the chain needs one")
        segment = touching[0]
        segments_left.remove(segment)
        total += segment[2]
        count += 1
        net = segment[1] if segment[0] == net else segment[0]
    return total, net, count


def ladder(text, kit, taps, vout="vout", vss="vss"):
    """Sections of the ladder between VSS, the taps t0 (highest) to t<taps-1> and VOUT."""
    left = [segment for segment in segments(text, kit) if segment[0] != segment[1]]
    names = [f"t{code}" for code in range(taps)]

    bottom, reached, bottom_count = series(left, vss, {names[-1]})
    steps, counts = [], []
    for lower, upper in zip(reversed(names), list(reversed(names))[1:]):
        between = [segment for segment in left if {segment[0], segment[1]} == {lower, upper}]
        if not between:
            raise LadderError(f"no segment between {lower} and {upper}")
        for segment in between:
            left.remove(segment)
        steps.insert(0, 1 / sum(1 / segment[2] for segment in between))
        counts.insert(0, len(between))
    top, reached, top_count = series(left, names[0], {vout})
    if left:
        raise LadderError(f"{len(left)} segments lie outside the ladder")
    return Ladder(bottom, steps, top, {"bottom": bottom_count, "parallel": counts, "top": top_count})


# ---------------------------------------------------------------------------
# Extracted ratio
# ---------------------------------------------------------------------------

def extracted_ratio(netlist, kit_name, corner_name, code, taps, output):
    """DC ratio v(tap) / v(vout) of the extracted divider at one corner."""
    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    names  = " ".join(f"t{index}" for index in range(taps))
    deck = "\n".join([
        f"* divider ratio of code {code}",
        ngspice.header(kit, corner),
        ".include divider.spice",
        f"VOUT vout 0 {output:g}",
        f"X1 vout 0 {names} divider",
        ".control",
        "op",
        f"let ratio = v(t{code}) / v(vout)",
        "echo \"ratio = $&ratio\"",
        ".endc",
        ".end",
        ""])
    values = ngspice.run(deck, ("ratio",), files={"divider.spice": netlist.read_text()}, kit=kit)
    return values["ratio"]


def agrees(hand, extracted, tolerance=TOLERANCE):
    if extracted <= 0:
        raise LadderError("no extracted ratio to compare against")
    return abs(hand / extracted - 1) <= tolerance
