# ---------------------------------------------------------------------------
# comparator.py: preamplifier gain and offset against hand figures
# ---------------------------------------------------------------------------

import argparse
import concurrent.futures
import dataclasses
import math
import re
import statistics
import sys

from benches import compare
from hodder_lift import design, kits
from hodder_lift.cells import cc_pair, comparator
from hodder_lift.characterise import ngspice

GAIN_TOLERANCE  = 0.20
SIGMA_FACTOR    = 1.5
SAMPLES         = 30
FIRST_SEED      = 1
INPUT_STEP      = 1e-3

# inner device of a core MOSFET card, by kit: vector prefix and inner name
INNER = {"sky130A": ("m", "msky130_fd_pr__{kind}_01v8"), "ihp-sg13g2": ("n", "nsg13_lv_{kind}")}
KINDS = {"n": "nfet", "p": "pfet"}

# drain current of the inner device; the supply current is no measure of
# the load's, because the SR latch rests half way at the operating point
DRAIN = {"sky130A": "id", "ihp-sg13g2": "ids"}
KINDS_SG13G2 = {"n": "nmos", "p": "pmos"}


class ComparatorError(ngspice.SimulationError):
    pass


@dataclasses.dataclass(frozen=True)
class Gain:
    hand:        float       # gm of the A side times the output resistance
    simulated:   float       # differential output over differential input, DC
    gm:          float       # S, every A finger
    load:        float       # ohm, large-signal load at the operating point
    cascode_out: float       # ohm, looking into the A cascode


# ---------------------------------------------------------------------------
# Deck parts
# ---------------------------------------------------------------------------

def schematic(block, kit):
    """The pair's and the comparator's subcircuits, as the build writes them."""
    return cc_pair.netlist(block, kit) + comparator.netlist(block, kit)


def header(kit, corner_name, mismatch=False):
    """Model sections of a corner, the core-device library included, or of the mismatch corner."""
    corner = ngspice.corner(kit, corner_name)
    if mismatch:
        if corner_name != "typical":
            raise ComparatorError("mismatch is drawn at the typical corner only")
        corner = dataclasses.replace(corner, sections=kit.MISMATCH, swaps=())
    elif hasattr(kit, "CORE_SECTIONS"):
        sections = corner.sections + ((kit.CORE_LIBRARY, kit.CORE_SECTIONS[corner_name]),)
        corner = dataclasses.replace(corner, sections=sections)
    return ngspice.header(kit, corner), corner.supply


def device(kit, instance, polarity="n"):
    """Vector path of the inner device of one core MOSFET card inside X1."""
    letter, inner = INNER[kit.NAME]
    kind = (KINDS_SG13G2 if kit.NAME == "ihp-sg13g2" else KINDS)[polarity]
    return f"@{letter}.x1.{instance}.{inner.format(kind=kind)}"


# ---------------------------------------------------------------------------
# Gain
# ---------------------------------------------------------------------------

def gain(kit_name, corner_name="typical", design_path=None):
    """Hand gain from the operating point against the simulated DC gain of the preamplifier."""
    kit   = kits.load(kit_name)
    block = design.load(kit_name, design_path)
    text, supply = header(kit, corner_name)
    fingers = [f"xpair.xa{index}" for index in range(1, cc_pair.SIZES[kit.NAME].fingers + 1)]
    cascode = device(kit, "xmka")
    lines = [f"* preamplifier gain, {kit.NAME} {corner_name}", text, ".include cells.spice",
             f"VDD vdd 0 {supply:g}", f"VREF vref 0 {block.reference:g}", f"VTAP tap 0 {block.reference:g}",
             "VSAMPLE sample 0 0", f"IBIAS vdd ibias {comparator.BIAS_CURRENT:g}",
             "X1 tap vref sample ibias cmp vdd 0 comparator",
             ".control", "op"]
    lines.append("let gm = " + " + ".join(f"{device(kit, name)}[gm]" for name in fingers))
    lines.append("let gds = " + " + ".join(f"{device(kit, name)}[gds]" for name in fingers))
    lines += [f"let gmk = {cascode}[gm]", f"let gdsk = {cascode}[gds]",
              f"let load = (v(vdd) - v(x1.da)) / {cascode}[{DRAIN[kit.NAME]}]"]
    for name in ("gm", "gds", "gmk", "gdsk", "load"):
        lines.append(f"echo \"{name} = $&{name}\"")
    step = INPUT_STEP
    lines += [f"dc VTAP {block.reference - step:g} {block.reference + step:g} {step:g}",
              "let out = v(x1.db) - v(x1.da)",
              f"let simulated = (out[2] - out[0]) / {2 * step:g}",
              "echo \"simulated = $&simulated\"",
              ".endc", ".end", ""]
    names = ("gm", "gds", "gmk", "gdsk", "load", "simulated")
    values = ngspice.run("\n".join(lines), names, files={"cells.spice": schematic(block, kit)}, kit=kit)
    return hand_gain(values)


def hand_gain(values):
    """gm of the A side times the load in parallel with the resistance into the cascode."""
    for name in ("gm", "gds", "gmk", "gdsk", "load"):
        if not values.get(name, 0) > 0:
            raise ComparatorError(f"operating point: {name} is {values.get(name)!r}, not a positive value")
    cascode_out = (1 + values["gmk"] / values["gds"]) / values["gdsk"] + 1 / values["gds"]
    output = 1 / (1 / values["load"] + 1 / cascode_out)
    return Gain(values["gm"] * output, values["simulated"], values["gm"], values["load"], cascode_out)


def agrees(hand, simulated, tolerance):
    """True when the simulated figure lies within tolerance of the hand figure."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise ComparatorError(f"cannot compare a hand figure of {hand!r} with a simulated {simulated!r}")
    return abs(simulated / hand - 1) <= tolerance


def within_factor(hand, simulated, factor):
    """True when the two figures lie within a factor of each other, either way."""
    if not (math.isfinite(hand) and math.isfinite(simulated)) or hand <= 0 or simulated <= 0:
        raise ComparatorError(f"cannot compare a hand figure of {hand!r} with a simulated {simulated!r}")
    return max(hand / simulated, simulated / hand) <= factor


# ---------------------------------------------------------------------------
# Offset
# ---------------------------------------------------------------------------

def matching(kit, polarity):
    """Threshold matching constant (V um) of a core device, read from the kit's model files."""
    try:
        relative, parameter = kit.MATCHING[polarity]
    except (AttributeError, KeyError):
        raise ComparatorError(f"kit {kit.NAME} states no matching constant for polarity {polarity!r}") from None
    path = ngspice.pdk_root() / kit.NAME / relative
    try:
        text = path.read_text()
    except OSError as error:
        raise ComparatorError(f"{path}: cannot read the matching data ({error.strerror})") from None
    found = re.findall(rf"\b{re.escape(parameter)}\s*=\s*([0-9.eE+-]+)", text)
    if len(found) != 1:
        raise ComparatorError(f"{path}: {len(found)} values of {parameter}, expected one")
    return float(found[0])


def pelgrom(kit_name):
    """Sigma (V) of the threshold difference of the input pair, from its gate area a device."""
    kit   = kits.load(kit_name)
    sizes = cc_pair.SIZES[kit.NAME]
    area  = sizes.width * sizes.length * sizes.fingers
    return matching(kit, sizes.polarity) * math.sqrt(2 / area)


def offset(kit_name, seed, design_path=None):
    """Input offset (V) of one mismatch sample, by the cmp_offset bench's own search."""
    kit   = kits.load(kit_name)
    block = design.load(kit_name, design_path)
    text, supply = header(kit, "typical", mismatch=True)
    deck = compare.offset_deck(block).splitlines()
    # ngspice's rndseed variable does not fix the draws of agauss; the seed option does
    lines = [deck[0], text, f".option seed={int(seed)}", ".include cells.spice", f".param vdd={supply:g}",
             *deck[1:]]
    values = ngspice.run("\n".join(lines), ("offset_mv",), files={"cells.spice": schematic(block, kit)}, kit=kit)
    return values["offset_mv"] * 1e-3


def offsets(kit_name, samples=SAMPLES, workers=2, design_path=None):
    """Offsets of samples mismatch draws, seeds from FIRST_SEED up."""
    seeds = range(FIRST_SEED, FIRST_SEED + samples)
    with concurrent.futures.ProcessPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(offset, [kit_name] * samples, seeds, [design_path] * samples))


def sigma(values):
    if len(values) < 2:
        raise ComparatorError(f"{len(values)} samples give no sigma")
    return statistics.stdev(values)


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hodder_lift.characterise.comparator",
                                     description="preamplifier gain and comparator offset against hand figures")
    parser.add_argument("--kit", required=True, help=f"process kit, one of {', '.join(kits.KITS)}")
    parser.add_argument("--samples", type=int, default=SAMPLES)
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        found = gain(options.kit)
        print(f"gain: hand {found.hand:.3f} (gm {found.gm * 1e6:.3f} uS, load {found.load / 1e3:.1f} kohm, "
              f"cascode {found.cascode_out / 1e6:.1f} Mohm), simulated {found.simulated:.3f}, "
              f"{'agree' if agrees(found.hand, found.simulated, GAIN_TOLERANCE) else 'DISAGREE'} "
              f"within {GAIN_TOLERANCE:.0%}")
        estimate = pelgrom(options.kit)
        drawn = offsets(options.kit, options.samples, options.workers)
        spread = sigma(drawn)
        print(f"offset: Pelgrom {estimate * 1e3:.3f} mV, simulated sigma {spread * 1e3:.3f} mV over "
              f"{len(drawn)} samples (mean {statistics.mean(drawn) * 1e3:.3f} mV), "
              f"{'agree' if within_factor(estimate, spread, SIGMA_FACTOR) else 'DISAGREE'} "
              f"within a factor of {SIGMA_FACTOR:g}")
    except (kits.KitError, design.DesignError, ngspice.SimulationError, ValueError) as error:
        print(f"comparator: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
