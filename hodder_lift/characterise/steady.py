# ---------------------------------------------------------------------------
# steady.py: junction bias of a stage in steady pumping
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import re
import sys

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, probes, wells
from hodder_lift.characterise.boost import folders, layouts, read_stage

KIT     = "sky130A"
STAGES  = {"pump_stage_n": "n", "pump_stage_p": "p"}
CORNERS = ("typical", "slow_cold", "fast_hot")

# internal nets of the extracted stage
BODY  = "body"
GATE  = "gate"
NODES = ("low", "high", "gate")

# junction of the wells to the substrate
WELL = "well"

# node of the branch that LOW sits on, counted from the supply
POSITION = {"n": 1, "p": 2}

# clock edges as fractions of the period; the edge time itself comes from
# the design or the caller
N_LOW_FALL  = 0.50
N_LOW_RISE  = 0.94
N_HIGH_RISE = 0.44
N_HIGH_FALL = 1.00
BOOST_START = 0.04
BOOST_END   = 0.40
NEIGHBOUR   = (0.54, 0.90)

# Node and gate readings stand this share of the period clear of an edge,
# and an edge may take at most EDGE_LIMIT of the period to stay inside them.
# The limit is compared with a relative slack so that 3 ns still meets 3 % of
# 100 ns along either float path.
GUARD      = 0.005
EDGE_LIMIT = 0.03
EDGE_SLACK = 1e-9

# neighbour switches and run length
SWITCH_ON  = 1e3
SWITCH_OFF = 1e12
PERIODS    = 8
STEPS      = 5000

# forward limit and periodic steady state between the last two periods
LIMIT_V       = 0.400
SETTLED_V     = 0.010
SETTLED_SHARE = 0.02

INSTANCE = re.compile(r"^[ \t]*(X\S*)[ \t]+(.*)$", re.IGNORECASE | re.MULTILINE)
NAME     = re.compile(r"^X[A-Za-z0-9_]+$", re.IGNORECASE)
CARD     = re.compile(r"^[ \t]*(X\S+)[ \t]+(\S+)[ \t]+(\S+)[ \t]+(\S+)", re.IGNORECASE | re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Levels:
    supply: float
    gain:   float
    source: float
    load:   float
    pump:   float
    period: float
    edge:   float


# ---------------------------------------------------------------------------
# Netlist
# ---------------------------------------------------------------------------

def devices(text, path, polarity, kit_name=KIT):
    """(instance, drain, gate, source) of every stage device, bulks checked."""
    model = probes.device(kits.load(kit_name), polarity).lower()
    found = []
    for name, rest in INSTANCE.findall(text):
        fields = rest.split()
        if not any(field.lower() == model for field in fields):
            continue
        if len(fields) < 5 or fields[4].lower() != model:
            raise ngspice.SimulationError(f"{path}: {name} is not a four-terminal {model} call")
        if not NAME.fullmatch(name):
            raise ngspice.SimulationError(f"{path}: cannot probe the junctions of instance {name}")
        drain, gate, source, bulk = (field.lower() for field in fields[:4])
        if bulk != BODY:
            raise ngspice.SimulationError(f"{path}: {name} has its bulk on {bulk}, not on {BODY}")
        found.append((name.lower(), drain, gate, source))
    if not found:
        raise ngspice.SimulationError(f"{path}: no {model} found")
    return found


def junctions(found):
    """(instance, terminal, net) of every diffusion not tied to the body."""
    terminals = []
    for name, drain, _, source in found:
        for terminal, net in (("drain", drain), ("source", source)):
            if net != BODY:
                terminals.append((name, terminal, net))

    nets = {net for _, _, net in terminals}
    missing = [node for node in NODES if node not in nets]
    if missing:
        raise ngspice.SimulationError(f"no junction on the stage node {', '.join(missing)}")
    unknown = sorted(nets - set(NODES))
    if unknown:
        raise ngspice.SimulationError(f"junction on the unexpected net {', '.join(unknown)}")
    return terminals


def transfer(found, path):
    """Instance and LOW-side terminal of the one device from LOW to HIGH gated by the gate node."""
    hits = [(name, drain) for name, drain, gate, source in found
            if gate == GATE and {drain, source} == {"low", "high"}]
    if len(hits) != 1:
        raise ngspice.SimulationError(f"{path}: expected one transfer device from LOW to HIGH "
                                      f"gated by {GATE}, found {len(hits)}")
    name, drain = hits[0]
    return name, "drain" if drain == "low" else "source"


def diodes(cards):
    """Path of every diode inside the well diode cards, checked for substrate anode and body cathode."""
    found = []
    for name, first, second, model in CARD.findall(cards):
        entry = wells.model(model)
        anode, cathode = (second, first) if entry.cathode_first else (first, second)
        if anode.upper() != "VSS" or cathode.lower() != BODY:
            raise ngspice.SimulationError(f"well diode {name} runs from {anode} to {cathode}, "
                                          f"not from VSS to {BODY}")
        found += [f"@d.x1.{name.lower()}.{inner.lower()}" for inner in entry.inner]
    if not found:
        raise ngspice.SimulationError("no well diode to add on the body")
    return found


def probed(text, path, polarity, extra="", kit_name=KIT):
    """Stage text with an ammeter on the transfer device's LOW terminal and extra lines."""
    found = devices(text, path, polarity, kit_name)
    name, terminal = transfer(found, path)
    index = 0 if terminal == "drain" else 2

    def rewire(match):
        if match.group(1).lower() != name:
            return match.group(0)
        fields = match.group(2).split()
        fields[index] = "low_transfer"
        return f"{match.group(1)} {' '.join(fields)}"

    text = INSTANCE.sub(rewire, text)
    return wells.placed(text, "Vtransfer LOW low_transfer 0\n" + extra, path), found


# ---------------------------------------------------------------------------
# Deck
# ---------------------------------------------------------------------------

def levels(block, polarity, supply, edge=None):
    """Source and load levels of the stage from the target gain per stage."""
    gain   = (block.target_output - supply) / block.stages
    source = supply + (POSITION[polarity] - 1) * gain
    period = 1.0 / block.clock_frequency
    edge   = block.clock_edge if edge is None else edge
    if not 0 < edge <= EDGE_LIMIT * period * (1 + EDGE_SLACK):
        raise ngspice.SimulationError(f"clock edge of {edge * 1e9:g} ns is outside 0 to {EDGE_LIMIT:.0%} "
                                      f"of the {period * 1e9:g} ns period, so the edges overlap "
                                      "the bench's readings")
    return Levels(supply, gain, source, source + 2 * gain,
                  sizing.branch_capacitance(block), period, edge)


def pulse(start_level, end_level, at, width, level):
    """PULSE of a level that moves at 'at' and returns after 'width' (fractions of period)."""
    T, edge = level.period, level.edge
    return (f"PULSE({start_level:.6g} {end_level:.6g} {at * T:.6g} {edge:.6g} {edge:.6g} "
            f"{width * T - edge:.6g} {T:.6g})")


def clocks(polarity, level):
    """Pump clock of LOW and HIGH, boost clock, and neighbour window sources."""
    vdd = level.supply
    boost_width = BOOST_END - BOOST_START

    low_n  = pulse(vdd, 0, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, level)
    high_n = pulse(0, vdd, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, level)
    if polarity == "n":
        low, high = low_n, high_n
        boost = pulse(0, 2 * vdd, BOOST_START, boost_width, level)
    else:
        # the P-set is the complement of the other N clock
        low   = pulse(vdd, 0, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, level)
        high  = pulse(0, vdd, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, level)
        boost = pulse(2 * vdd, 0, BOOST_START, boost_width, level)

    window = pulse(0, 1, NEIGHBOUR[0], NEIGHBOUR[1] - NEIGHBOUR[0], level)
    return low, high, boost, window


def coupling_windows(polarity):
    """Start and end (fractions of period) of the quiet edge of LOW and of HIGH.

    Between the end of the boost pulse and the opening of the neighbours each
    node's clock moves once while no transfer device or neighbour conducts.
    """
    low_edge, high_edge = (N_LOW_FALL, N_HIGH_RISE) if polarity == "n" else (N_HIGH_RISE, N_LOW_FALL)
    events = sorted((N_HIGH_RISE, N_LOW_FALL, NEIGHBOUR[0]))

    def span(at):
        after = next(event for event in events if event > at)
        return at - GUARD, after - GUARD

    return {"low": span(low_edge), "high": span(high_edge)}


def boost_window():
    """Start and end (fractions of period) over which the boost edge charge is counted."""
    return BOOST_START - GUARD, (BOOST_START + BOOST_END) / 2


def rail_windows(polarity):
    """Two spans (fractions of period) that together cover the boost source at
    or rising to its high level, from the start of its rising edge to the start
    of its falling edge."""
    if polarity == "n":
        middle = (BOOST_START + BOOST_END) / 2
        return (BOOST_START, middle), (middle, BOOST_END)
    return (0.0, BOOST_START), (BOOST_END, 1.0)


def clock_high_spans(polarity):
    """Spans (fractions of period) in which each pump clock is at or rising to
    VDD, from the start of its rising edge to the start of its falling edge,
    split at the period's end."""
    if polarity == "n":
        rise = {"low": N_LOW_RISE, "high": N_HIGH_RISE}
        fall = {"low": N_LOW_FALL, "high": N_HIGH_FALL}
    else:
        rise = {"low": N_HIGH_FALL, "high": N_LOW_FALL}
        fall = {"low": N_HIGH_RISE, "high": N_LOW_RISE}

    spans = {}
    for net in ("low", "high"):
        start, end = rise[net] % 1.0, fall[net] % 1.0 or 1.0
        spans[net] = [(start, end)] if start < end else [(start, 1.0), (0.0, end)]
    return spans


def initial(polarity, level):
    """Node voltages at the start of a period, near the periodic state."""
    vdd  = level.supply
    low  = level.source + vdd
    high = level.load - vdd
    if polarity == "n":
        return {"low": low, "high": high, GATE: level.source, BODY: min(low, high)}
    return {"low": low, "high": high, GATE: level.load, BODY: max(low, high)}


def window(index, period):
    return f"from={index * period:.6g} to={(index + 1) * period:.6g}"


def measures():
    names = []
    for node in NODES + (WELL,):
        names += [f"vfwd_{node}", f"qfwd_{node}"]
    names += ["qrev", "qtransfer", "qin", "qout", "qout_before", "qboost", "qrail_first", "qrail_second",
              "qwell", "body_max", "body_min", "body_travel"]
    for node in ("low", "high", GATE, BODY):
        names += [f"{node}_start", f"{node}_end"]
    for node in ("low", "high"):
        names += [f"{node}_quiet_before", f"{node}_quiet_after",
                  f"clock_{node}_quiet_before", f"clock_{node}_quiet_after"]
    names += ["gate_boost_before", "gate_boost_after"]
    for node in ("low", "high"):
        names += [f"qclock_{node}_{index}" for index in range(2)]
    return tuple(names)


def deck(name, polarity, header, level, currents, saved, wells_found, steps=STEPS):
    """Deck of one stage; currents holds the forward junction current expressions of each node."""
    low_clock, high_clock, boost_clock, window_clock = clocks(polarity, level)
    T     = level.period
    stop  = PERIODS * T
    last  = PERIODS - 1
    step  = T / steps
    start = initial(polarity, level)

    node = {"low": "v(low)", "high": "v(high)", "gate": f"v(x1.{GATE})", BODY: f"v(x1.{BODY})"}
    body = node[BODY]
    currents = dict(currents)
    node[WELL] = "v(vss)"

    # The diode's id holds its charging current too, so capcur is taken off to leave the junction current.
    currents[WELL] = [f"{diode}[id] - {diode}[capcur]" for diode in wells_found]
    saved = list(saved) + [f"{diode}[{part}]" for diode in wells_found for part in ("id", "capcur")]

    lines = [
        f"* steady-state junction bias of {name}",
        header,
        '.include "cell.spice"',
        "",
        f"X1 LOW HIGH BOOST VSS {name}",
        "VSS VSS 0 0",
        "",
        "* pump capacitors on four-phase clocks, boost at 2 VDD",
        f"VCLOCKL CLOCKL 0 {low_clock}",
        f"VCLOCKH CLOCKH 0 {high_clock}",
        f"VBOOST  BOOST  0 {boost_clock}",
        f"CLOW  LOW  CLOCKL {level.pump:.6g}",
        f"CHIGH HIGH CLOCKH {level.pump:.6g}",
        "",
        "* previous stage fills LOW and next stage empties HIGH in the other half",
        f"VWINDOW WINDOW 0 {window_clock}",
        f".model neighbour sw(vt=0.5 vh=0 ron={SWITCH_ON:g} roff={SWITCH_OFF:g})",
        f"VSOURCE SOURCE 0 {level.source:.6g}",
        f"VLOAD   LOAD   0 {level.load:.6g}",
        "VIN  SOURCE SOURCE_SWITCH 0",
        "VOUT LOAD_SWITCH LOAD 0",
        "SIN  SOURCE_SWITCH LOW  WINDOW 0 neighbour",
        "SOUT HIGH LOAD_SWITCH   WINDOW 0 neighbour",
        "",
        # The .ic values pin the operating point that starts the run; with uic
        # instead, the SG13G2 P-stage at slow_cold stalls in the first step.
        ".ic " + " ".join(f"{node[net]}={value:.6g}" for net, value in start.items()),
        "",
        ".control",
        "save vss low high boost clockl clockh x1.gate x1.body i(vin) i(vout) i(vboost) i(vclockl) i(vclockh) i(v.x1.vtransfer) "
        + " ".join(dict.fromkeys(saved)),
        f"tran {step:.6g} {stop:.6g} 0 {step:.6g}"]

    # forward bias and forward junction current of each node, and of the wells to the substrate
    for net in NODES + (WELL,):
        forward = f"{body} - {node[net]}" if polarity == "n" else f"{node[net]} - {body}"
        if net == WELL:
            forward = f"{node[WELL]} - {body}"
        lines.append(f"let forward_{net} = {forward}")
        clipped = [f"(({probe}) + abs({probe}))/2" for probe in currents[net]]
        lines.append(f"let junction_{net} = " + " + ".join(clipped))
        lines.append(f"meas tran vfwd_{net} max forward_{net} {window(last, T)}")
        lines.append(f"meas tran qfwd_{net} integ junction_{net} {window(last, T)}")

    # Charge that swings the wells each way over the period, half the
    # integral of the magnitude of their charging current
    lines += [
        "let well_charging = " + " + ".join(f"{diode}[capcur]" for diode in wells_found),
        "let well_swing = abs(well_charging) / 2",
        f"meas tran qwell integ well_swing {window(last, T)}",
        f"meas tran body_max max {body} {window(last, T)}",
        f"meas tran body_min min {body} {window(last, T)}",
        f"let body_speed = abs(deriv({body}))",
        f"meas tran body_travel integ body_speed {window(last, T)}"]

    # transfer device both ways, charge in and out
    lines += [
        "let transfer_forward = (i(v.x1.vtransfer) + abs(i(v.x1.vtransfer)))/2",
        "let transfer_reverse = (abs(i(v.x1.vtransfer)) - i(v.x1.vtransfer))/2",
        f"meas tran qtransfer integ transfer_forward {window(last, T)}",
        f"meas tran qrev integ transfer_reverse {window(last, T)}",
        f"meas tran qin integ i(vin) {window(last, T)}",
        f"meas tran qout integ i(vout) {window(last, T)}",
        f"meas tran qout_before integ i(vout) {window(last - 1, T)}"]

    # Boost charge on the edge that opens the transfer device, and the net
    # charge the source gives out while at or rising to its high level, which
    # a 2 VDD rail would supply.
    begin, end = boost_window()
    sense = "-" if polarity == "n" else ""
    lines += [
        f"let boost_current = {sense}i(vboost)",
        "let boost_out = -i(vboost)",
        f"meas tran qboost integ boost_current from={(last + begin) * T:.6g} to={(last + end) * T:.6g}",
        f"meas tran gate_boost_before find {node[GATE]} at={(last + begin) * T:.6g}",
        f"meas tran gate_boost_after find {node[GATE]} at={(last + end) * T:.6g}"]
    for label, (first, second) in zip(("first", "second"), rail_windows(polarity)):
        lines.append(f"meas tran qrail_{label} integ boost_out "
                     f"from={(last + first) * T:.6g} to={(last + second) * T:.6g}")

    # Charge each pump clock gives out while at or rising to VDD, which a
    # driver draws from the supply; a span that does not wrap is split in two.
    for net, source in (("low", "vclockl"), ("high", "vclockh")):
        lines.append(f"let clock_out_{net} = -i({source})")
        spans = clock_high_spans(polarity)[net]
        if len(spans) == 1:
            first, second = spans[0]
            middle = (first + second) / 2
            spans = [(first, middle), (middle, second)]
        for index, (first, second) in enumerate(spans):
            lines.append(f"meas tran qclock_{net}_{index} integ clock_out_{net} "
                         f"from={(last + first) * T:.6g} to={(last + second) * T:.6g}")

    # each node and its clock across the node's quiet edge
    clock = {"low": "v(clockl)", "high": "v(clockh)"}
    for net, (before, after) in coupling_windows(polarity).items():
        for label, at in (("before", before), ("after", after)):
            lines.append(f"meas tran {net}_quiet_{label} find {node[net]} at={(last + at) * T:.6g}")
            lines.append(f"meas tran clock_{net}_quiet_{label} find {clock[net]} at={(last + at) * T:.6g}")

    # node voltages at the ends of the last period
    for net in ("low", "high", GATE, BODY):
        lines.append(f"meas tran {net}_start find {node[net]} at={last * T:.6g}")
        lines.append(f"meas tran {net}_end find {node[net]} at={stop:.6g}")

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def settled(values):
    """Node drifts over the last period and the change of delivered charge; fail if not periodic."""
    drifts = {net: values[f"{net}_end"] - values[f"{net}_start"] for net in ("low", "high", GATE, BODY)}
    worst  = max(drifts, key=lambda net: abs(drifts[net]))
    if abs(drifts[worst]) > SETTLED_V:
        raise ngspice.SimulationError(f"not periodic after {PERIODS} periods: {worst} moved "
                                      f"{drifts[worst] * 1e3:.1f} mV over the last period")

    delivered, before = values["qout"], values["qout_before"]
    if delivered <= 0:
        raise ngspice.SimulationError(f"the stage delivered {delivered * 1e15:.1f} fC a period, "
                                      "not a positive charge")
    change = abs(delivered - before) / delivered
    if change > SETTLED_SHARE:
        raise ngspice.SimulationError(f"not periodic after {PERIODS} periods: delivered charge "
                                      f"changed by {change * 100:.1f} % over the last period")
    return drifts


def coupling(values, net):
    """Swing of a node over the swing of its clock across the node's quiet edge."""
    node  = values[f"{net}_quiet_after"] - values[f"{net}_quiet_before"]
    clock = values[f"clock_{net}_quiet_after"] - values[f"clock_{net}_quiet_before"]
    if abs(clock) < 1e-3:
        raise ngspice.SimulationError(f"the clock of {net} moved {clock * 1e3:.2f} mV "
                                      "across its quiet edge, so no coupling ratio")
    ratio = node / clock
    if not 0 < ratio <= 1:
        raise ngspice.SimulationError(f"{net} moved {node * 1e3:.1f} mV against a clock step of "
                                      f"{clock * 1e3:.1f} mV, not a coupling ratio")
    return ratio


def boost_charge(values):
    """Charge (C) that the boost edge moves, checked for sense."""
    charge = values["qboost"]
    if charge <= 0:
        raise ngspice.SimulationError(f"the boost edge moved {charge * 1e15:.2f} fC, "
                                      "not a charge into the stage")
    return charge


def clock_charge(values, net):
    """Charge (C) that the supply gives the pump clock of a node over one period."""
    charge = values[f"qclock_{net}_0"] + values[f"qclock_{net}_1"]
    if charge <= 0:
        raise ngspice.SimulationError(f"the {net.upper()} clock gave {charge * 1e15:.2f} fC while high, "
                                      "not a charge into the stage")
    return charge


def boost_energy(values, level):
    """Energy (J) that a 2 VDD rail gives the boost net over one period."""
    charge = values["qrail_first"] + values["qrail_second"]
    if charge <= 0:
        raise ngspice.SimulationError(f"the boost source gave {charge * 1e15:.2f} fC while high, "
                                      "not a charge into the stage")
    return 2 * level.supply * charge


def bench(netlist, gds, polarity, corner_name, design_path=None, kit_name=KIT, steps=STEPS,
          overrides=(), edge=None):
    """Deck, its files and the levels of one stage at one corner."""
    text, name = read_stage(netlist)
    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    block  = design.load(kit_name, design_path, overrides)
    level  = levels(block, polarity, corner.supply, edge)

    extra = wells.cards(wells.measure(gds, kit), anode="VSS", cathode=BODY)
    stage, found = probed(text, netlist, polarity, extra, kit_name)
    model = probes.device(kit, polarity)

    currents = {net: [] for net in NODES}
    saved    = []
    for instance, terminal, net in junctions(found):
        expression, vectors = probes.junction(kit, instance, model, terminal)
        currents[net].append(expression)
        saved += vectors

    text = deck(name, polarity, ngspice.header(kit, corner), level, currents, saved,
                diodes(extra), steps)
    return text, {"cell.spice": stage}, level


def characterise(netlist, gds, polarity, corner_name, design_path=None, kit_name=KIT,
                 overrides=(), edge=None):
    """Forward bias, charges, coupling and boost figures of one stage at one corner
    in periodic steady state."""
    text, files, level = bench(netlist, gds, polarity, corner_name, design_path, kit_name,
                               overrides=overrides, edge=edge)
    values = ngspice.run(text, measures(), files=files, kit=kits.load(kit_name))
    drifts = settled(values)

    return {
        "vfwd_mv":       {net: values[f"vfwd_{net}"] * 1e3 for net in NODES + (WELL,)},
        "qfwd_fc":       {net: values[f"qfwd_{net}"] * 1e15 for net in NODES + (WELL,)},
        "qrev_fc":       values["qrev"] * 1e15,
        "qtransfer_fc":  values["qtransfer"] * 1e15,
        "qin_fc":        values["qin"] * 1e15,
        "iout_ua":       values["qout"] / level.period * 1e6,
        "coupling_low":  coupling(values, "low"),
        "coupling_high": coupling(values, "high"),
        "qboost_fc":     boost_charge(values) * 1e15,
        "eboost_pj":     boost_energy(values, level) * 1e12,
        "gate_boost_v":  values["gate_boost_after"] - values["gate_boost_before"],
        "qclock_fc":     {net: clock_charge(values, net) * 1e15 for net in ("low", "high")},
        "qwell_fc":      values["qwell"] * 1e15,
        "body_v":        (values["body_min"], values["body_max"]),
        "body_travel_v": values["body_travel"],
        "drift_mv":      {net: value * 1e3 for net, value in drifts.items()},
        "levels":        level,
    }


def over(voltages, limit_mv=LIMIT_V * 1e3):
    """Nodes whose forward bias (mV) is above the limit."""
    if not voltages:
        raise ValueError("no forward bias to judge")
    return {net: value for net, value in voltages.items() if value > limit_mv}


# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m hodder_lift.characterise.steady",
                                     description="steady-state junction bias of the extracted stages")
    folders(parser)
    parser.add_argument("--stage", choices=STAGES, action="append",
                        help="stage, repeatable (default both)")
    parser.add_argument("--corner", choices=CORNERS, action="append",
                        help="model corner, repeatable (default all three)")
    parser.add_argument("--design", metavar="FILE", help="design file (default designs/KIT.toml)")
    parser.add_argument("--set", action="append", default=[], metavar="KEY=VALUE",
                        help="design override, repeatable")
    parser.add_argument("--edge", type=float, metavar="NS",
                        help="clock edge time in ns (default the design's clock_edge)")
    options = parser.parse_args(argv)

    folder = layouts(options, "steady")
    if folder is None:
        return 2
    extracted = options.extracted
    edge = options.edge * 1e-9 if options.edge is not None else None

    count = 0
    for name in options.stage or STAGES:
        polarity = STAGES[name]
        for corner in options.corner or CORNERS:
            try:
                figures = characterise(extracted / f"{name}.spice", folder / f"{name}.gds", polarity,
                                       corner, options.design, options.kit, options.set, edge)
            except (ngspice.SimulationError, design.DesignError) as error:
                print(f"steady: error: {name} at {corner}: {error}", file=sys.stderr)
                return 2

            level = figures["levels"]
            where = (f"{name} on {options.kit} at {corner}, {level.supply:.2f} V, "
                     f"{level.edge * 1e9:g} ns edges, last of {PERIODS} periods")
            for net in NODES + (WELL,):
                print(f"vfwd_mv = {figures['vfwd_mv'][net]:.1f} ({where}, {net})")
                print(f"qfwd_fc = {figures['qfwd_fc'][net]:.4g} ({where}, {net})")
            print(f"qrev_fc = {figures['qrev_fc']:.4g} ({where}, transfer device)")
            print(f"qtransfer_fc = {figures['qtransfer_fc']:.4g} ({where}, transfer device)")
            print(f"iout_ua = {figures['iout_ua']:.4g} ({where}, into the load)")
            print(f"coupling_low = {figures['coupling_low']:.4f} ({where}, LOW over its clock, quiet edge)")
            print(f"coupling_high = {figures['coupling_high']:.4f} ({where}, HIGH over its clock, quiet edge)")
            print(f"qboost_fc = {figures['qboost_fc']:.4g} ({where}, boost edge that opens the transfer device)")
            for net in ("low", "high"):
                print(f"qclock_fc = {figures['qclock_fc'][net]:.4g} ({where}, {net.upper()} clock while high)")
            print(f"qwell_fc = {figures['qwell_fc']:.4g} ({where}, well to substrate swing, each way)")
            print(f"eboost_pj = {figures['eboost_pj']:.4g} ({where}, drawn from a 2 VDD rail by the boost net)")
            misses = over(figures["vfwd_mv"])
            for net, value in misses.items():
                print(f"steady: {name} at {corner}: {value:.1f} mV forward at {net} "
                      f"over the {LIMIT_V * 1e3:.0f} mV limit")
            count += len(misses)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
