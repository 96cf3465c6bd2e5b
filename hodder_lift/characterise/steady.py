# ---------------------------------------------------------------------------
# steady.py: junction bias of a stage in steady pumping
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import math
import re
import sys

from hodder_lift import design, kits, sizing
from hodder_lift.characterise import ngspice, probes, wells
from hodder_lift.characterise.boost import folders, layouts, read_stage
from hodder_lift.layout.stage import ANTIPHASE, connections, device_names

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

# The partner is a second copy of the stage half a period later, standing at
# the same position of the antiphase branch.
PARTNER = "partner"
SHIFT   = 0.5

# node of each stage whose partner node drives the stage's antiphase port
ANTIPHASE_NODE = {"n": "low", "p": "high"}

# body devices of the stage plan that the bench probes
BODY_KEYS = ("B", "B2")

# Charge through a body device in its own off window, as a share of the
# charge that the stage delivers a period
LEAK_SHARE = 0.01

# Range (s) of the lead that the antiphase gate needs: the LOW clock's rise
# before the HIGH clock's fall on an N-stage, the mirror on a P-stage
LEAD_RANGE = (1e-9, 10e-9)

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


def body_plan(polarity, keys=BODY_KEYS):
    """(name, node, gate) of each body device of the stage plan named by keys."""
    names = device_names(polarity)
    plan  = {key: (drain.lower(), gate.lower())
             for key, role, drain, gate, _ in connections(polarity) if role == "body"}
    unknown = [key for key in keys if key not in plan]
    if unknown or not keys:
        raise ValueError(f"body devices {keys!r} are not those of the stage plan, {tuple(plan)}")
    return [(names[key].lower(), *plan[key]) for key in keys]


def body_devices(found, path, polarity, keys=BODY_KEYS):
    """(name, instance, node, gate, terminal) of each body device named by keys;
    terminal is the diffusion on the body. Every device from a node to the body
    must be one of them."""
    plan    = body_plan(polarity, keys)
    matched = {}
    for instance, drain, gate, source in found:
        if BODY not in (drain, source) or drain == source:
            continue
        node     = source if drain == BODY else drain
        terminal = "drain" if drain == BODY else "source"
        names = [name for name, want_node, want_gate in plan if (want_node, want_gate) == (node, gate)]
        if not names:
            raise ngspice.SimulationError(f"{path}: {instance} ties the body to {node} gated by {gate}, "
                                          "which is no body device the bench expects")
        if names[0] in matched:
            raise ngspice.SimulationError(f"{path}: two body devices from {node} gated by {gate}")
        matched[names[0]] = (instance, node, gate, terminal)

    missing = [f"{name.upper()} from {node} gated by {gate}" for name, node, gate in plan if name not in matched]
    if missing:
        raise ngspice.SimulationError(f"{path}: no body device {', '.join(missing)}")
    return [(name, *matched[name]) for name, _, _ in plan]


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


def probed(text, path, polarity, extra="", kit_name=KIT, body=BODY_KEYS):
    """Stage text with an ammeter on the transfer device's LOW terminal, one on
    the body terminal of each body device, and extra lines."""
    found = devices(text, path, polarity, kit_name)
    name, terminal = transfer(found, path)
    index = {"drain": 0, "source": 2}

    # instance: (field, new net)
    moves = {name: (index[terminal], "low_transfer")}
    lines = "Vtransfer LOW low_transfer 0\n"
    for device, instance, _, _, side in body_devices(found, path, polarity, body):
        moves[instance] = (index[side], f"{device}_{BODY}")
        lines += f"Voff_{device} {device}_{BODY} {BODY} 0\n"

    def rewire(match):
        move = moves.get(match.group(1).lower())
        if move is None:
            return match.group(0)
        fields = match.group(2).split()
        fields[move[0]] = move[1]
        return f"{match.group(1)} {' '.join(fields)}"

    text = INSTANCE.sub(rewire, text)
    return wells.placed(text, lines + extra, path), found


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


def pulse(start_level, end_level, at, width, level, shift=0.0):
    """PULSE of a level that moves at 'at' and returns after 'width' (fractions
    of period), all 'shift' later. A pulse that would move on the run's first
    instant or run over the period's end is written from its other level."""
    T, edge = level.period, level.edge
    at = (at + shift) % 1.0
    if at < 1e-9 or at + width > 1 + 1e-9:
        start_level, end_level, at, width = end_level, start_level, (at + width) % 1.0, 1.0 - width
    return (f"PULSE({start_level:.6g} {end_level:.6g} {at * T:.6g} {edge:.6g} {edge:.6g} "
            f"{width * T - edge:.6g} {T:.6g})")


def clocks(polarity, level, shift=0.0):
    """Pump clock of LOW and HIGH, boost clock, and neighbour window sources, shift (fraction of period) later."""
    vdd = level.supply
    boost_width = BOOST_END - BOOST_START

    low_n  = pulse(vdd, 0, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, level, shift)
    high_n = pulse(0, vdd, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, level, shift)
    if polarity == "n":
        low, high = low_n, high_n
        boost = pulse(0, 2 * vdd, BOOST_START, boost_width, level, shift)
    else:
        # the P-set is the complement of the other N clock
        low   = pulse(vdd, 0, N_HIGH_RISE, N_HIGH_FALL - N_HIGH_RISE, level, shift)
        high  = pulse(0, vdd, N_LOW_FALL, N_LOW_RISE - N_LOW_FALL, level, shift)
        boost = pulse(2 * vdd, 0, BOOST_START, boost_width, level, shift)

    window = pulse(0, 1, NEIGHBOUR[0], NEIGHBOUR[1] - NEIGHBOUR[0], level, shift)
    return low, high, boost, window


def clock_edges(polarity):
    """Rise and fall (fractions of period, start of each edge) of the pump clocks of LOW and HIGH."""
    if polarity == "n":
        return {"low": (N_LOW_RISE, N_LOW_FALL), "high": (N_HIGH_RISE, N_HIGH_FALL % 1.0)}
    return {"low": (N_HIGH_FALL % 1.0, N_HIGH_RISE), "high": (N_LOW_FALL, N_LOW_RISE)}


def lead(polarity, level):
    """Time (s) by which the clock edge that raises the body's gate drive leads
    the edge that the body must follow: LOW's rise before HIGH's fall on an
    N-stage, HIGH's fall before LOW's rise on a P-stage."""
    edges = clock_edges(polarity)
    if polarity == "n":
        first, second = edges["low"][0], edges["high"][1]
    else:
        first, second = edges["high"][1], edges["low"][0]
    return (second - first) % 1.0 * level.period


def gate_clock(polarity, gate):
    """Pump node whose clock drives a body device's gate, and its shift (fraction of period)."""
    if gate in ("low", "high"):
        return gate, 0.0
    if gate == ANTIPHASE[polarity].lower():
        return ANTIPHASE_NODE[polarity], SHIFT
    raise ngspice.SimulationError(f"no clock drives the gate net {gate}")


def off_spans(polarity, gate, level):
    """Two spans (fractions of period) that together cover the part of the
    period in which a body device's gate holds it off: from the end of its
    gate clock's turn-off edge to the start of its turn-on edge."""
    node, shift = gate_clock(polarity, gate)
    rise, fall  = ((at + shift) % 1.0 for at in clock_edges(polarity)[node])
    start, end  = (fall, rise) if polarity == "n" else (rise, fall)
    start = (start + level.edge / level.period) % 1.0
    end   = end or 1.0
    if start < end:
        middle = (start + end) / 2
        return (start, middle), (middle, end)
    return (start, 1.0), (0.0, end)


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


def partner_initial(polarity, level):
    """Node voltages of the partner at the start of the run, half a period on:
    LOW at the source and HIGH at the load, the gate node and the body on the
    node that the auxiliary and body devices then tie them to."""
    low, high = level.source, level.load
    if polarity == "n":
        return {"low": low, "high": high, GATE: low, BODY: low}
    return {"low": low, "high": high, GATE: high, BODY: high}


def window(index, period):
    return f"from={index * period:.6g} to={(index + 1) * period:.6g}"


def measures(bodies=()):
    """Measure names of the deck; bodies holds the names of the probed body devices."""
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
    for node in NODES + (WELL,):
        names.append(f"{PARTNER}_vfwd_{node}")
    names.append(f"{PARTNER}_qout")
    for node in ("low", "high", GATE, BODY):
        names += [f"{PARTNER}_{node}_start", f"{PARTNER}_{node}_end"]
    for body in bodies:
        names += [f"qoff_{body}_{index}" for index in range(2)]
    return tuple(names)


def deck(name, polarity, header, level, currents, saved, wells_found, steps=STEPS, bodies=()):
    """Deck of one stage beside its partner; currents holds the forward junction
    current expressions of each node, bodies the (name, node, gate) of each
    probed body device."""
    low_clock, high_clock, boost_clock, window_clock = clocks(polarity, level)
    partner_clocks = clocks(polarity, level, SHIFT)
    T     = level.period
    stop  = PERIODS * T
    last  = PERIODS - 1
    step  = T / steps
    start = initial(polarity, level)
    other = partner_initial(polarity, level)

    node = {"low": "v(low)", "high": "v(high)", "gate": f"v(x1.{GATE})", BODY: f"v(x1.{BODY})"}
    body = node[BODY]
    currents = dict(currents)
    node[WELL] = "v(vss)"
    partner = {"low": f"v({PARTNER}_low)", "high": f"v({PARTNER}_high)", GATE: f"v(x2.{GATE})",
               BODY: f"v(x2.{BODY})", WELL: "v(vss)"}

    # Each stage's antiphase port takes the other's node at the same position.
    position = ANTIPHASE_NODE[polarity].upper()

    # The diode's id holds its charging current too, so capcur is taken off to leave the junction current.
    currents[WELL] = [f"{diode}[id] - {diode}[capcur]" for diode in wells_found]
    saved = list(saved) + [f"{diode}[{part}]" for diode in wells_found for part in ("id", "capcur")]
    saved += [f"i(v.x1.voff_{device})" for device, _, _ in bodies]

    lines = [
        f"* steady-state junction bias of {name} beside its antiphase partner",
        header,
        '.include "cell.spice"',
        "",
        f"X1 LOW HIGH BOOST VSS {PARTNER}_{position} {name}",
        f"X2 {PARTNER}_LOW {PARTNER}_HIGH {PARTNER}_BOOST VSS {position} {name}",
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
        "* partner: the same, half a period later, on its own capacitors and switches",
        f"VPCLOCKL {PARTNER}_CLOCKL 0 {partner_clocks[0]}",
        f"VPCLOCKH {PARTNER}_CLOCKH 0 {partner_clocks[1]}",
        f"VPBOOST  {PARTNER}_BOOST  0 {partner_clocks[2]}",
        f"CPLOW  {PARTNER}_LOW  {PARTNER}_CLOCKL {level.pump:.6g}",
        f"CPHIGH {PARTNER}_HIGH {PARTNER}_CLOCKH {level.pump:.6g}",
        f"VPWINDOW {PARTNER}_WINDOW 0 {partner_clocks[3]}",
        f"VPIN  SOURCE {PARTNER}_SOURCE_SWITCH 0",
        f"VPOUT {PARTNER}_LOAD_SWITCH LOAD 0",
        f"SPIN  {PARTNER}_SOURCE_SWITCH {PARTNER}_LOW  {PARTNER}_WINDOW 0 neighbour",
        f"SPOUT {PARTNER}_HIGH {PARTNER}_LOAD_SWITCH   {PARTNER}_WINDOW 0 neighbour",
        "",
        # The .ic values pin the operating point that starts the run; with uic
        # instead, the SG13G2 P-stage at slow_cold stalls in the first step.
        ".ic " + " ".join(f"{node[net]}={value:.6g}" for net, value in start.items())
        + " " + " ".join(f"{partner[net]}={value:.6g}" for net, value in other.items()),
        "",
        ".control",
        "save vss low high boost clockl clockh x1.gate x1.body i(vin) i(vout) i(vboost) i(vclockl) i(vclockh) i(v.x1.vtransfer) "
        f"{PARTNER}_low {PARTNER}_high {PARTNER}_clockl {PARTNER}_clockh x2.gate x2.body i(vpout) "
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

    # Charge through each body device from its node into the body while its
    # gate holds it off, split in two spans as the clock charge is
    for device, _, gate in bodies:
        for index, (first, second) in enumerate(off_spans(polarity, gate, level)):
            lines.append(f"meas tran qoff_{device}_{index} integ i(v.x1.voff_{device}) "
                         f"from={(last + first) * T:.6g} to={(last + second) * T:.6g}")

    # partner's forward bias and delivered charge
    for net in NODES + (WELL,):
        forward = f"{partner[BODY]} - {partner[net]}" if polarity == "n" else f"{partner[net]} - {partner[BODY]}"
        if net == WELL:
            forward = f"{partner[WELL]} - {partner[BODY]}"
        lines.append(f"let {PARTNER}_forward_{net} = {forward}")
        lines.append(f"meas tran {PARTNER}_vfwd_{net} max {PARTNER}_forward_{net} {window(last, T)}")
    lines.append(f"meas tran {PARTNER}_qout integ i(vpout) {window(last, T)}")

    # node voltages at the ends of the last period
    for net in ("low", "high", GATE, BODY):
        lines.append(f"meas tran {net}_start find {node[net]} at={last * T:.6g}")
        lines.append(f"meas tran {net}_end find {node[net]} at={stop:.6g}")
        lines.append(f"meas tran {PARTNER}_{net}_start find {partner[net]} at={last * T:.6g}")
        lines.append(f"meas tran {PARTNER}_{net}_end find {partner[net]} at={stop:.6g}")

    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

def settled(values):
    """Node drifts of the stage and its partner over the last period and the
    change of delivered charge; fail if not periodic."""
    nets   = [prefix + net for prefix in ("", f"{PARTNER}_") for net in ("low", "high", GATE, BODY)]
    drifts = {net: values[f"{net}_end"] - values[f"{net}_start"] for net in nets}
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
          overrides=(), edge=None, body=BODY_KEYS):
    """Deck, its files and the levels of one stage at one corner; body names
    the body devices of the stage plan that the stage must hold."""
    text, name = read_stage(netlist, polarity)
    kit    = kits.load(kit_name)
    corner = ngspice.corner(kit, corner_name)
    block  = design.load(kit_name, design_path, overrides)
    level  = levels(block, polarity, corner.supply, edge)

    extra = wells.cards(wells.measure(gds, kit), anode="VSS", cathode=BODY)
    stage, found = probed(text, netlist, polarity, extra, kit_name, body)
    model = probes.device(kit, polarity)

    currents = {net: [] for net in NODES}
    saved    = []
    for instance, terminal, net in junctions(found):
        expression, vectors = probes.junction(kit, instance, model, terminal)
        currents[net].append(expression)
        saved += vectors

    text = deck(name, polarity, ngspice.header(kit, corner), level, currents, saved,
                diodes(extra), steps, body_plan(polarity, body))
    return text, {"cell.spice": stage}, level


def body_names(polarity, body=BODY_KEYS):
    return tuple(device for device, _, _ in body_plan(polarity, body))


def off_charges(values, polarity, body=BODY_KEYS):
    """Charge (C) from each body device's node into the body over its off window."""
    return {device: values[f"qoff_{device}_0"] + values[f"qoff_{device}_1"]
            for device in body_names(polarity, body)}


def characterise(netlist, gds, polarity, corner_name, design_path=None, kit_name=KIT,
                 overrides=(), edge=None, body=BODY_KEYS):
    """Forward bias, charges, coupling and boost figures of one stage at one corner
    in periodic steady state beside its antiphase partner."""
    text, files, level = bench(netlist, gds, polarity, corner_name, design_path, kit_name,
                               overrides=overrides, edge=edge, body=body)
    values = ngspice.run(text, measures(body_names(polarity, body)), files=files, kit=kits.load(kit_name))
    drifts = settled(values)

    return {
        "vfwd_mv":         {net: values[f"vfwd_{net}"] * 1e3 for net in NODES + (WELL,)},
        "qfwd_fc":         {net: values[f"qfwd_{net}"] * 1e15 for net in NODES + (WELL,)},
        "qrev_fc":         values["qrev"] * 1e15,
        "qtransfer_fc":    values["qtransfer"] * 1e15,
        "qin_fc":          values["qin"] * 1e15,
        "qout_fc":         values["qout"] * 1e15,
        "iout_ua":         values["qout"] / level.period * 1e6,
        "coupling_low":    coupling(values, "low"),
        "coupling_high":   coupling(values, "high"),
        "qboost_fc":       boost_charge(values) * 1e15,
        "eboost_pj":       boost_energy(values, level) * 1e12,
        "gate_boost_v":    values["gate_boost_after"] - values["gate_boost_before"],
        "qclock_fc":       {net: clock_charge(values, net) * 1e15 for net in ("low", "high")},
        "qwell_fc":        values["qwell"] * 1e15,
        "body_v":          (values["body_min"], values["body_max"]),
        "body_travel_v":   values["body_travel"],
        "drift_mv":        {net: value * 1e3 for net, value in drifts.items()},
        "qoff_fc":         {device: charge * 1e15 for device, charge in off_charges(values, polarity, body).items()},
        "bodies":          body_plan(polarity, body),
        "partner_vfwd_mv": {net: values[f"{PARTNER}_vfwd_{net}"] * 1e3 for net in NODES + (WELL,)},
        "partner_iout_ua": values[f"{PARTNER}_qout"] / level.period * 1e6,
        "lead_ns":         lead(polarity, level) * 1e9,
        "levels":          level,
    }


def over(voltages, limit_mv=LIMIT_V * 1e3):
    """Nodes whose forward bias (mV) is above the limit."""
    if not voltages:
        raise ValueError("no forward bias to judge")
    return {net: value for net, value in voltages.items() if value > limit_mv}


def leaks(charges, delivered, share=LEAK_SHARE):
    """Body devices whose off-window charge, either sense, is over share of the
    delivered charge (both in one unit), worst first."""
    if not charges:
        raise ValueError("no off-window charge to judge")
    numbers = list(charges.values()) + [delivered]
    if not all(isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
               for value in numbers):
        raise ValueError(f"off-window charges {charges!r} against {delivered!r} are not all numbers")
    if delivered <= 0:
        raise ValueError(f"delivered charge of {delivered:g} is not positive, so no share to judge")
    found = {device: charge for device, charge in charges.items() if abs(charge) > share * delivered}
    return dict(sorted(found.items(), key=lambda item: -abs(item[1])))


def off_sentence(polarity, device, node, gate, level):
    """What the off-window figure of one body device holds."""
    spans = off_spans(polarity, gate, level)
    start, end = spans[0][0], spans[1][1]
    state = "low" if polarity == "n" else "high"
    source = "the partner's node" if gate == ANTIPHASE[polarity].lower() else "its own clock"
    return (f"{device.upper()}, charge at its body-side terminal, positive from {node.upper()} into the "
            f"body, while its gate {gate.upper()} is {state} on {source}, {start:.3f} to {end:.3f} of the period")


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
                     f"{level.edge * 1e9:g} ns edges, LOW filled from {level.source:.3f} V and HIGH "
                     f"emptied to {level.load:.3f} V by ideal switches, beside a copy half a period later "
                     f"on the antiphase port, last of {PERIODS} periods")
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
            print(f"lead_ns = {figures['lead_ns']:.3g} ({where}, "
                  + ("LOW clock's rise before HIGH clock's fall)" if polarity == "n"
                     else "HIGH clock's fall before LOW clock's rise)"))
            delivered = figures["qout_fc"]
            for device, node, gate in figures["bodies"]:
                charge = figures["qoff_fc"][device]
                print(f"qoff_fc = {charge:.4g} ({where}, {off_sentence(polarity, device, node, gate, level)}, "
                      f"{abs(charge) / delivered:.3%} of the {delivered:.4g} fC delivered)")
            for net in NODES + (WELL,):
                print(f"partner_vfwd_mv = {figures['partner_vfwd_mv'][net]:.1f} ({where}, partner's {net})")
            print(f"partner_iout_ua = {figures['partner_iout_ua']:.4g} ({where}, partner into the load)")

            misses = over(figures["vfwd_mv"])
            for net, value in misses.items():
                print(f"steady: {name} at {corner}: {value:.1f} mV forward at {net} "
                      f"over the {LIMIT_V * 1e3:.0f} mV limit")
            leaking = leaks(figures["qoff_fc"], delivered)
            for device, charge in leaking.items():
                print(f"steady: {name} at {corner}: {device.upper()} passes {charge:.4g} fC in its off window, "
                      f"over {LEAK_SHARE:.0%} of the {delivered:.4g} fC delivered")
            count += len(misses) + len(leaking)
    return 1 if count else 0


if __name__ == "__main__":
    sys.exit(main())
