# ---------------------------------------------------------------------------
# chain.py: dual pump of extracted stages on ideal clocks
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import re
import sys
from pathlib import Path

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, probes, steady, wells
from hodder_lift.characterise.boost import folders, layouts
from hodder_lift.layout.stage import ANTIPHASE, connections, device_names
from study import budget
from study.stages import to_stage

NAMES    = {"n": "pump_stage_n", "p": "pump_stage_p"}
BRANCHES = ("lower", "upper")

# The run starts this share of a period before the phase origin, so that the
# operating point that the .ic values pin is taken with no clock edge moving.
SHIFT = 0.03

# run length in periods, time steps a period
SETTLE  = 16
MEASURE = 4
STEPS   = 2000

# delivered charge of the last two periods, worst branch
PERIODIC_SHARE = 0.02

# Budget against the chain. A factor of 2 in C or N + 1 nodes in place of N
# moves the current by 24 % or more on both kits.
TOLERANCE = 0.15

# bottom-plate capacitance of each pump capacitor, as a share of it
ALPHA = 0.05

# forward limit of every junction
LIMIT_V = steady.LIMIT_V

# Largest |V| between two terminals of a stage device that the project holds.
# SKY130: 5.5 V for every pair of g5v0d10v5, the project's assumption; the
# kit's own text found gives 5 V Vgs and 10.5 V Vds. SG13G2: 3.0 V for every
# pair, the VGS_MAX, VGD_MAX and VDS_MAX of the model cards.
STRESS_LIMIT = {"sky130A": 5.5, "ihp-sg13g2": 3.0}

# Lower figures of the kit texts, printed beside the stress but not judged
CAVEATS = {
    "sky130A":    {"gs": (5.0, "Vgs of g5v0d10v5 in libs.tech/xschem/sky130_fd_pr/README.md"),
                   "gd": (5.0, "Vgs of g5v0d10v5 in libs.tech/xschem/sky130_fd_pr/README.md")},
    "ihp-sg13g2": {"db": (1.6, "VDB_MAX of sg13g2_moshv_parm.lib"),
                   "sb": (1.6, "VSB_MAX of sg13g2_moshv_parm.lib")},
}

# terminal pairs of the stress figures: name, first and second terminal
PAIRS = (("gs", "gate", "source"), ("gd", "gate", "drain"), ("ds", "drain", "source"),
         ("db", "drain", "bulk"), ("sb", "source", "bulk"))

# keyword of an end-stage override: the node that gated the second body
# device before the antiphase port, HIGH of an N-stage and LOW of a P-stage
OWN = "own"

# top of the output window of each kit, the command's default output level
OUTPUT = {"sky130A": 5.10, "ihp-sg13g2": 3.672}

# The pump capacitors are ideal, so they take the MiM corner as a share of
# nominal. The fast_hot shares (cap high on SKY130, wcs on SG13G2) are
# assumed values, not read from the kit modules.
FAST_SHARE = {"sky130A": 1.11, "ihp-sg13g2": 1.10}

# ---------------------------------------------------------------------------
# Phases
# ---------------------------------------------------------------------------

# Clock waveforms, rise and fall as fractions of the period at the start of
# each edge. clk1 to clk4 are the N-set of the lower branch, the primed set
# its complement for the upper branch. clk1 and clk2 are the steady bench's
# N-stage LOW and HIGH clocks, clk3 its N boost, clk3' its P boost; clk4 and
# clk4' are clk3 and clk3' half a period later.
HALF = 0.5

#            rise                          fall                          high level
WAVES = {
    "clk1":  (steady.N_LOW_RISE,           steady.N_LOW_FALL,            "pump"),
    "clk2":  (steady.N_HIGH_RISE,          steady.N_HIGH_FALL % 1.0,     "pump"),
    "clk1'": (steady.N_LOW_FALL,           steady.N_LOW_RISE,            "pump"),
    "clk2'": (steady.N_HIGH_FALL % 1.0,    steady.N_HIGH_RISE,           "pump"),
    "clk3":  (steady.BOOST_START,          steady.BOOST_END,             "boost"),
    "clk4":  (steady.BOOST_START + HALF,   steady.BOOST_END + HALF,      "boost"),
    "clk3'": (steady.BOOST_END,            steady.BOOST_START,           "boost"),
    "clk4'": (steady.BOOST_END + HALF,     steady.BOOST_START + HALF,    "boost"),
}

# Pump clock of node k by branch and k modulo 2. Node k of the upper branch
# takes the complement of node k of the lower branch, the pair that the
# drivers charge-share.
NODE_CLOCK = {
    ("lower", 1): "clk1",
    ("lower", 0): "clk2",
    ("upper", 1): "clk1'",
    ("upper", 0): "clk2'",
}

# Half of the period in which stage s (node s to node s + 1) transfers, by
# branch and s modulo 2: 0 the steady bench's half, 1 the other.
TRANSFER_HALF = {
    ("lower", 1): 0,
    ("lower", 0): 1,
    ("upper", 0): 0,
    ("upper", 1): 1,
}

# boost clock of a stage cell by type and transfer half
BOOST_CLOCK = {
    ("n", 0): "clk3",
    ("n", 1): "clk4",
    ("p", 0): "clk3'",
    ("p", 1): "clk4'",
}


@dataclasses.dataclass(frozen=True)
class Cell:
    branch:     str
    index:      int
    polarity:   str
    low:        str
    high:       str
    low_clock:  str
    high_clock: str
    boost:      str
    half:       int
    antiphase:  str

    @property
    def instance(self):
        return f"x{self.branch[0]}{self.index}"

    @property
    def boost_net(self):
        return f"b{self.branch[0]}{self.index}"


def polarity(branch, index, stages):
    """Stage type: N-stages and a P output stage below, an N input stage and P-stages above."""
    if branch == "lower":
        return "p" if index == stages else "n"
    return "n" if index == 0 else "p"


def node(branch, index, stages):
    """Net of node k of a branch; node 0 is its input and node N + 1 its output."""
    if index == 0:
        return f"in{branch[0]}"
    if index == stages + 1:
        return f"out{branch[0]}"
    return f"{branch[0]}{index}"


def node_clock(branch, index, stages):
    """Pump clock of node k, None at the input and the output."""
    if index in (0, stages + 1):
        return None
    return NODE_CLOCK[(branch, index % 2)]


def other(branch):
    return BRANCHES[1 - BRANCHES.index(branch)]


def antiphase_net(branch, index, kind, stages):
    """Node of the other branch at the position of a stage's antiphase gate:
    LOW's position for an N-stage, HIGH's for a P-stage."""
    return node(other(branch), index if kind == "n" else index + 1, stages)


def nets(stages):
    """Every net that an end stage's antiphase port may take."""
    return {node(branch, index, stages) for branch in BRANCHES for index in range(stages + 2)} | {"vout", "vss"}


def check_ends(ends, stages):
    """End-stage overrides as a sorted tuple of ((branch, index), net or OWN)."""
    if ends is None:
        return ()
    if not isinstance(ends, dict):
        raise ngspice.SimulationError(f"end-stage overrides {ends!r} are not a dict")
    checked = []
    for key, net in ends.items():
        net = net.lower() if isinstance(net, str) else net
        if (not isinstance(key, tuple) or len(key) != 2 or key[0] not in BRANCHES
                or isinstance(key[1], bool) or key[1] not in (0, stages)):
            raise ngspice.SimulationError(f"end-stage override {key!r} names no end stage; the end stages "
                                          f"are (branch, 0) and (branch, {stages})")
        if net != OWN and net not in nets(stages):
            raise ngspice.SimulationError(f"end-stage override of {key!r} names {net!r}, neither '{OWN}' "
                                          "nor a net of the chain")
        checked.append((key, net))
    return tuple(sorted(checked))


def cells(branch, stages, ends=()):
    """The N + 1 stage cells of one branch, input first; ends holds checked end-stage overrides."""
    if branch not in BRANCHES:
        raise ValueError(f"branch {branch!r} must be lower or upper")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 2:
        raise ValueError(f"stage count {stages!r} must be an integer of 2 or more")
    overrides = dict(ends)
    found = []
    for index in range(stages + 1):
        kind = polarity(branch, index, stages)
        half = TRANSFER_HALF[(branch, index % 2)]
        low, high = node(branch, index, stages), node(branch, index + 1, stages)
        gate = overrides.get((branch, index), antiphase_net(branch, index, kind, stages))
        if gate == OWN:
            gate = high if kind == "n" else low
        found.append(Cell(branch, index, kind, low, high, node_clock(branch, index, stages),
                          node_clock(branch, index + 1, stages), BOOST_CLOCK[(kind, half)], half, gate))
    return found


def high_at(wave, at):
    """Whether a waveform is at or rising to its high level at a fraction of the period."""
    rise, fall, _ = WAVES[wave]
    at = at % 1.0
    return rise <= at < fall if rise < fall else not fall <= at < rise


def steady_at(wave, at, edge):
    """Whether a waveform sits at its high level (True) or low level (False)
    at a fraction of the period, or None while an edge moves it."""
    rise, fall, _ = WAVES[wave]
    for start in (rise, fall):
        if 0 <= (at - start) % 1.0 < edge:
            return None
    return high_at(wave, at)


# ---------------------------------------------------------------------------
# Conditions
# ---------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Conditions:
    kit:       str
    corner:    str
    stages:    int
    supply:    float
    output:    float
    period:    float
    edge:      float
    branch:    float
    cap_share: float
    alpha:     float
    slices:    int
    nominal:   float
    ends:      tuple = ()

    def every(self):
        """Stage cells of both branches."""
        return cells("lower", self.stages, self.ends) + cells("upper", self.stages, self.ends)


def mim_share(kit, block, corner_name):
    """Pump capacitance at the corner over its nominal value."""
    if corner_name == "typical":
        return 1.0
    if corner_name == "slow_cold":
        side, _ = sizing.tile(block, kit)
        return kit.mim_capacitance_low(side, side) / kit.mim_capacitance(side, side)
    if corner_name == "fast_hot":
        return FAST_SHARE[kit.NAME]
    raise ngspice.SimulationError(f"no MiM share for the corner {corner_name!r}")


def conditions(kit_name, corner_name, output, design_path=None, overrides=(), alpha=ALPHA, ends=None):
    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    block  = design.load(kit_name, design_path, overrides)

    if isinstance(output, bool) or not isinstance(output, (int, float)) or not math.isfinite(output):
        raise ngspice.SimulationError(f"output level {output!r} is not a number")
    if output <= corner.supply:
        raise ngspice.SimulationError(f"output level of {output:.3f} V is not above the {corner.supply:.2f} V "
                                      "supply, so the pump has nothing to deliver into")
    if isinstance(alpha, bool) or not isinstance(alpha, (int, float)) or not 0 <= alpha < 1:
        raise ngspice.SimulationError(f"bottom-plate share {alpha!r} is not between 0 and 1")

    # the steady bench's own check of the edge against the period
    level = steady.levels(block, "n", corner.supply)
    share = mim_share(kit, block, corner_name)
    return Conditions(kit_name, corner_name, block.stages, corner.supply, float(output), level.period,
                      level.edge, level.pump * share, share, alpha, block.slices, level.pump,
                      check_ends(ends, block.stages))


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def safe(wave):
    return wave.replace("'", "b")


def pulse(wave, high, condition):
    """PULSE of a waveform from 0 to high; a waveform that is high at the
    start of the run starts high, so the first period follows the pattern."""
    rise, fall = ((at + SHIFT) % 1.0 for at in WAVES[wave][:2])
    T, edge = condition.period, condition.edge
    if rise < fall:
        first, second, at, width = 0.0, high, rise, fall - rise
    else:
        first, second, at, width = high, 0.0, fall, rise - fall
    return (f"PULSE({first:.6g} {second:.6g} {at * T:.6g} {edge:.6g} {edge:.6g} "
            f"{width * T - edge:.6g} {T:.6g})")


def start_level(wave):
    """High (True) or low (False) at the start of the run."""
    return high_at(wave, -SHIFT)


def relocated(expression, instance):
    """Probe path of the steady bench's X1 moved to another stage instance."""
    return re.sub(r"@(\w)\.x1\.", rf"@\1.{instance}.", expression)


@dataclasses.dataclass(frozen=True)
class Stage:
    """One stage type read once: subcircuit text with the ammeters and well
    diodes, its name, and its junction probes as the steady bench writes them."""
    name:     str
    text:     str
    currents: dict
    saved:    tuple


def plan(kind):
    """(device, drain, gate, source) of each device of the stage plan, nets in lower case."""
    names = device_names(kind)
    return tuple((names[key].lower(), drain.lower(), gate.lower(), source.lower())
                 for key, _, drain, gate, source in connections(kind))


def check_plan(found, path, kind):
    """Fail unless the extracted devices are those of the stage plan, each
    matched once by its gate and diffusion nets."""
    found = list(found)
    for device, drain, gate, source in plan(kind):
        hits = [entry for entry in found if entry[2] == gate and {entry[1], entry[3]} == {drain, source}]
        if len(hits) != 1:
            raise ngspice.SimulationError(f"{path}: expected one {device.upper()} from {drain} to {source} "
                                          f"gated by {gate}, found {len(hits)}")
        found.remove(hits[0])
    if found:
        raise ngspice.SimulationError(f"{path}: {', '.join(entry[0] for entry in found)} "
                                      "not in the stage plan")


def stage(netlist, gds, kind, kit_name):
    text, name = steady.read_stage(netlist, kind)
    kit   = kits.load(kit_name)
    extra = wells.cards(wells.measure(gds, kit), anode="VSS", cathode=steady.BODY)
    cell, found = steady.probed(text, netlist, kind, extra, kit_name)
    model = probes.device(kit, kind)

    currents = {net: [] for net in steady.NODES}
    saved    = []
    for instance, terminal, net in steady.junctions(found):
        expression, vectors = probes.junction(kit, instance, model, terminal)
        currents[net].append(expression)
        saved += vectors

    # The diode's id holds its charging current too, so capcur is taken off to leave the junction current.
    diodes = steady.diodes(extra)
    currents[steady.WELL] = [f"{diode}[id] - {diode}[capcur]" for diode in diodes]
    saved += [f"{diode}[{part}]" for diode in diodes for part in ("id", "capcur")]
    check_plan(found, netlist, kind)
    return Stage(name, cell, currents, tuple(dict.fromkeys(saved)))


def initial(condition):
    """Node voltages at the start of the run: node k of a branch at
    VDD + (k - 1) (VOUT - VDD) / N in its low phase, as the steady bench puts
    LOW, and a VDD higher when its clock starts high; gate and body as the
    steady bench sets them."""
    vdd, stages = condition.supply, condition.stages
    gain  = (condition.output - vdd) / stages
    start = {}
    for branch in BRANCHES:
        for index in range(1, stages + 1):
            wave  = node_clock(branch, index, stages)
            level = vdd + (index - 1) * gain + (vdd if start_level(wave) else 0.0)
            start[f"v({node(branch, index, stages)})"] = level

    levels = dict(start)
    for branch in BRANCHES:
        levels[f"v({node(branch, 0, stages)})"] = vdd
        levels[f"v({node(branch, stages + 1, stages)})"] = condition.output
    for cell in condition.every():
        low, high = levels[f"v({cell.low})"], levels[f"v({cell.high})"]
        if cell.polarity == "n":
            gate, body = low, min(low, high)
        else:
            gate, body = high, max(low, high)
        start[f"v({cell.instance}.{steady.GATE})"] = gate
        start[f"v({cell.instance}.{steady.BODY})"] = body
    return start


def sources(condition):
    """(source, net, wave, high level) of every pump clock and boost net."""
    found = []
    for branch in BRANCHES:
        for index in range(1, condition.stages + 1):
            net = node(branch, index, condition.stages)
            found.append((f"vk{net}", f"k{net}", node_clock(branch, index, condition.stages), condition.supply))
        for cell in cells(branch, condition.stages, condition.ends):
            found.append((f"v{cell.boost_net}", cell.boost_net, cell.boost, 2 * condition.supply))
    return found


def capacitance(condition, branch, index, weak=None):
    """Pump capacitor of node k of a branch, weak as (branch, node, scale)."""
    value = condition.branch
    if weak is not None and (weak[0], weak[1]) == (branch, index):
        value *= weak[2]
    return value


def terminals(cell):
    """Voltage of each stage net of a cell in the deck."""
    return {"low": f"v({cell.low})", "high": f"v({cell.high})",
            steady.GATE: f"v({cell.instance}.{steady.GATE})", steady.BODY: f"v({cell.instance}.{steady.BODY})",
            ANTIPHASE[cell.polarity].lower(): f"v({cell.antiphase})"}


def stress_names(condition):
    """(measure, cell, device, pair, first net, second net) of every stress figure."""
    found = []
    for cell in condition.every():
        for device, drain, gate, source in plan(cell.polarity):
            net = {"drain": drain, "gate": gate, "source": source, "bulk": steady.BODY}
            for pair, first, second in PAIRS:
                found.append((f"stress_{cell.instance}_{device}_{pair}", cell, device, pair,
                              net[first], net[second]))
    return found


def measures(condition):
    names = []
    for branch in BRANCHES:
        letter = branch[0]
        names += [f"qout_{letter}", f"qout_{letter}_last", f"qout_{letter}_before", f"qin_{letter}"]
    names += [f"q_{source}" for source, _, _, _ in sources(condition)]
    for cell in condition.every():
        for net in steady.NODES + (steady.WELL,):
            names += [f"vfwd_{cell.instance}_{net}", f"qfwd_{cell.instance}_{net}"]
        names.append(f"qrev_{cell.instance}")
    names += [entry[0] for entry in stress_names(condition)]
    return tuple(names)


def deck(condition, parts, weak=None, settle=SETTLE, measure=MEASURE, steps=STEPS, header=""):
    """Deck of one slice: both branches, every node clocked, VOUT held."""
    T      = condition.period
    total  = settle + measure
    stop   = total * T
    step   = T / steps
    stages = condition.stages
    every  = condition.every()

    lines = [
        f"* dual pump chain of {parts['n'].name} and {parts['p'].name}, {stages} nodes a branch",
        header,
        '.include "cell_n.spice"',
        '.include "cell_p.spice"',
        "",
        "VSS   VSS  0 0",
        f"VHOLD vout 0 {condition.output:.6g}"]

    # branches
    for branch in BRANCHES:
        letter = branch[0]
        lines += ["", f"* {branch} branch",
                  f"VIN{letter.upper()} {node(branch, 0, stages)} 0 {condition.supply:.6g}",
                  f"VSENSE{letter.upper()} {node(branch, stages + 1, stages)} vout 0"]
        for cell in cells(branch, stages, condition.ends):
            lines.append(f"{cell.instance} {cell.low} {cell.high} {cell.boost_net} VSS {cell.antiphase} "
                         f"{parts[cell.polarity].name}")
        for index in range(1, stages + 1):
            net   = node(branch, index, stages)
            value = capacitance(condition, branch, index, weak)
            lines.append(f"c{net} {net} k{net} {value:.6g}")
            lines.append(f"cb{net} k{net} 0 {condition.alpha * value:.6g}")

    # clocks
    lines += ["", "* pump clocks of VDD swing, boost clocks of 2 VDD"]
    for source, net, wave, high in sources(condition):
        lines.append(f"{source} {net} 0 {pulse(wave, high, condition)}")

    lines += ["", ".ic " + " ".join(f"{net}={value:.6g}" for net, value in initial(condition).items())]

    # saved vectors
    saved = ["vout", "vss"]
    for branch in BRANCHES:
        saved += [node(branch, index, stages) for index in range(stages + 2)]
        saved += [f"i(vsense{branch[0]})", f"i(vin{branch[0]})"]
    saved += [f"i({source})" for source, _, _, _ in sources(condition)]
    for cell in every:
        saved += [f"{cell.instance}.{steady.GATE}", f"{cell.instance}.{steady.BODY}",
                  f"i(v.{cell.instance}.vtransfer)"]
        saved += [relocated(vector, cell.instance) for vector in parts[cell.polarity].saved]

    lines += ["", ".control",
              "save " + " ".join(dict.fromkeys(saved)),
              f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"]

    # delivered and input charge over the measuring window, and the last two periods
    window = f"from={settle * T:.6g} to={stop:.6g}"
    for branch in BRANCHES:
        letter = branch[0]
        lines += [
            f"let supply_{letter} = -i(vin{letter})",
            f"meas tran qout_{letter} integ i(vsense{letter}) {window}",
            f"meas tran qout_{letter}_last integ i(vsense{letter}) {steady.window(total - 1, T)}",
            f"meas tran qout_{letter}_before integ i(vsense{letter}) {steady.window(total - 2, T)}",
            f"meas tran qin_{letter} integ supply_{letter} {window}"]

    # Charge each clock source gives out while at or rising to its high level,
    # which a driver or a 2 VDD rail would supply. The masks are built from the
    # time axis, because mask sources with sharp edges cut the time step.
    lines.append(f"let shifted = time / {T:.6g} - {SHIFT:g}")
    lines.append("let phase = shifted - floor(shifted)")
    for wave, (rise, fall, _) in WAVES.items():
        joined = "*" if rise < fall else "+"
        lines.append(f"let mask_{safe(wave)} = (phase ge {rise:.6g}) {joined} (phase lt {fall:.6g})")
    for source, _, wave, _ in sources(condition):
        lines.append(f"let out_{source} = -i({source}) * mask_{safe(wave)}")
        lines.append(f"meas tran q_{source} integ out_{source} {window}")

    # Forward bias and forward junction charge of every stage, and the
    # transfer device's reverse charge, over the measuring window
    for cell in every:
        part   = parts[cell.polarity]
        body   = f"v({cell.instance}.{steady.BODY})"
        nodes  = {"low": f"v({cell.low})", "high": f"v({cell.high})",
                  steady.GATE: f"v({cell.instance}.{steady.GATE})", steady.WELL: "v(vss)"}
        for net in steady.NODES + (steady.WELL,):
            if net == steady.WELL:
                forward = f"{nodes[net]} - {body}"
            elif cell.polarity == "n":
                forward = f"{body} - {nodes[net]}"
            else:
                forward = f"{nodes[net]} - {body}"
            label   = f"{cell.instance}_{net}"
            clipped = [f"(({relocated(probe, cell.instance)}) + abs({relocated(probe, cell.instance)}))/2"
                       for probe in part.currents[net]]
            lines += [f"let forward_{label} = {forward}",
                      f"let junction_{label} = " + " + ".join(clipped),
                      f"meas tran vfwd_{label} max forward_{label} {window}",
                      f"meas tran qfwd_{label} integ junction_{label} {window}"]
        ammeter = f"i(v.{cell.instance}.vtransfer)"
        lines += [f"let reverse_{cell.instance} = (abs({ammeter}) - {ammeter})/2",
                  f"meas tran qrev_{cell.instance} integ reverse_{cell.instance} {window}"]

    # largest |V| between two terminals of every stage device over the measuring window
    for name, cell, _, _, first, second in stress_names(condition):
        voltage = terminals(cell)
        lines += [f"let {name}_v = abs({voltage[first]} - {voltage[second]})",
                  f"meas tran {name} max {name}_v {window}"]

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def bench(extracted, built, kit_name, corner_name, output, design_path=None, overrides=(), alpha=ALPHA,
          weak=None, settle=SETTLE, measure=MEASURE, steps=STEPS, ends=None):
    """Deck, its files and the conditions of one chain run; ends maps
    (branch, stage index) of an end stage to the net of its antiphase port,
    or to OWN for the node that gated the second body device before."""
    for count, label in ((settle, "settling"), (measure, "measuring")):
        if isinstance(count, bool) or not isinstance(count, int) or count < 2:
            raise ngspice.SimulationError(f"{label} window of {count!r} periods must be a whole count of 2 or more")
    condition = conditions(kit_name, corner_name, output, design_path, overrides, alpha, ends)
    if weak is not None and not (weak[0] in BRANCHES and 1 <= weak[1] <= condition.stages and weak[2] > 0):
        raise ngspice.SimulationError(f"weak capacitor {weak!r} names no node of the chain")

    parts = {kind: stage(Path(extracted) / f"{name}.spice", Path(built) / f"{name}.gds", kind, kit_name)
             for kind, name in NAMES.items()}
    kit   = kits.load(kit_name)
    text  = deck(condition, parts, weak, settle, measure, steps,
                 ngspice.header(kit, ngspice.corner(kit, corner_name)))
    files = {"cell_n.spice": parts["n"].text, "cell_p.spice": parts["p"].text}
    return text, files, condition


# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------

def periodic(values, share=PERIODIC_SHARE):
    """Change of each branch's delivered charge over the last two periods; an
    error when the worst change is over share or a branch delivers nothing."""
    changes = {}
    for branch in BRANCHES:
        letter = branch[0]
        last, before = values[f"qout_{letter}_last"], values[f"qout_{letter}_before"]
        if last <= 0:
            raise ngspice.SimulationError(f"the {branch} branch delivered {last * 1e15:.1f} fC in the last "
                                          "period, not a positive charge")
        changes[branch] = abs(last - before) / last
    worst = max(changes, key=changes.get)
    if changes[worst] > share:
        raise ngspice.SimulationError(f"not periodic: the {worst} branch's delivered charge changed by "
                                      f"{changes[worst] * 100:.1f} % over the last two periods")
    return changes


def figures(values, condition, measure=MEASURE):
    """Currents (A), supply charges a period (C), efficiency, and for every
    stage cell the peak forward bias (mV), the forward and reverse charges a
    period (fC) and the device stress (V), all over the measuring window."""
    missing = [name for name in measures(condition) if name not in values]
    if missing:
        raise ngspice.SimulationError(f"no value for the measure {', '.join(missing[:4])}"
                                      + (f" and {len(missing) - 4} more" if len(missing) > 4 else ""))
    changes = periodic(values)
    T = condition.period
    current = {branch: values[f"qout_{branch[0]}"] / (measure * T) for branch in BRANCHES}

    charges = {"input": sum(values[f"qin_{branch[0]}"] for branch in BRANCHES) / measure,
               "clocks": 0.0, "boost": 0.0}
    for source, _, wave, _ in sources(condition):
        charges["clocks" if WAVES[wave][2] == "pump" else "boost"] += values[f"q_{source}"] / measure
    for name, charge in charges.items():
        if charge <= 0:
            raise ngspice.SimulationError(f"the {name} sources gave {charge * 1e15:.2f} fC a period, "
                                          "not a charge into the pump")

    total  = sum(current.values())
    energy = condition.supply * (charges["input"] + charges["clocks"]) + 2 * condition.supply * charges["boost"]
    vfwd   = {}
    qfwd   = {}
    qrev   = {}
    for cell in condition.every():
        vfwd[cell.instance] = {net: values[f"vfwd_{cell.instance}_{net}"] * 1e3
                               for net in steady.NODES + (steady.WELL,)}
        qfwd[cell.instance] = {net: values[f"qfwd_{cell.instance}_{net}"] / measure * 1e15
                               for net in steady.NODES + (steady.WELL,)}
        qrev[cell.instance] = values[f"qrev_{cell.instance}"] / measure * 1e15
    stress = {}
    for name, cell, device, pair, _, _ in stress_names(condition):
        stress.setdefault(cell.instance, {}).setdefault(device, {})[pair] = values[name]
    return {
        "current":    total,
        "branches":   current,
        "charges":    charges,
        "efficiency": condition.output * total * T / energy,
        "vfwd_mv":    vfwd,
        "qfwd_fc":    qfwd,
        "qrev_fc":    qrev,
        "stress_v":   stress,
        "change":     changes,
        "conditions": condition,
    }


def run(extracted, built, kit_name, corner_name, output, design_path=None, overrides=(), alpha=ALPHA,
        weak=None, settle=SETTLE, measure=MEASURE, steps=STEPS, timeout=None, ends=None):
    """Figures of one chain run in periodic steady state."""
    text, files, condition = bench(extracted, built, kit_name, corner_name, output, design_path, overrides,
                                   alpha, weak, settle, measure, steps, ends)
    names  = measures(condition)
    values = ngspice.run(text, names, files=files, timeout=timeout, kit=kits.load(kit_name))
    return figures(values, condition, measure)


# ---------------------------------------------------------------------------
# Prediction
# ---------------------------------------------------------------------------

def budget_stage(result):
    """Budget view of one steady bench result, as the study takes it."""
    return to_stage(result)


def pump(condition, stages=None):
    """Budget pump of one slice at the chain's conditions."""
    return budget.Pump(stages=stages or condition.stages, capacitance=2 * condition.nominal, slices=1,
                       frequency=1 / condition.period, supply=condition.supply, alpha=condition.alpha,
                       cap_share=condition.cap_share)


def prediction(condition, stage_n, stage_p, stages=None):
    """Current (A), supply charges a period (C) and efficiency of one slice by
    the budget, with every period pumped and nothing else drawing."""
    model   = pump(condition, stages)
    output  = condition.output
    current = budget.drive(model, stage_n, stage_p, output)
    parts   = budget.period_charges(model, stage_n, stage_p, output, shared_boost=False, driver_share=0.0)
    none    = budget.Fixed(oscillator=0.0, logic=0.0, comparator=0.0, leakage=0.0)
    own, _, _ = budget.efficiency(model, stage_n, stage_p, output, current, 0.0, none,
                                  shared_boost=False, driver_share=0.0)

    # The chain counts the boost charge at 2 VDD, the budget through its
    # doubler. Every other part but the input is drawn by the pump clocks.
    boost   = parts["boost"] / budget.DOUBLER
    clocks  = sum(charge for name, charge in parts.items()
                  if name not in ("delivered", "input", "boost", "drivers"))
    charges = {"input": parts["input"], "clocks": clocks, "boost": boost}
    energy  = condition.supply * (charges["input"] + charges["clocks"]) + 2 * condition.supply * boost
    return {"current": current, "charges": charges,
            "efficiency": output * current * condition.period / energy, "budget_efficiency": own}


def weak_current(condition, stage_n, stage_p, weak):
    """Current (A) of one slice by the budget with one node's capacitor scaled,
    weak as (branch, node, scale): the node's drop grows by 1 / scale and its
    stray share by the same factor."""
    branch, index, scale = weak
    model = pump(condition)
    total = 0.0
    for name, stages in zip(BRANCHES, budget.chain(model, stage_n, stage_p)):
        stages = list(stages)
        if name == branch:
            node = stages[index - 1]
            stages[index - 1] = dataclasses.replace(node, transfer=node.transfer * scale,
                                                    coupling=1 / (1 + (1 / node.coupling - 1) / scale))
        current, _, _ = budget.branch_current(model, stages, condition.output)
        total += max(current, 0.0)
    return total


def error(predicted, measured):
    """Relative error of a prediction against the chain."""
    if measured == 0:
        raise ValueError("no measured figure to compare against")
    return predicted / measured - 1


def mismatch(predicted, measured, tolerance=TOLERANCE):
    """Description of the disagreement when over tolerance, else None."""
    miss = error(predicted, measured)
    if abs(miss) > tolerance:
        return f"predicted {predicted:.4g} against {measured:.4g}, {miss:+.1%}"
    return None


def describe(condition, weak=None, settle=SETTLE, measure=MEASURE):
    """What the bench did, in one sentence."""
    fault = "" if weak is None else f", {weak[0]} node {weak[1]} at {weak[2]:g} of its capacitor"
    ends  = ""
    for (branch, index), net in condition.ends:
        port = ANTIPHASE[polarity(branch, index, condition.stages)]
        ends += f", {port} of x{branch[0]}{index} on " + ("its own node as before" if net == OWN else net)
    return (f"{condition.kit} at {condition.corner}, {condition.supply:.2f} V, one of {condition.slices} "
            f"slices simulated, two branches of {condition.stages} nodes and {condition.stages + 1} extracted "
            f"stage cells, inputs at VDD, VOUT held at {condition.output:.3f} V, each antiphase port on the "
            f"other branch's node at the same position{ends}, ideal clocks of {condition.edge * 1e9:g} ns "
            f"edges, boost at 2 VDD, {condition.branch * 1e12:.3f} pF pump capacitors, alpha "
            f"{condition.alpha:g}{fault}, {measure} periods measured after {settle} settling")


# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

def numbers(rows, what):
    """Rows of (key, value), each value checked to be a finite number."""
    if not rows:
        raise ValueError(f"no {what} to judge")
    for key, value in rows:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{what} of {key} is {value!r}, not a number")
    return rows


def junction_misses(vfwd, limit_mv=LIMIT_V * 1e3):
    """(instance, junction): forward bias (mV) of every junction over the limit, worst first."""
    rows = numbers([((instance, net), value) for instance, peaks in vfwd.items() for net, value in peaks.items()],
                   "forward bias")
    over = [(key, value) for key, value in rows if value > limit_mv]
    return dict(sorted(over, key=lambda row: -row[1]))


def stress_misses(stress, limit_v):
    """(instance, device, pair): stress (V) of every pair over the limit, worst first."""
    rows = numbers([((instance, device, pair), value) for instance, devices in stress.items()
                    for device, pairs in devices.items() for pair, value in pairs.items()], "device stress")
    over = [(key, value) for key, value in rows if value > limit_v]
    return dict(sorted(over, key=lambda row: -row[1]))


def stress_limit(kit_name):
    if kit_name not in STRESS_LIMIT:
        raise ValueError(f"no stress limit for the kit {kit_name}")
    return STRESS_LIMIT[kit_name]


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# time limit of one command run (s)
TIMEOUT = 3600

JUNCTION_NODE = {"low": "LOW", "high": "HIGH", steady.GATE: "the gate node"}


def junction_sense(kind, net):
    """Forward sense of one junction of a stage cell, in words."""
    if net == steady.WELL:
        return "well to substrate, substrate (VSS) over the body"
    if kind == "n":
        return f"body to {JUNCTION_NODE[net]}, body over {JUNCTION_NODE[net]}"
    return f"body to {JUNCTION_NODE[net]}, {JUNCTION_NODE[net]} over the body"


def ends_option(texts):
    """End-stage overrides from BRANCH:INDEX=NET texts."""
    ends = {}
    for text in texts:
        match = re.fullmatch(r"(lower|upper):(\d+)=(\S+)", text)
        if not match:
            raise ValueError(f"end-stage override {text!r} is not BRANCH:INDEX=NET")
        ends[(match.group(1), int(match.group(2)))] = match.group(3)
    return ends or None


def report(result, settle, measure):
    """Printed lines of one chain run, and the count of junctions and stresses over their limits."""
    condition = result["conditions"]
    where = describe(condition, settle=settle, measure=measure)
    lines = []
    for branch, current in result["branches"].items():
        lines.append(f"iout_ua = {current * 1e6:.4g} ({where}, {branch} branch into VOUT)")
    lines.append(f"iout_ua = {result['current'] * 1e6:.4g} ({where}, both branches of the slice into VOUT)")

    every = {cell.instance: cell for cell in condition.every()}
    for instance, cell in every.items():
        name  = f"{instance}, {cell.polarity.upper()}-stage {cell.index} of the {cell.branch} branch"
        for net in steady.NODES + (steady.WELL,):
            sense = junction_sense(cell.polarity, net)
            lines.append(f"vfwd_mv = {result['vfwd_mv'][instance][net]:.1f} ({where}, {name}, {sense}, "
                         "peak over the measured periods)")
            lines.append(f"qfwd_fc = {result['qfwd_fc'][instance][net]:.4g} ({where}, {name}, {sense}, "
                         "forward charge a period)")
        lines.append(f"qrev_fc = {result['qrev_fc'][instance]:.4g} ({where}, {name}, transfer device "
                     "from HIGH back to LOW, charge a period)")

    limit   = stress_limit(condition.kit)
    caveats = CAVEATS.get(condition.kit, {})
    for instance, devices in result["stress_v"].items():
        for device, pairs in devices.items():
            for pair, value in pairs.items():
                _, first, second = next(entry for entry in PAIRS if entry[0] == pair)
                verdict = "over" if value > limit else "within"
                text = (f"stress_v = {value:.3f} ({where}, {instance} {device.upper()}, largest |V| "
                        f"{first} to {second} over the measured periods; {verdict} the project's "
                        f"{limit:g} V")
                if pair in caveats:
                    bound, source = caveats[pair]
                    text += f"; kit caveat {bound:g} V, {source}: " + ("over" if value > bound else "within")
                lines.append(text + ")")

    misses = junction_misses(result["vfwd_mv"])
    for instance, cell in every.items():
        for net in steady.NODES + (steady.WELL,):
            value   = result["vfwd_mv"][instance][net]
            verdict = "over" if (instance, net) in misses else "within"
            lines.append(f"junction_verdict = {verdict} ({where}, {instance}, "
                         f"{junction_sense(cell.polarity, net)}, {value:.1f} mV against the "
                         f"{LIMIT_V * 1e3:.0f} mV limit)")
    return lines, len(misses) + len(stress_misses(result["stress_v"], limit))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m study.chain",
                                     description="junctions, currents and device stress of one slice of the "
                                                 "dual pump of extracted stages")
    folders(parser)
    parser.add_argument("--corner", required=True, help="model corner of the kit")
    parser.add_argument("--output", type=float, metavar="V",
                        help="level at which VOUT is held (default the top of the kit's output window)")
    parser.add_argument("--settle", type=int, default=SETTLE, metavar="N", help=f"settling periods (default {SETTLE})")
    parser.add_argument("--measure", type=int, default=MEASURE, metavar="N",
                        help=f"measured periods (default {MEASURE})")
    parser.add_argument("--end", action="append", default=[], metavar="BRANCH:INDEX=NET",
                        help=f"net of an end stage's antiphase port, or {OWN}; repeatable")
    options = parser.parse_args(argv)

    folder = layouts(options, "chain")
    if folder is None:
        return 2
    output = options.output if options.output is not None else OUTPUT.get(options.kit)
    try:
        if output is None:
            raise ValueError(f"no default output level for the kit {options.kit}; give --output")
        ends   = ends_option(options.end)
        result = run(options.extracted, folder, options.kit, options.corner, output, settle=options.settle,
                     measure=options.measure, timeout=TIMEOUT, ends=ends)
        lines, count = report(result, options.settle, options.measure)
    except (ngspice.SimulationError, design.DesignError, ValueError) as error:
        print(f"chain: error: {error}", file=sys.stderr)
        return 2

    print("\n".join(lines))
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
